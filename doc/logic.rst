Logic
=====

The logic brings the ring from reset onto N times CLK_REF, calibrates the
detector's null on the running loop, declares lock and watches for its loss. It
is synthesisable SystemVerilog under ``rtl/``, one module a file, clocked by
CLK_REF (2.5 ns) except for the CLK_DIV counter and one watchdog. Software
programs it through the register map in "Register map".

=====================  ==============================================================
Module                 Contents
=====================  ==============================================================
``msc_logic``          top, reset synchronisers of both domains, manual mode muxes
``msc_sequencer``      state machine, band and DAC searches, gear and skip schedule,
                       FAIL causes, LOCKED and LOCK_TIME
``msc_freq_counter``   CLK_DIV counter in Gray code, two-flop synchroniser, window
                       difference
``msc_accumulator``    17-bit integral path (9-bit DAC code, 8 fraction bits) with
                       four gears, hold, preset load, the DAC dither and the lock
                       gear start
``msc_skew_servo``     skip schedule, INJ_EN on the falling edge, SKEW steps,
                       settled detection for the background mode
``msc_latch_port``     EARLY capture and SKEW launch on the falling edge
``msc_lock_detect``    running count sum, accumulator rail timer, both clock watchdogs
``msc_registers``      register file and read mux
=====================  ==============================================================

Start-up sequence
-----------------

After ``rst_n`` the sequencer is in RESET with ENABLE set, so the ring starts
without a bus write. Counting windows are W reference cycles long and the target
is N W / 8 CLK_DIV edges, so one count is 50 MHz of ring frequency at W = 64
whatever N is. Each search step applies its code, waits 2 cycles (SettleCycles),
opens the window and decides one cycle after it closes, so a step lasts W + 4
cycles.

========  =================================================================  ===========
State     What happens                                                       Cycles
========  =================================================================  ===========
RESET     bias on, RC held, band 8, DAC 96, divider released 8 cycles        32
          before the end
BAND      successive approximation of the band, windows of 32, 32, 64 and    208
          64 cycles, keeping the fastest band that is not fast at DAC 96
FREQ      DAC search from code 256 with steps of 128, 80, 48, 24 and 12      404
          codes up or down by the sign of the count error (held on a zero
          error), windows of 64, 64, 64, 64 and 128 cycles
INJECT    injection, charge pump and accumulator on at gear 0, no skips      64
NULL      stage 0: gear 0, one skip in 2 cycles, at least 100 cycles and     at least
          on while the last 16 skip reads carry one sign; stage 1: gear 1,   244
          one skip in 4, 32 cycles; stage 2: gear 2, one skip in 16,
          112 cycles (SKEW steps after 1, 2 and 4 net reads)
LOCK      gear 3, LOCKED after 64 cycles without a loss event, background    64
          skips when CTRL.BACKGROUND is set
========  =================================================================  ===========

The shortest sequence is 1016 cycles from the start of RESET (2.54 µs). Only
NULL stage 0 stretches, by 2 cycles for every SKEW code beyond about 50 that the
null needs, so a null 15 ps (75 codes of 0.2 ps) away locks after 1074 cycles.
The specification allows 1200 and we aim at 1080.

The steps of FREQ overlap (their sum, 292, exceeds the 256 that binary steps
would need), so one wrong early decision, which can only happen when the ring is
within one count of the target, is undone by the later steps. With the count off
by up to one edge either way and DAC LSBs from 1.0 to 2.5 MHz, the search leaves
at most 37 MHz over every target code, which is 0.51% at 7.2 GHz and 0.66% at
5.6 GHz, under half the lock range. ``tests/rtl/test_freq_search.py`` enumerates
those cases from the parameters of ``msc_logic`` and fails above 40 MHz. The band search's early windows are
32 cycles (1.8% a count at N = 14) because a wrong decision there only moves the
result to the next band, which the DAC still covers.

Gears and skips
---------------

The accumulator moves one step a decision, up on LATE and down on EARLY, and
holds on the edge that samples a skip read.

====  ===========  ============  ==========  ======  ==================================
Gear  Step (LSB)   Skip period   Votes (K)   Dither  Used in
====  ===========  ============  ==========  ======  ==================================
0     1            2 cycles      1           off     INJECT (no skips), NULL stage 0
1     1/4          4 cycles      2           off     NULL stage 1
2     1/32         16 cycles     4           on      NULL stage 2
3     1/256        128 cycles    8           on      LOCK, background only
====  ===========  ============  ==========  ======  ==================================

