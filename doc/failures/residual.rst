Detector residual failures
==========================

These are the versions of the detector residual (``msc/residual.py``, printed by the loop bench) that
gave wrong figures, and what the runs of the present version showed. Figures are from the schematic,
at tt unless a corner is named.

How the residual is read now
----------------------------

Each die (mismatch seeds 1 to 8, with 10 mV sigma of threshold offset on every device of
msc_pulsegen, msc_inject, msc_ring and msc_latch) gets its own band and DAC code from the shared
search, its own null from the shared SKEW sweep at zero drift, and then one run at that SKEW code. The
run lets the ring run free for eleven reference periods and reads the free period over the last of
them, acquires with three pulses, and then holds each of five set drifts (-3 to +3 ps a reference
period in steps of 1.5 ps) for a block of four edges. The first block's first edge is the third
acquiring pulse. The nominal die is no longer run, since its residual is no part of the mean and three
sigma and cost a ninth of the residual's CPU time.

=========  =====  ===========================================================
Edge       Pulse  Read
=========  =====  ===========================================================
after      yes    one pulsed period after the pulse that followed the skip
steady     yes    one pulsed period after a pulsed period (the lock read)
unpulsed   no     one pulsed period, at the skipped edge
skip       yes    two periods after the last pulse (the skip read)
=========  =====  ===========================================================

The steady reads turn at d_p and the skip reads at d_s, each located between its two bracketing
opposite decisions by the latch's own regeneration (``measure.latch_flip``). With a pulsed read of
sign(d - s) and a skip read of sign(2d - δ - s), a loop whose skew servo has settled holds both at
their turns, so its free drift settles at 2 d_s - d_p, whatever the SKEW code of the run. That is the
residual, to first order independent of the SKEW code. Both turns are moved onto the die's settled
free period before they are combined, so the
residual is a free-running drift per reference period, as the loop bench's held drift is. A turn
outside the drifts is printed as the end of the range with a bound flag, and then the mean and three
sigma over the seeds are infinite, which fails the static phase row. A turn that the regeneration
could not place (see below) is flagged as coarse and fails the same way.

Residual read at the ring's crossing
------------------------------------

The first version took each die's residual from the ring's own P2 - P1 crossing at 0 V against LCLK,
in the period after a skipped pulse against the pulsed periods around it. That is an ideal comparator
at the crossing level. The latch's offset at that level was assumed (±0.1 V), and its shift was
printed but not added. Every seed also ran at the loop's preset SKEW code rather than at its own null,
and the three sigma was taken about the seeds' own mean, which dropped the mean. The present version
reads the die's own latch at its own null and counts the mean and the three sigma.

Free period read before the start-up settles
--------------------------------------------

Drifts are set against the period that the search reads 1 ns into its run. On the same dies that
period was short of the settled one by 0.44 ps a reference period on the nominal die and by 1.46 ps
on seed 1, which settled with a time constant near 5 ns. Since the residual moves one for one with an
error in that period, each run now reads the free period over its ninth free reference period and fails
when it still moved by more than 0.1 ps a reference period against the eighth (0.018 and 0.011 ps on
those dies). Once the decks start their slow nodes from the operating point, the free section can
shrink to two periods.

The check tripped on two of the eight seeds at tt. Seeds 5 and 6 started 3.2 and 2.9 ps a reference
period off their settled period, and after 20 ns of free running their free period still moved by
0.119 and 0.108 ps a reference period, so seed 5 failed the run and seed 8 was never reached. Either
the decks start their slow nodes from the operating point, or the free section grows (about two
periods more for a tenfold smaller error at the 5 ns time constant). The free section now has eleven
periods. A seed that still fails the check, or whose runs fail, comes back unread with its reason,
which the loop bench prints. The other seeds and the loop's own figures are still printed, and static
phase then has no figure, so its row fails without taking the bench down.

Turns placed in the middle of the bracket
-----------------------------------------

``measure.latch_flip`` reads the two bracketing decisions at the time the faster one reaches 0.1 of
VDD and falls back to the middle of the bracket when both still share a sign. In the tt runs the
latch's output difference first rose by 16 to 45 mV for either decision, 18 to 24 ps after LCLK,
before it regenerated. With 1.5 ps brackets the read nearer the turn was then still on that common
transient when the other one reached 70 mV, so five of the sixteen turns came out exactly midway
(steady reads of seeds 2, 3 and 5, skip reads of seeds 2 and 7), which is a turn known only to
±0.75 ps against a residual budget of 0.5 ps. Such a turn was then flagged as coarse.

