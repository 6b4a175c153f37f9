Logic bench
===========

The logic bench runs ``msc_logic`` in Icarus through cocotb and closes both of its loops with the loop
model (see "Loop model"). The bench generates CLK_REF, and at every rising edge it takes the codes that
the RTL drives, lets the model's latch read the ring and the pulse act, drives ``early`` with that
decision and schedules the CLK_DIV edges of the next period at the model's times, to the picosecond.
The register bus is driven as software would drive it: N is written to DIVIDE and the background bit
to CTRL, STATUS is polled, and LOCK_TIME is read back once lock is declared. Every figure below comes
from the model around the RTL, not from the schematic.

The bench is run with ``make logic`` (``build/venv/bin/python -m msc.bench logic``). It builds
``rtl/*.sv`` with the top ``msc_logic``, runs the cases in two simulator processes, then builds and
runs the reset test (``tests/rtl/tb_msc_logic_reset.sv``) and relays its count of unknown outputs.
Inside sign-off it works in ``$SIGNOFF_DIR``, otherwise in ``build/run/logic``, and a second run
in a busy folder stops at once. One case can be rerun
alone with ``MSC_LOGIC_CASES=name``, and ``MSC_LOGIC_TRACE=folder`` writes a CSV of every period of
every case run.

One reference period
--------------------

Period k runs from one rising CLK_REF edge to the next (2.5 ns).

=====================  ==========================================================================
Time after edge k      What the bench does
=====================  ==========================================================================
20 ps                  reads BAND, DAC and DIV_RST, runs the model over the period and schedules
                       its CLK_DIV edges, and starts or ends a bus cycle
30 to 100 ps           drives ``early`` with the latch decision of edge k, at 30 + (37 k mod 71) ps,
                       so every settling time from 30 to 100 ps comes up
1250 ps                CLK_REF falls, and the logic captures ``early`` for edge k + 1
2480 ps                reads SKEW, INJ_EN, CP_EN, LOCKED, FAIL and ``rdata`` (STATUS between bus
                       cycles)
2500 ps                CLK_REF rises, the latch reads with the SKEW code just read, and the pulse
                       fires when INJ_EN was high
=====================  ==========================================================================

So a pulse skipped at one edge is read by the latch at the next and reaches the logic one edge later,
which is where the skew servo must take it and the accumulator must hold. The latch noise is a seeded
Gaussian of 0.2 ps rms, the SKEW step is 0.2 ps, and the ring is the tt ring table moved by a scale
that each case sets. A stopped clock is simply not driven, and the model keeps running the ring.

Checks
------

Every case that locks is held to the same checks. Lock is LOCKED asserted, and the bench then runs
256 more cycles and judges the last of them against the model.

====================================  ===========================================================
Check                                 Passes when
====================================  ===========================================================
locked                                LOCKED rises within 3000 cycles, without FAIL
lock within 1200 cycles               reset (or the write that restarted the sequence) to LOCKED
                                      within the specification's 3 µs
LOCKED held, no FAIL                  over the 256 cycles after lock
N ring cycles a period                every one of those periods holds exactly N ring cycles
\|s\| within 2 steps                  the detector offset at the final SKEW code is within 0.4 ps
                                      of the model's null
DAC within 3 LSB of target            the target is the code at which the free-running drift per
                                      period equals s
DAC held at every skip read           the DAC does not move at any edge where the logic takes a
                                      skip read, and at least one was taken
outputs known                         no output was X or Z at any read of the case
====================================  ===========================================================

Cases
-----

Each case has its own seed for the latch noise, and the simulator's seed is 1.

======================  ======================================================================
Case                    What it checks
======================  ======================================================================
n14 to n18, spread 0-7  every N over 8 combinations of the ring's phase against the reference,
                        the divider's starting state and the free-running frequency, which puts
                        the target from 6% to 94% across the DAC span of the preset band
boundary_low, _high     the target at DAC 0 and at DAC 511 of the preset band for N = 16, with the
                        DAC's room on both sides printed and at least 0.5% required each way
freq_count_up, _down    one CLK_DIV edge added to or removed from the first FREQ window (one count,
                        the worst quantisation), with the target 12 codes (0.4 of a count) from
                        the first trial code so that the count changes the decision
null_ffcold             the null 12.3 ps (62 codes) from the starting SKEW code, as at ff_cold
null_mismatch_plus,     the null 15 ps either way, the largest over mismatch seeds
_minus
skip_fastest            1 ps of null offset, the case in which a servo faster than tracking ran
                        to a rail; the RTL has no register for the skip rate, so this case (like
                        every other) runs the fastest rate, one skip in 2 cycles, in NULL stage 0
unreachable_slow,       the ring 3% too slow at band 0 and DAC 511 (N = 18), and 3% too fast at
_fast                   band 15 and DAC 0 (N = 14); it must end in FAIL with cause 1 or 2
skew_rail               the null 30 ps away, beyond the SKEW bank; it must end in FAIL with cause 3
                        and SKEW on a rail, as the register map documents
reference_stop          CLK_REF stops for 64 cycles in lock; LOCKED must fall while it is stopped
                        and stay low until the sequencer restarts, STATUS must show LOSS with the
                        CLK_REF cause, and the loop must lock again
divided_stop            CLK_DIV stops for 16 cycles in lock; LOCKED must fall within 8 cycles (4 of
                        the watchdog's rule, 2 of its synchroniser, 2 of registers), with the
                        CLK_DIV cause, and the loop must lock again
step_up, step_down      the free-running frequency steps by +0.5% and -0.5% in lock, with the
                        background servo on and off, for 8000 cycles; LOCKED must hold, no loss
                        may be flagged, the DAC must reach the new target, and with the servo on
                        SKEW must stay within 2 codes of the null
write_n                 DIVIDE written from 16 to 15 while locked; the sequencer must restart and
                        lock at N = 15
======================  ======================================================================

The bench prints one line a case and these figures:

==================  =========================================================================
Figure              Meaning
==================  =========================================================================
failures            failed checks over all cases
lock_cases          divide ratios whose 8 spread cases all pass every check
cal_fail_flagged    1 when both unreachable cases end in FAIL with their cause
lock_time_worst_us  longest time from reset to LOCKED over the spread and boundary cases
x_outputs           outputs unknown after reset, from the reset test
cpu_seconds         CPU time of the simulator processes
==================  =========================================================================

A case that crashes or leaves no record, a reset test that is missing or prints no ``x_outputs``
line, or an RTL that does not build makes the bench exit non-zero.

Results of the last run
-----------------------

The last run was made with ``build/venv/bin/python -m msc.bench logic`` on the tree of commit
fce635a (RTL of commit 0142e87 and this bench), in a folder of its own given by ``SIGNOFF_DIR``, with
the tt ring table and the stand-in injection table. It took 91 CPU seconds (55 s on two cores).

==================  ==========  ===================
Figure              Last run    Limit
==================  ==========  ===================
failures            0           at most 0
lock_cases          5           at least 5
cal_fail_flagged    1           at least 1
lock_time_worst_us  2.692       3 µs (specification)
x_outputs           0           at most 0
==================  ==========  ===================

Most cases lock in 1019 cycles, because the sequencer's windows and gears have fixed lengths. Only
the first NULL stage stretches with the null's distance, so the 12.3 ps null locks in 1053 cycles and
the 15 ps ones in 1075 and 1077, the worst (2.692 µs, 10% under the specification's 3 µs). Lock times
are from the release of ``rst_n``, and LOCK_TIME reads 3 cycles less because it counts from the start
of RESET. In the table the lock is in reference cycles, the DAC target is the model's code for d = s,
the SKEW null is the model's, and s is the detector offset at the final SKEW code. Both FREQ cases
show a wrong first decision that the later steps undo. Over all 58 lock checks \|s\| was at most
0.4 ps (2 steps), and after the 0.5% steps with the background servo on SKEW stayed within 1 code of
the null.

====================  ======  ====  ===================  ===========  ===========================================
Case                  Result  Lock  Band / DAC (target)  SKEW (null)  Notes                                      
====================  ======  ====  ===================  ===========  ===========================================
n14_spread0           pass    1019  11 / 181 (181.6)     128 (128.0)  s +0.0 ps
n14_spread1           pass    1019  10 / 94 (94.9)       128 (128.0)  s +0.0 ps
n14_spread2           pass    1019  10 / 158 (158.8)     129 (128.0)  s -0.2 ps
n14_spread3           pass    1019  10 / 223 (223.1)     129 (128.0)  s -0.2 ps
n14_spread4           pass    1019  9 / 120 (120.0)      128 (128.0)  s +0.0 ps
n14_spread5           pass    1019  9 / 182 (181.8)      128 (128.0)  s +0.0 ps
n14_spread6           pass    1019  9 / 244 (244.1)      126 (128.0)  s +0.4 ps
n14_spread7           pass    1019  8 / 135 (135.0)      126 (128.0)  s +0.4 ps
n15_spread0           pass    1019  9 / 198 (197.0)      129 (128.0)  s -0.2 ps
n15_spread1           pass    1019  8 / 95 (94.6)        129 (128.0)  s -0.2 ps
n15_spread2           pass    1019  8 / 159 (158.5)      130 (128.0)  s -0.4 ps
n15_spread3           pass    1019  8 / 223 (223.1)      129 (128.0)  s -0.2 ps
n15_spread4           pass    1019  7 / 101 (101.7)      129 (128.0)  s -0.2 ps
n15_spread5           pass    1019  7 / 163 (163.2)      129 (128.0)  s -0.2 ps
n15_spread6           pass    1019  7 / 224 (224.6)      129 (128.0)  s -0.2 ps
n15_spread7           pass    1019  6 / 98 (98.4)        128 (128.0)  s +0.0 ps
n16_spread0           pass    1019  8 / 213 (212.7)      129 (128.0)  s -0.2 ps
n16_spread1           pass    1019  7 / 95 (94.9)        128 (128.0)  s +0.0 ps
n16_spread2           pass    1019  7 / 159 (159.4)      127 (128.0)  s +0.2 ps
n16_spread3           pass    1019  7 / 223 (223.1)      129 (128.0)  s -0.2 ps
n16_spread4           pass    1019  6 / 100 (99.3)       129 (128.0)  s -0.2 ps
n16_spread5           pass    1019  6 / 161 (160.8)      129 (128.0)  s -0.2 ps
n16_spread6           pass    1019  6 / 222 (222.3)      129 (128.0)  s -0.2 ps
n16_spread7           pass    1019  5 / 84 (84.4)        128 (128.0)  s +0.0 ps
n17_spread0           pass    1019  7 / 215 (215.9)      127 (128.0)  s +0.2 ps
n17_spread1           pass    1019  6 / 95 (94.6)        129 (128.0)  s -0.2 ps
n17_spread2           pass    1019  6 / 158 (158.5)      130 (128.0)  s -0.4 ps
n17_spread3           pass    1019  6 / 224 (223.1)      129 (128.0)  s -0.2 ps
n17_spread4           pass    1019  5 / 88 (88.1)        127 (128.0)  s +0.2 ps
n17_spread5           pass    1019  5 / 149 (149.2)      128 (128.0)  s +0.0 ps
n17_spread6           pass    1019  5 / 210 (210.3)      129 (128.0)  s -0.2 ps
n17_spread7           pass    1019  5 / 271 (271.7)      129 (128.0)  s -0.2 ps
n18_spread0           pass    1019  5 / 235 (235.6)      129 (128.0)  s -0.2 ps
n18_spread1           pass    1019  4 / 95 (94.6)        129 (128.0)  s -0.2 ps
n18_spread2           pass    1019  4 / 158 (158.8)      129 (128.0)  s -0.2 ps
n18_spread3           pass    1019  4 / 223 (223.1)      129 (128.0)  s -0.2 ps
n18_spread4           pass    1019  4 / 288 (287.3)      129 (128.0)  s -0.2 ps
n18_spread5           pass    1019  3 / 124 (123.9)      128 (128.0)  s +0.0 ps
n18_spread6           pass    1019  3 / 185 (184.9)      129 (128.0)  s -0.2 ps
n18_spread7           pass    1019  3 / 247 (246.8)      127 (128.0)  s +0.2 ps
boundary_low          pass    1019  8 / 180 (180.3)      130 (128.0)  s -0.4 ps, room 180 below, 331 above (4.7%)
boundary_high         pass    1019  5 / 113 (112.8)      127 (128.0)  s +0.2 ps, room 113 below, 398 above (3.0%)
freq_count_up         pass    1019  4 / 268 (268.0)      128 (128.0)  s +0.0 ps, DAC search 256>128>208>256>280
freq_count_down       pass    1019  4 / 244 (244.0)      128 (128.0)  s +0.0 ps, DAC search 256>384>304>256
null_ffcold           pass    1053  6 / 119 (119.4)      190 (189.5)  s -0.1 ps
null_mismatch_plus    pass    1077  6 / 119 (119.2)      204 (203.0)  s -0.2 ps
null_mismatch_minus   pass    1075  6 / 119 (119.2)      54 (53.0)    s -0.2 ps
skip_fastest          pass    1019  6 / 120 (119.5)      133 (133.0)  s +0.0 ps
unreachable_slow      pass          0 / 511                           ends in FAIL, cause 1
unreachable_fast      pass          15 / 0                            ends in FAIL, cause 1
skew_rail             pass                               255          ends in FAIL, cause 3
reference_stop        pass    1019  6 / 119 (119.8)      127 (128.0)  s +0.2 ps, relock 1014
divided_stop          pass    1019  6 / 119 (119.5)      128 (128.0)  s +0.0 ps, relock 1003, LOCKED low after 8
step_up_background    pass    1019  6 / 119 (119.2)      139 (138.0)  s -0.2 ps, SKEW walk 1, DAC 100 (100.5)
step_down_background  pass    1019  6 / 119 (119.5)      138 (138.0)  s +0.0 ps, SKEW walk 0, DAC 139 (138.5)
step_up_held          pass    1019  6 / 120 (119.5)      138 (138.0)  s +0.0 ps, SKEW walk 0, DAC 101 (100.8)
step_down_held        pass    1019  6 / 119 (118.9)      140 (138.0)  s -0.4 ps, SKEW walk 2, DAC 137 (137.9)
write_n               pass    1019  6 / 120 (119.8)      127 (128.0)  s +0.2 ps, lock at 15 in 1018
====================  ======  ====  ===================  ===========  ===========================================

Detector residual
-----------------

Two things let SKEW wander about the null. The latch noise (0.2 ps rms) is one SKEW step, so near the
null every skip read is close to a coin toss. The DAC step widens the walk. One DAC LSB (1.4 to
2.0 MHz in the bands that the cases use) is 0.62 to 0.65 ps of drift a period, about 3 SKEW steps, so
a DAC that alternates between two codes c and c + 1 gives skip reads that see 2d - s at one code or
the other. For any s between twice the drift of code c and twice that of c + 1 they read LATE at c
and EARLY at c + 1 about equally often, and the servo has no pull inside that zone. With a plain
servo (one SKEW step a skip read) and an undithered DAC, the run on commit 72f319c ended 5 lock
checks 3 codes (0.5 to 0.6 ps) from the null and let SKEW wander 4 codes after the -0.5% step. The
RTL now counts votes of the skip reads before a SKEW step and dithers the accumulator's fraction
onto the DAC from gear 2, and the last run has no such miss.

Planted fault
-------------

The fault ``tests/faults/skip_read_to_accumulator.patch`` ties the accumulator's hold input low, so
every skip read also steps the DAC. Applied with ``patch -p1`` to a copy of the tree at commit
fce635a, it raised failures from 0 to 61 and lock_cases from 5 to 0. The check that catches it is
"DAC held at every skip read", which missed in 55 cases (the DAC moved at 50 to 75 of 65 to 85 skip
reads). The end state alone does not show the fault, because the skip reads average out once SKEW
sits on the null. Before that check was added, an earlier version of the RTL gave 15 failures with
the fault and 16 without it.

What was not run
----------------

The injection is the stand-in of full realignment, so no case shows a lock range below half a ring
period. The ring table is the tt one, moved by a scale, so the other corners' tuning curves, band
steps and DAC LSBs are not in the bench. Ring and reference noise are not modelled, and the latch
noise is an estimate.