From gear 2 up the DAC does not take the integer code alone. A first-order error
feedback adds the fraction to an 8-bit residue every cycle, and the carry out of
that sum is added to the code, so the DAC toggles between c and c + 1 with a duty
of fraction / 256 and its mean drift follows the whole 17-bit value. For example,
at code 158 with fraction 64 the DAC reads 158, 158, 158, 159 and repeats. The
carry is dropped on code 511, so the output never wraps past the top rail, and at
the bottom rail the value is 0 with no fraction, so the DAC stays at 0. A held edge
freezes the residue with the value, so the DAC does not move on a skip read either.
With enable low, or at gears 0 and 1, the residue is cleared and the DAC shows the
integer code. The searches run with enable low, so their codes stay static. The
dither stays off at gear 1 because its four fractions (0, 64, 128, 192) give
patterns of 1, 2 and 4 cycles that lock to the skip period of 4. The DAC register
reads the dithered code, and FRACTION the fraction.

In background mode the skip period is 256 cycles and K is 8 (VoteBackground).

A skip takes INJ_EN low from the falling edge before rising edge k to the one
after it, so pulse k is not fired. The decision sampled at edge k + 1 is a normal
one. The decision sampled at edge k + 2 has seen two periods of drift, and it goes
to SKEW only, through a vote counter. EARLY counts up and LATE down, SKEW rises by
one code when the count reaches +K and falls by one at -K, and the count then
starts again from zero. It also starts from zero when K changes (a gear change,
or LOCK with the background servo) and while the servo is stopped. At gear 0 K is
1, so every read steps SKEW and a large null offset is slewed at full speed.

One SKEW step (0.2 to 0.25 ps) asks tracking for about 0.4 LSB, which gear 0
covers in one decision and gear 2 in about 13. With the votes, SKEW steps at
most once in K skip periods: every 2 cycles at gear 0, 8 at gear 1, 64 at gear 2
and 2048 in background, against at least 1, 4, 16 and 128 cycles that tracking
needs at those gears.