The turns are now read from the regeneration times (``residual.regeneration_turn``). Past its
small-signal phase a latch follows the same path from any small input, shifted in time by
tau ln(1/input), so the delay between the two bracketing reads at a level well above the common
transient (0.28 V) gives the ratio of their inputs, with tau taken from the faster read's rise from 0.14
to 0.28 V. On a model latch (exponential regeneration to the rails with a common transient of 30 to
60 mV, in ``tests/test_residual.py``) the reading at one time after the clock was off by up to 0.43 ps
where it gave a value at all, and the regeneration times placed every turn within 0.07 ps. On the
recorded reads of the nominal die at tt the two readings differ by 0.041 ps (steady) and 0.057 ps
(skip), and the residual reads 0.340 ps instead of 0.267 ps. The reading at one time after the clock is
kept for a pair whose regeneration times cannot be read, and a turn that neither reading places is
still flagged as coarse.

Results at tt
-------------

The run was ``msc.residual.detector_figures`` from a small script on ``msc.sim.setup("residual",
"tt")`` with the nominal setting of ``msc.injected.search`` (band 5, code 213), on 2026-12-23, with the
null sweep of that day (SKEW in steps of 8 codes). Every run held N ring cycles in every pulsed period.
The figures are in ps of drift a reference period against the die's settled free period. Seeds 5 and 6
were read afterwards from their raw files, and both stand beside a failed settling check. Their band,
code and null were not recorded, and seed 8 was not run.

=========  ====  ====  =====  ===========  ========  ========  ========
Die        Band  Code  Null   Free offset  d_p       d_s       Residual
=========  ====  ====  =====  ===========  ========  ========  ========
nominal    5     213   76     -0.444       0.038     -0.069    -0.177
seed 1     5     281   156    -1.459       -0.839    -0.456    -0.072
seed 2     5     240   68     0.097        coarse    coarse    coarse
seed 3     6     338   148    0.346        coarse    0.235     coarse
seed 4     5     177   140    1.264        1.003     0.361     -0.282
seed 5     ..    ..    ..     3.175        coarse    1.207     coarse
seed 6     ..    ..    ..     2.874        2.666     1.204     -0.258
seed 7     5     238   132    -0.010       0.443     0.740     coarse
seed 8     ..    ..    ..     ..           ..        ..        ..
=========  ====  ====  =====  ===========  ========  ========  ========

Where they could be read, the steady reads and the reads at the skipped edge turned within 0.016 ps of
each other, and the read after the pulse that follows a skip turned 0.16 to 0.21 ps higher, so with
the servo's fast gear one ordinary read in four sits off the lock equilibrium by that much. The skip
reads gained 2.06 ps of lead at the latch per ps of set drift and the steady reads 1.08 ps.

Free period still moving at ss_hot
----------------------------------

In the loop bench at ss_hot (``signoff sim signoff/msc.toml loop --corner ss_hot``, 2026-12-23, commit
aacf9e7, schematic) seven of the eight seeds failed the settled-period check after eleven free periods:
their free period still moved by 0.107 to 0.213 ps a reference period, and it had moved by 0.06 to 0.33
ps in each of the eight periods before, without settling. We ran seed 4's residual deck again to
27.6 ns with every node saved. The nodes that still moved most after 20 ns were the bottom plates of
the ring's band capacitors behind open switches (``xring.bank1_3``, ``bank2_2``, ``bank3_2`` and the
like, 10 to 14 mV over the last 10 ns) and the same nodes of the pulse replica's banks
(``xpulsegen.r1_k2``, ``ls_k2`` and the like, 12 to 15 mV). They float but for the switches' leakage and
are pumped through the switches' own capacitance by the ring's swing, so they settle with a time
constant near 15 ns at ss_hot, and the ring's period moves with them. Waiting them out would take
about 50 ns more a seed. The fix belongs in the ring and replica banks (an open switch's bottom plate
held at a rail), or in starting those nodes at their running values, and until then static phase has
no figure at ss_hot.

A resistor to VSS on every bank node, tried on 2026-12-24 (doc/failures/ring.rst, section on floating
bank nodes), took the band's history out of the ring's period, but a deck held at band 5 at ss_hot still
moved by about 0.08 ps a reference period after 20 ns with or without it. The nodes still moving there
were the main source's gate VBP and the pulse generator's fg, so the bank nodes are not the only slow
part, and the resistors were not kept.

A second, longer free section
-----------------------------

A die whose free period still moves by more than 0.1 ps a reference period after eleven free periods now
runs once more with 22 (``residual.FREE_LONG``), from the same band, code and null, and only a die that
still moves after that comes back unread. The count is fixed, so a run never waits on a time. In a run of
``msc.residual.detector_figures`` at ss_hot from a small script on 2026-12-24 (schematic, mismatch of
10 mV sigma of threshold on every device of pulsegen, inject, ring and latch, seeds 1 to 8) five dies
took the second run (seeds 2, 3, 5, 6 and 7) and every die was read. The residual's mean was 0.293 ps and
its three sigma 0.612 ps, with the dies between -0.135 and 0.579 ps. Seed 8's null lies beyond the top of
the bank (255.5, a bound), and its residual was read at code 255, since the residual does not depend on the
SKEW code to first order. The residual's CPU time at ss_hot grows by about 200 s for each die that runs
twice.

A shorter free section after the settled start
----------------------------------------------

With the inject decks started from their settled VTOP (VBP and fg from the operating point with VTOP
held), seed 1 at tt moved by less than 0.1 ps a reference period from its second free period on (loop
bench at tt, 2026-12-24, schematic, 10 mV sigma of threshold on every device), so the free section was
cut from eleven periods to five, with eleven on a retry. At ss_hot (loop bench, same day) seeds 1 and 4
failed the settled check after five periods and ran again, and the dies that passed had not settled
either. Seed 1's free period moved by 3.5, 0.8, 0.4 and 0.1 ps a reference period in its first four
periods and then rose by another 0.03 ps a ring cycle, about 0.5 ps a reference period, by the tenth,
and seed 2 passed the check at its fifth period with the same slow rise still ahead. A base read there
would have carried that error into every set drift, so the free section is back at eleven periods and
twenty-two on a retry. The node that still settles at ss_hot has not been found. The pulse generator's
replica stages still run on every reference edge with their open bank plates floating, and they load
VTOP, which makes them the first suspect.

The INJ_EN edge in the last free period
---------------------------------------

INJ_EN rises half a reference period before the first acquiring pulse, so inside the last free
reference period. Its edge reaches the ring through the pulse generator's output stages and kicks the
ring's phase, and the period read over that reference period came out 0.04 to 0.12 ps of drift shorter
than the one before it at ss_hot, at every die and with either ring. Until the ring's plates were shorted
(see "Open bank plates tied to their nodes" in ``doc/failures/ring.rst``) that kick was hidden in a
real drift of the other sign. With the plates tied, the free period stood within ±0.06 ps a reference
period from its second period on, and in a first population run at ss_hot with four free periods the
kick alone sent five of the eight dies into the retry of eleven periods and left one (seed 7) unread
after it, because the settled check compared the kicked period with the one before. The free period and its settling are now read over the two reference
periods before the last free one (``residual.free_drift``), and a test plants a phase kick in the last
free period that must leave both alone.

Five free periods with the plates tied
--------------------------------------

With the ring's plates tied and the reads moved off the INJ_EN edge, each die reads after five free
reference periods, with eleven on a retry, and the code searches wait two reference periods instead of
four (``injected.SETTLE_PERIODS``). The population of eight dies at ss_hot (``python -m msc.loop
--corner ss_hot --dies 8``, development run of 2026-12-24, schematic, 10 mV sigma of threshold on every
device) read every die at its first try, with the free period moving by -0.051 to +0.002 ps a
reference period at the read and offsets of 0.10 to 0.23 ps. Static phase's residual was a mean of
0.224 ps and three sigma of 0.642 ps, every null lay inside the bank (one-sigma spread 34.1 codes), and
the dies' runs took 1775 CPU s against 2466 s for the same dies with eleven free periods on a
retry. Before the plates were tied the dies' free periods moved by 3.3 to 5.0 ps of drift from their
first reference period to the second and by 0.25 to 0.42 ps from the third to the fourth (clean-clone CI
run of 738da72 at ss_hot).