The votes are there because of the DAC step. One LSB is about 0.65 ps of drift a
period in the model's tt ring (3.3 SKEW codes), and once tracking has settled the
DAC toggles between the two codes around s. A single skip read sees 2d - s with d
at one code or the other, so it carries about one SKEW step of noise, while its
mean restores only about step / (LSB / 2), 0.6 of the offset a read. With K votes
a step the restoring gain grows about K times and the noise per step stays one
step, so the random spread falls roughly as 1 / sqrt(K) until one step restores
the whole offset (K = 2 at the model's LSB). K = 4 at gear 2 and 8 in background
keep that gain and slow SKEW further below tracking.

The dither removes the bracket of two integer codes, in which the skip reads could
not tell where the null lay and SKEW settled anywhere within half an LSB
(1.65 codes) of it. What it cannot remove is the quantisation of one read. A skip
read sums the drift of two periods at integer codes, so the sum moves in steps of
one LSB (0.65 ps), and the dither only sets how often each of the two nearest sums
occurs. A sign read follows the median of those sums, not their mean, so SKEW
still has resting points, now spaced half an LSB apart (where the dither gives
both sums equally often). So the dither narrows the worst case more than the
spread (see "Results").

In LOCK with CTRL.BACKGROUND set, a pulse is skipped every 256 cycles and its read
taken only while the last 64 normal decisions sum to within ±8 (EARLY +1, LATE
-1), and SKEW moves only after 8 net reads of one sign, so a frequency step cannot
walk SKEW off the null.

Lock gear start
~~~~~~~~~~~~~~~

In lock the tracking loop is in effect a dithered DAC. Each decision reads the
drift of the period just ended, which the code in force set, so for any target
between codes c and c + 1 the decisions follow the dither and the whole value
parks at c + 1/2. At 1/256 LSB a decision the integral path needs hundreds of
cycles to walk there from wherever the faster gear left it. So on the first
enabled edge at gear 3 that follows a decision at a faster gear, the accumulator
takes over at the midpoint of the last 8 DAC codes instead of stepping:

- the 8 codes are the code in force and the codes that the last 7 decisions
  replaced, which are the results of the last 8 decisions (a load fills them with
  the preset),
- the whole value becomes (lowest + highest) × 128, so the code is
  (lowest + highest) / 2 rounded down, with a fraction of one half (128) when the
  sum is odd,
- the residue of the dither is cleared, and the takeover also acts on an edge
  that holds for a skip read, because it uses no decision.

For example, gear 1 at a target between 300 and 301 drives 300 and 301 and the
lock gear starts at 300 with fraction 128, while a ring still slewing through
286 to 291 starts at 288 with fraction 128. A load that no faster decision
followed starts nothing, and neither do the later gear 3 edges. The sequencer enters gear 3 from gear 2 at LOCK, and the loop
bench drives gear 1 straight into gear 3. We keep the lowest and highest of the 7
replaced codes in registers (81 flops with the codes), so the takeover edge only
compares them with the code in force and adds.

Timing at the latch
-------------------

The latch clock and the pulse are in flight for about 150 ps after each rising
CLK_REF edge. EARLY settles after the latch clock LCLK, whose delay behind the
rising edge grows with SKEW, so at the slow corner it settles later than 100 ps
after the edge. ``msc_latch_port`` takes
EARLY once, in one flop on the falling edge, and the accumulator, the skew
servo, the sequencer and, through the accumulator's rail, the lock detector all
read that flop. A rising-edge read of the pin would race the settling as soon as
the clock tree is later than 30 ps and would move every decision, skip reads
included, one edge earlier. Decision k still acts at rising edge k + 1, so the
skip, read and hold timing is what "Gears and skips" describes.

SKEW and INJ_EN leave from falling-edge registers, because the SKEW bank sits on
the LCLK path and a bank switching during its own edge can hold any subset of
its capacitors for that edge. SKEW is registered after the manual mux, so a
manual code also changes on the falling edge. The DAC and band codes change on
the rising edge, since the ring only reads them as a frequency.

=======================  ==========================  ===============================
Signal                   Edge                        Constraint
=======================  ==========================  ===============================
EARLY                    captured on the falling     input delay 30 ps (min) and
                         edge                        400 ps (max) against the rising
                                                     edge, which bounds its settling
                                                     behind LCLK
SKEW, INJ_EN             launched on the falling     output delay 0 against the
                         edge                        rising edge, so 1.25 ns
DAC, BAND, CP_EN, ...    launched on the rising      output delay 0 against the
                         edge                        rising edge, so 2.5 ns
Gray bus into CLK_REF    CLK_DIV to CLK_REF          500 ps data path, no hold
=======================  ==========================  ===============================

The falling-edge capture leaves the decision half a period, so the accumulator
works out its next value, residue and code for both decisions from registers and
lets the decision select at the end. Synthesis would otherwise fold the decision
back into the adders, and the path missed by 231 ps at SS (see the failure
notes). OpenSTA has no ``-datapath_only``, so the crossings get ``set_max_delay
500 -ignore_clock_latency`` in both directions with their hold checks dropped,
in place of the asynchronous clock groups that cut them before.

Failure and loss
----------------

The sequencer goes to FAIL, with injection and the pump off and the codes held,
in these cases:

- at the end of FREQ the DAC sits on a rail and the last count was off target in
  the same direction (cause 1 when the band is on its matching rail too, else 2),
- the accumulator rests on a rail for 64 cycles in INJECT or NULL (cause 2),
- SKEW reaches 0 or 255 in NULL or LOCK (cause 3).

A null beyond the SKEW range keeps the skip reads on one sign, so NULL stage 0
runs on until SKEW hits its rail. FAIL is left only by a write of CTRL with
ENABLE set.

In LOCK a loss is flagged when the running sum of (edges - N) over 8-cycle windows
leaves ±2, when the accumulator rests on a rail for 64 cycles, when CLK_DIV sees
no CLK_REF edge for 16 of its cycles, or when the CLK_DIV count does not move for
4 reference cycles. It sets the sticky LOSS bit and its cause in STATUS, and with
CTRL.RESTART set the sequence starts again from RESET. Without it the sequencer
stays in LOCK, drops LOCKED and declares it again after 64 cycles without a loss
event. LOCKED is masked at once
while CLK_REF is missing and stays low until the sequencer has acted on the loss,
because no CLK_REF flop can clear it while the reference is stopped. An accepted
write of DIVIDE while the sequencer runs also starts again from RESET.

Parameters
----------

Every cycle count, window and gear is a parameter of ``msc_logic`` and is passed
down unchanged, so the logic bench can trim them. The defaults are the ones in
the tables above: ResetCycles, DividerLead, BandStart, DacStart, SettleCycles,
BandWindow0 to 3, FreqStart, FreqStepCount, FreqStep0 to 4, FreqWindow0 to 4,
InjectCycles, InjectGear, NullCycles0 to 2, NullGear0 to 2, LockGear, LockCycles,
SlewReads, SkipPeriod0 to 3, BackgroundPeriod, VoteLimit0 to 3, VoteBackground
and DitherGear. The vote limits must be 1 to 15. DitherGear is the lowest gear
with the dither, and 4 turns it off. ``msc_skew_servo`` defaults the vote limits to
1 (a step every read) and ``msc_accumulator`` defaults DitherGear to 4, which is
what ``rtl/msc_accumulator_cosim.v`` uses. ``rtl/msc_tracking_cosim.v`` passes the
values of ``msc_logic``, and these must be changed in both files together. Windows
must be multiples of 8 cycles and at most 192, so that the 10-bit count cannot
wrap with CLK_DIV at 2 GHz.

Results
-------

All figures are from Icarus 13, Yosys 0.69 and OpenSTA on this machine, on the
RTL with the falling-edge EARLY capture and the lock gear start (the logic bench
too). The table below is from the synthesised netlist before placement, so it
has no clock tree and no buffering. The placed and routed logic is timed by the
flow bench (``doc/flow.rst``): setup slack 0.0512 ns at the slow library and hold
slack 0.0210 ns at the fast one with the 5% derate, routed with no violation
(``signoff sim signoff/msc.toml flow`` on 2026-12-24). The worst path at SS is the recovery of the falling-edge
flops from the reset flop (42 ps), whose net drives every flop unbuffered. The
worst setup path in the CLK_REF domain is the half period from the EARLY flop
into the accumulator (192 ps at SS), and the one of the CLK_DIV domain is
unchanged (185 ps of 500).

=============================  ==============================================  =====================
Run                            What it does                                    Result
=============================  ==============================================  =====================
``make rtl-synth``             Yosys (read_slang, synth, dfflegalize,          3257 cells, 448 flops,
                               dfflibmap, abc) onto the ASAP7 RVT TT cells,    no latch,
                               with ``check -assert``                          ``check -assert`` clean
``make rtl-sta``               OpenSTA on that netlist with the SS and FF      setup and recovery
                               libraries, ideal clocks and no wires, the       slack 42 ps (SS) and
                               constraints of ``rtl/msc_logic.sdc`` with a     331 ps (FF), hold
                               5% derate                                       slack 63 ps (SS) and
                                                                               29 ps (FF)
``make rtl-test-gates``        the reset and start-up testbenches on the       x_outputs = 0,
                               synthesised netlist, with cell models that      148 and 70 passed,
                               Yosys derives from the Liberty functions        0 failed
``make rtl-test-reset``        reset from power-up with every flop unknown,    x_outputs = 0,
                               mid band search, locked, FAIL, manual mode,     148 passed, 0 failed
                               six rounds of random bus writes and a stopped
                               CLK_REF
``make rtl-test-sequence``     eleven start-ups to lock around a behavioural   70 passed, 0 failed,
                               ring (N 14 to 18, ring scale 0.8 to 1.25, null  LOCK_TIME 1016 to 1024
                               offsets to ±12.3 ps), two to FAIL (a null
                               beyond the SKEW range, a stopped CLK_DIV),
                               leaving FAIL, a loss without
                               RESTART, LOSS cleared, IDLE, a write of N in
                               lock and a refused N
``make rtl-test-servo``        skew servo with the vote limits of              306711 passed
                               ``msc_logic``: steps per read at every gear,
                               alternating reads, a gear change, background
                               reads, rails and 40000 random cycles against a
                               cycle model
``make rtl-test-tracking``     cosim wrapper with the parameters of            165319 passed
                               ``msc_logic`` against a cycle model of the
                               skips, votes, dither and takeover, EARLY 30 to
                               100 ps after the edge, the lock gear start on
                               a stand-in ring, 20000 random cycles
``make rtl-test-early``        ``msc_logic`` and the cosim wrapper with EARLY  31 passed, 0 failed
                               settling 30 to 100 ps after the edge and clock
                               insertions of 0, 40 and 120 ps, against runs
                               with EARLY at 50 ps (see below)
``make rtl-test-counter``      split CLK_DIV counter, its Gray code and        7561 passed
                               window counts at 2 GHz and N = 14 and 18
``make rtl-test-accumulator``  accumulator without and with the dither         223513 passed
                               against an integer model, dither duty over
                               256 and 512 cycles, no dither at gears 0 and
                               1 or past either rail, takeovers from gears 0,
                               1 and 2 and on a held edge, 20000 random
                               cycles
``make pytest``                FREQ residual over every target code, count     3 passed, 37 MHz
                               error and LSB (``test_freq_search.py``)         at worst
``make logic``                 cocotb bench around the loop model (see         failures 0,
                               "Logic bench")                                  lock_cases 5,
                                                                               lock_time_worst
                                                                               2.692 µs, x_outputs 0
=============================  ==============================================  =====================

The logic bench has no miss. Over the 48 spread, boundary, FREQ and null cases the
final SKEW is 1.02 codes rms from the model's null (1.01 before the dither) and
2 codes at worst (3 before, in n17_spread2), and the step cases with the
background servo walk 1 code at most. These figures are from the model around the
RTL. The spread is what the skip reads leave at two-period resolution, as
described in "Gears and skips". In n14_spread6, for example, the codes 243 and
244 drift 0.34 ps short of and 0.31 ps beyond the null in a period. A skip read
over one period at each sees -0.03 ps and reads LATE for any SKEW at or above the
null, while two periods at 244 read EARLY. SKEW stepped from 127 to 126 in NULL
stage 2 and ended 2 codes (0.4 ps) off, where the two kinds of read balance.
More reads at gear 2 (one skip in 8 cycles) gave 1.07 codes rms, and the dither
from gear 1 gave 1.17 codes rms and a miss (n15_spread4, 3 codes), both on the
RTL of commit 9b1758a with that parameter changed. A DAC step finer than the SKEW step, or latch noise above one LSB, would
narrow the spread further.

``tests/rtl/tb_msc_early_timing.sv`` runs three copies of ``msc_logic`` and of
the cosim wrapper beside a reference copy of each. The moving copies get EARLY at
a new time from 30 to 100 ps after every rising edge (a fixed seed, every tenth
cycle at 30 ps and every tenth but five at 100 ps, about 80 changes at each), and
the reference copies get it at 50 ps. Each moving copy has both clocks delayed
by 0, 40 or 120 ps, a stand-in for the clock tree. ``msc_logic`` runs 1800
cycles through the whole start-up into LOCK with the background servo (about
1080 decisions, 67 skip reads, one takeover), and the wrapper runs the loop
bench's gear schedule three times. After every edge the test compares the
accumulator, the skew servo with its skip reads, the lock detector, the sequencer
and all outputs with the reference, checks that the EARLY flop holds decision k at
edge k + 1, and checks that SKEW and INJ_EN never move within 200 ps after a
rising edge. With the consumers wired to the EARLY pin instead, the copies with
40 and 120 ps of insertion differ from the reference in about 2200 of 3600
samples, and with SKEW taken straight from the servo it moves 400 times inside
the 200 ps.

The behavioural ring of ``tb_msc_logic_sequence.sv`` is a simple one (it is
injection locked whenever the drift is under 40 ps a period) and serves as a quick
regression. The corners, the real injection and the detector's residual are
judged by the logic bench and the loop run.

Planted fault
-------------

``tests/faults/skip_read_to_accumulator.patch`` ties the accumulator's hold
input low, so every skip read also steps the DAC. On a copy of commit 0142e87 with
the patch applied, the logic bench gave 61 failures against 0 and lock_cases 0
against 5. The check "DAC held at every skip read" missed in 55 cases, where the
DAC moved at 50 of 66 to 69 of 74 skip reads. The same change on the RTL with the
falling-edge EARLY flop, where the accumulator's instance reads ``decision``,
again gave 61 failures and lock_cases 0.

Co-simulation
-------------

The transistor loop runs the real ``msc_latch_port``, ``msc_accumulator`` and
``msc_skew_servo`` through ``rtl/msc_tracking_cosim.v`` (see
``bench/cosim/README.rst`` for the port order), with the skip periods, vote
limits and dither gear of ``msc_logic``. The wrapper also brings out the 8
fraction bits, so the loop bench can read the whole value. ``make
rtl-cosim-tracking-demo`` runs that image in ngspice at the typical corner and
checks 14 edges of a gear 0 run with skips, then gear 1 and the lock gear start,
against the same stimulus in Icarus. On this machine the demo stops with
"Timestep too small" at 7.6 ns, and the deck and image of the previous RTL stop
the same way at 8.8 ns (see the failure notes), so the demo has no current
result.