A die that slipped a cycle across the skipped edge
--------------------------------------------------

In the clean-clone CI run of 738da72 (2026-12-24, schematic, tt) mismatch seed 8's residual was not read:
its search put it at band 3, code 299, with its null at 108.8 codes, and the read counted 33 ring cycles
between the pulses at reference edges 18 and 20, across the skipped edge, where 32 belong. In a
development run of the loop bench at ff_cold with the plates tied (2026-12-24) seed 8 counted 17 cycles
between the pulses at edges 19 and 20. Neither ring slipped. A pulse pins P1 and P3 both near VSS, and
in both runs their difference rose back to within 2 mV of 0 V during the pulse and fell again, which
the plain zero crossing of P1 - P3 counted as one more ring edge (the extra period read 73 ps at
ff_cold). Read cycle by cycle, every other period of both runs held 16 cycles with the pulse's phase
the same as at its neighbours. Ring edges are now falls of P1 - P3 from above 10% of VDD to below
-10% (``measure.falls_with_hysteresis``), which on both runs' waveforms gives 16 cycles in every period
and leaves every other edge where it was, to the femtosecond. A test plants such a touch on a sine and
checks that the plain crossing counts it and the new reading does not.

Twenty dies at tt
-----------------

``make population`` ran twenty dies at tt (``python -m msc.loop --corner tt --dies 20``, development run
of 0f2e52c on 2026-12-25, schematic, 10 mV sigma of threshold on every device, 4722 CPU s for the dies,
236 s a die on a machine otherwise idle but for the buffer's population). Every die read after five
free reference periods, with no retry. Eighteen dies gave residuals between -0.146 and +0.981 ps. The
nulls of seeds 9 and 16 lay below code 0, so on a chip their skew servos rail, and their steady reads at
code 0 balance at -2.277 and -2.914 ps of drift, which static phase counts as a bound. The population's
mean residual was -0.058 ps and its spread, widened to cover the railed dies, 2.856 ps. With the
0.264 ps of held drift that the loop bench read at tt in the clean-clone CI run of the same commit, static
phase over these twenty dies would come to about 3.18 ps, past its 3 ps limit. The eight dies of the
short run all lie inside the bank, so CI meets static phase at tt, but the bank's reach (the SKEW span
margin, -45.6% at tt) does not cover the population, and the twenty-die figure stands on the open list
as ``residual_population_20``. The null spread over the twenty dies was 71.4 codes one sigma, against 51.5
over the eight.

The population after the replica ties
--------------------------------------

``msc/mismatch.py`` draws every transistor's offset from one generator per seed, in netlist order. The
36 plate ties of the replica stages sit early in ``msc_pulsegen``, so from them on every device of the
die's cells took another value, and each of the eight seeds became another die. The first CI run with
the ties (0b3e42e) still drew the grouped devices with the full 10 mV (``doc/mismatch_groups.rst``,
"Groups in sign-off runs"), which put seed 3's ring at ff_cold 20% fast and off 6.4 GHz. The clean-clone
CI run of 574751e (2026-12-25, schematic, 10 mV sigma of threshold on every device, groups drawn by
their counts) read every die at every corner:

=======  ==============================  =================================  =====================
Corner   Die beyond the bank             Residuals of the other dies (ps)   Static phase
=======  ==============================  =================================  =====================
tt       seed 4 above 255, holds 0.501   -0.042 to 0.399                    1.048 ps, a bound
ss_hot   seed 4 above 255, holds 1.594   -0.173 to 0.262                    no figure (loop not
                                                                            locked)
ff_cold  seed 4 above 255, holds 2.07    0.190 to 0.441                     3.051 ps, a bound
=======  ==============================  =================================  =====================

The residuals of the dies inside the bank stay small, so what sets static phase is the bank's reach:
at ff_cold the drift that seed 4 holds on the rail code widens the spread past the 3 ps limit, as twenty
dies at tt had already shown with the earlier draws (seeds 9 and 16 below code 0, "Twenty dies at tt").
The one-sigma null spread over the dies is 65.4, 52.0 and 86.9 codes at tt, ss_hot and ff_cold, with
their mean 65.4, 48.6 and 81.0 codes above the nominal null. The nulls' reach is the work of the coarse
lead bank, and until it is built static phase and the span margin stay on the open list.
