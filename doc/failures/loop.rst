Closed-loop bench failures
==========================

These are the versions of the loop bench with the skew servo in the loop that did not work, with the
cause and what we changed. Every figure is from the schematic, in development runs of
``msc.bench loop`` (or of its functions with the presets given by hand) outside sign-off.

Gear pins on the wrong nodes
----------------------------

The first deck with the tracking co-simulation wrote the fixed gear bit through the helper that writes
code pins, which appends the bit number, so it drove ``TRK_GEAR00`` and left ``TRK_GEAR0`` floating.
ngspice ended with a segmentation fault (exit -11) at the start of the main run at tt. Each gear bit is
now one PWL source of its own, stepping at the cycles that the gear table gives.

SKEW walked away from the null
------------------------------

At tt, with the old bias and the first hand-written pulse generator, the run started the skew servo at
cycle 12 with tracking at 1/4 LSB a decision. The DAC preset came from the ring's free-running
frequency without the reference, and the SKEW preset from the inject bench's first null estimate (code
49). Every one of the 12 skip reads said EARLY and SKEW walked from 54 to 66, while tracking walked the
DAC from 316 down to 305 and was still walking in the lock window (all decisions EARLY, held detuning
-14.4 MHz, static phase 5.6 ps, spur -33.3 dBc). Two causes worked together. The pulse generator's
replica stages load VTOP at every reference edge and slow the ring by several tenths of a percent, so a
code found without the reference is many LSB off. And with tracking still walking, every skip read
carried the sign of that walk, which is the runaway of the review's finding 11. The presets now come
from the inject bench's search with the reference running and from a SKEW sweep at zero drift, the
first tracking runs at 1 LSB a decision, and the servo starts only after it.

Null estimate far off
---------------------

The inject bench's first null estimate read the drift at which the latch turns and carried it to a
SKEW code. With partial realignment the ring's phase at a given drift still carries the pulses before
it, so at ff_cold the turn moved by several ps between sweeps and the estimate did not converge. At
zero drift the pulses hold the ring on its null whatever the realignment, and the twin SKEW bank keeps
VTOP's load the same at every code, so a sweep of SKEW alone, one code a period, finds the turn
directly (``msc.inject.null_by_sweep``).

Time step too small at ff_cold
------------------------------

At ff_cold the main run stopped at 132.4 ns (cycle 52) with "Timestep too small ... cause unrecorded",
at a skip's INJ_EN edge from the co-simulation's DAC bridge. Two reruns of the same deck, one with
``minbreak`` at 0.1 ps and one with gear integration, tested the cause. The run with ``minbreak`` at
0.1 ps reached its end (102 cycles, 1552 s of CPU), so the bridges' events and the PWL controls had
landed within femtoseconds of each other and forced the step below its floor. Every deck now merges
breakpoints closer than 0.1 ps. The gear-integration run was stopped unfinished once that was clear.

Time step too small at tt, in the probe run
-------------------------------------------

In the clean-clone CI run the loop bench at tt stopped in its open-loop probe at 7.287 ns with
"Timestep too small ... cause unrecorded", when INJ_EN rose from the co-simulation. The DAC bridge
drove INJ_EN, the DAC bits and SKEW as ideal sources with 5 ps edges straight onto the pins of the
analog blocks, which is also an ideal source between the logic and the IP's blocks. Each bridge
output now reaches its pin through 1 kohm (about a small flip-flop's output resistance at 0.7 V) with
20 ps edges. The same probe deck then ran to its end (10 cycles, 76 s).

Skew servo short of its turn at ss_hot and ff_cold
--------------------------------------------------

Development runs on 2026-12-22 (``python -m msc.bench loop --corner C``, schematic, 102 cycles, the
servo at its fast gear from cycle 12 to 44): at tt the loop locked (skip reads changed sign at cycle
21, SKEW held 12 codes below its preset, static phase 0.81 ps, spur -23.0 dBc). At ss_hot and ff_cold
every skip read came out LATE and SKEW walked down 16 codes without a turn, so the servo was still
slewing when SKEW was held; ss_hot did not dither in its lock window (0.94 of the decisions EARLY)
and ff_cold read LATE throughout it, neither locked. At all three corners the turn of the skip reads
lies below the null of the zero-drift SKEW sweep (see the inject bench's notes on that sweep's bias).
A run of 142 cycles with the fast gear lasting 72 cycles (to cycle 84, about 36 codes of slew) was
tried at the three corners (tt by ``signoff sim signoff/msc.toml loop --corner tt``, the others by
``python -m msc.bench loop``). The skip reads turned at cycle 81 at ss_hot and 67 at ff_cold, with SKEW
34 and 27 codes below its preset, but only 1 of 39 and 5 of 39 skip reads came out EARLY, and ff_cold
read LATE through its whole lock window; neither locked. At tt the longer servo carried SKEW on to 19
codes below its preset (the 102-cycle run held it at 12 below), the lock window read 0.88 EARLY, and tt
lost lock too. The skip reads lean LATE at every corner even after their turn, so the servo walks past
the point where the normal decisions dither; the slew rate alone does not explain it. The run went
back to 102 cycles with the fast gear to cycle 44, where tt locks. Why the skip reads lean LATE is open
(signoff/pending, lock_corners).

At ss_hot the same run then stopped in its held-phase figure: the code step's frequency was taken as
the difference of two free-running runs one code apart, which is below their resolution and came out
negative. It is now the DAC gain of the search.

Spur at tt with the servo settled
---------------------------------

With the skew servo settled at tt the correction per pulse was 8.66 ps and the spur -23.0 dBc
(``signoff sim signoff/msc.toml loop --corner tt`` on 2026-12-22, 102 cycles, schematic; the loop with a
lead trimmed at tt, before the null calibration, gave 3.85 ps and -38.6 dBc). The ring's periods,
averaged over the 32 periods of the lock window, run 151.2 ps across the pulse, then 162.4, 159.7 and
157.9 ps after it, settle near 155 to 156 ps, show a second bump (158.1 ps) at the falling reference
edge, where the replica stages draw on VTOP again, and end at 154.2 to 155.4 ps before the next pulse
(ideal 156.25 ps). The stretch after the pulse points at the pulse's draw on VTOP (the review's finding
18, now the largest error of the loop). VTOP itself was not resolved within the period: it was read in
0.1 ns bins, which alias the ring's own ripple, so no VTOP swing is given here. The servo's skip reads
set the null where the periods without a pulse keep time, so the pulse must make up the stretch it
causes.

VTOP decoupling, tried again
----------------------------

Loop runs at tt with 0.5, 1, 2 and 5 pF from VTOP to ground (copies of the tree, 102 cycles, same
presets method): the zero-drift sweep read LATE at every SKEW code in all four, so the null moved
past the top of the bank, by about 1 ps at 0.5 pF and about 20 and 30 ps at 2 and 5 pF (from the
ring's phase at LCLK at code 255). With SKEW on its rail none of the four locked (spur -20.3 to
-13.2 dBc, static phase 1.8 to 20.8 ps). A decoupling capacitor needs the lead (Clead and r1) moved
with it so that the null comes back inside the bank; that has not been done.

The spur came from the replica rails on VTOP
--------------------------------------------

Every loop run of the first null-calibrated loop held a spur near -23 dBc (-23.04 at tt, -22.16 at ss_hot,
-23.52 at ff_cold in the clean-clone CI run of c50040b). Cheap runs of the inject circuit (the reduced top
with pulses at zero drift for 10 to 12 reference cycles, about 80 CPU s each, outside sign-off, 2026-12-22)
split the cause. With no pulses at all the ring's periods after each reference edge were 162.3, 160.6
and 158.9 ps against 156.25 ps and the free ring's spur was -25.0 dBc, so most of the stretch came from the
300 ohm resistors that fed the pulse generator's replica rails (vrep and vclk) from VTOP, not from the pulse.
The attempts, each at tt unless named:

============================================  ===========  ===============  ==============================
Attempt                                       Spur (dBc)   Correction (ps)  Result
============================================  ===========  ===============  ==============================
First loop circuit                            -22.3        -5.5             as the loop bench
Replica filter caps 1 to 4 pF                 -16.2        -24.7            worse
VTOP decoupling 10 pF                         -9.2         -60.0            worse
VTOP decoupling 10 pF, charge return 35 fins  -10.3        -51.7            worse
Charge return (Ncomp) 35 fins alone           -24.5        +0.7             pulse error gone, rails remain
Followers 10/10 fins, return 35 fins          -42.5        -0.9             null far below the bank
Followers 29/20 fins, no return (tt, ss_hot)  -37.8, -34.2 -2.5, -3.7
Followers 29/20, return 70 (tt, ss_hot)       -44.3, -36.4 -0.39, -2.1
Followers 29/20, return 95 (ss_hot, ff_cold)  -37.1, -33.7 -1.6, -2.7
Followers 29/20, return 140 (ff_cold)         -35.3        -1.7
Final circuit (ff_cold)                       -34.8        -2.0
============================================  ===========  ===============  ==============================

A stiffer VTOP feeds more current into the third stage's fight during the pulse, which is why the
decoupling capacitor and larger filter capacitors made the spur worse, and why moving the lead alone
could not make a decoupling capacitor usable. The replica rails are now driven by PMOS source followers
(Nfr 29 fins for vrep, Nfc 20 fins for vclk, 3.9 kohm pull-ups, the gate level set by a diode Npd on a
0.5 pF filtered node), so they follow the mean of VTOP without drawing on it. A charge-return device in
the injector (Ncomp, 130 fins from VDD to VTOP, gated by INJ_N) returns the charge that the third stage's
fight takes from VTOP during the pulse, and the lead capacitor Clead went from 19.7 fF to 2 fF to bring
the nulls back inside the SKEW bank. The loop bench on the final circuit (``python -m msc.bench loop
--corner C``, 102 cycles, 2026-12-22) then locked at tt and ss_hot:

============================  ========  ========  ========
Figure                        tt        ss_hot    ff_cold
============================  ========  ========  ========
locked                        1         1         0
spur_dbc                      -46.65    -47.17    -39.36
static_phase_ps               0.60      2.01      1.68
skip_reads_early              0.474     0.211     0
skew_code_moved               -2        -10       -16
power_mw                      1.789     1.484     2.226
============================  ========  ========  ========

At ff_cold every skip read was still LATE and SKEW walked from 25 to 9 without a turn. Its swept null
sits at code 20, near the bottom of the bank, and Clead is nearly used up, so moving that null up needs
more delay in the pulse path (r1). The ring at ff_cold also runs 0.1 to 0.25 ps a period slower with
pulses on than off, which leaves a correction of about -2 ps that is not explained yet. At ss_hot the
vclk follower is near cut-off (vclk 41 mV below VTOP). The skip reads at tt now split 0.47 EARLY, so
the period stretch had been what made them lean LATE there.

Why ss_hot missed lock in the clean-clone CI run of 445b8dc
-----------------------------------------------------------

At ss_hot the loop held 16 ring cycles in every period of the lock window with a spur of -47.09 dBc,
and the skew servo's skip reads changed sign at cycle 35, but ``locked`` failed on its first-decision
rule: 5 of the first 8 decisions opposed the +2 LSB preset, against the 6 that the rule needs. The
decisions of that run, read from its waveforms (``loop.raw`` of the CI run's loop bench at ss_hot),
were EARLY for five cycles while the accumulator's first gear (1 LSB a decision) took the DAC from
124 to 119, three codes below the free code 122, and then LATE. The SKEW preset sits 5 codes above
the swept null, which is 1.75 ps at ss_hot's 0.350 ps a code and 1.19 ps at tt's 0.238 ps, and the
pulsed decisions turn where the drift per period makes up for that offset. At ss_hot that point lies
about 2.9 LSB below the free code (1.22 ps of drift a period for 2 LSB), so the first gear crossed it
after five decisions and then read the other way. At tt the same crossing came after six decisions
(0.75, just enough). The rule reads how far the first gear must travel as much as the sign of its
decisions, and the first five decisions at ss_hot had the right sign. The rule and the gears are
kept as they are, and lock_corners stays open at ss_hot.

A later pulse at ff_cold
------------------------

To lift ff_cold's null off the bottom of the SKEW bank, r1 of the pulse replica was given the ring's
capacitors over 7.5 instead of over 7.833 (about 3 ps more delay before the pulse), in a copy of the
tree, and the loop bench ran at ff_cold (``python -m msc.bench loop --corner ff_cold``, 2026-12-23,
102 cycles, 1148 CPU s). The swept null moved from code 20 to 36, but every skip read was again LATE
and SKEW walked from its preset 41 to 25, the same 16 codes as before, without a turn (locked 0,
static phase 1.69 ps, spur -39.38 dBc). So the skipped-pulse null lies more than 16 codes (2.4 ps)
below the preset at ff_cold, and the servo's fast gear (one skip every other cycle, one code a skip
read, from cycle 12 to 56) moves SKEW by no more than about 20 codes before SKEW is held. The change
was not kept. The pulsed periods and the periods after a skip differ at ff_cold by more than that,
which is the detector's residual that the static phase row counts (the ring runs 0.1 to 0.25 ps a
period slower with pulses on than off there).

The lock rule read the first gear's travel
------------------------------------------

The old rule asked for 6 of the first 8 decisions to oppose the DAC preset alone. We ran the loop bench of
commit cf47613 at ss_hot up to its main run (a script calling ``msc.loop``'s presets, probe and main run,
2026-12-23, 102 cycles, schematic; the record is ``tests/cases/loop_ss_hot_today.txt``). The decisions
read EARLY at edges 3 to 7 while the first gear took the DAC from 124 to 119, then LATE, so 5 of 8
opposed the +2 LSB preset and the old rule failed the start. Both presets push the same way there. The
DAC preset runs the ring 1.51 ps a period fast (the free code's own -0.29 ps and 2 LSB at 0.611 ps), and
SKEW sits 5 codes above the swept null 156, which this bench's own step run reads as 0.217 ps a code of
LCLK delay. The combined error of -2.60 ps puts the turn near code 119.75, and the first gear turned at
119. The rule now judges the first decisions against that combined error and the DAC's travel against
the code where it is made up.

The DAC's travel is not judged against the window's code, because the window also carries where the
servo leaves SKEW. In the same run the skip reads turned at cycle 35, SKEW was held at 151 (5 codes below
the swept null), and the window's DAC sat at 125, above its preset. A check against the window's code
would have failed a first gear that ran the right way.

The same run's window was not settled. 30 of its 32 decisions read EARLY (share 0.94), the DAC sat on
code 125 with single cycles at 124, and at 1/256 LSB a decision the value walked down by 28/256 LSB over
the window. The old rule counted it as dither. The skew step of this bench (0.217 ps a code between codes
156 and 161) is also well below the inject bench's 0.350 ps at ss_hot, which is a mean over the whole bank.

The new rule at tt
------------------

``python -m msc.bench loop --corner tt`` on the working tree with the lock-gear takeover and the
fraction outputs in the co-simulation (2026-12-23, 102 cycles, schematic; the residual ran on one worker
beside the main run) reached the end of its main run. Every piece of the rule passed when the window's
waveforms were read cycle by cycle:

=========================  ============  ==============================================================
Piece                      Value         Reading
=========================  ============  ==============================================================
ring cycles in the window  16 to 16      every period of cycles 60 to 91
correction_change_ps       0.032         correction 0.559 ps a pulse
preset_error_ps            -2.76         DAC -2.05 ps, SKEW 5.11 codes at 0.138 ps a code
turn_opposed               1             EARLY at edges 4 to 8, LATE from edge 9
dac_towards_settled        1             208 down to 203; turn expected near 205.2
skip_reads_dithered        1             first change at cycle 25, SKEW 82 to 78 and held there
window_early_share         0.5           EARLY and LATE alternate from cycle 61
window_value_move_lsb      0             takeover at cycle 56 to 206.5, value 206.496 to 206.508
=========================  ============  ==============================================================

The window was settled when it opened. The takeover put the value at 206.5, the DAC toggled between 206
and 207 from cycle 60, and the decisions alternated, so the window's mean whole value was 206.502. The
held drift at that value is 0.34 ps (0.87 MHz), taken against the free period at code 206 under the
reference (156.2513 ps, a separate run of ``msc.injected.free_periods`` after the bench). The first gear
ran two codes past the expected turn, since each decision acts one edge after it is read.

The bench itself then failed in the detector residual (``residual_seed5: the free period still moved by
-0.119 ps a reference period``), so it printed neither spur nor static phase. The loop's figures now print
before a failed residual stops the bench, and the bench still exits with the failure.

The new rule at every corner
----------------------------

With the takeover at the half code and eleven free periods before each residual seed's reads, the loop
bench ran whole at tt and ff_cold (``signoff sim signoff/msc.toml loop --corner C``, 2026-12-23,
commit 22be056, 102 cycles, schematic). Both runs locked, and we read each one cycle by cycle (ring
cycles, decisions, DAC and SKEW codes, INJ_EN).

At tt the first gear ran from 209 to 203 and turned at cycle 9. The skip reads changed sign at cycle 25,
SKEW dithered between 77 and 78 from there and was held at 78, and in the window the DAC toggled between
206 and 207 with the decisions alternating. The held drift was 0.34 ps and the spur -47.68 dBc.

At ff_cold the first gear ran from 217 to 211 and turned at cycle 9 as well. Every skip read was LATE
until cycle 45, while SKEW walked from its preset 19 down to 5, one code a read; at code 5 the reads
gave EARLY once and LATE twice, and SKEW was held at 4. In the window the DAC toggled between 216 and
217 with the decisions alternating, so the run is locked, with a spur of -40.34 dBc. The held drift is
1.80 ps, five times that at tt, because the skip read compares a pulsed period with a free one and at
ff_cold the pulse's after-effect holds the pulsed drift away from zero (the plan's systematic residual
of the skip). SKEW ended 10 codes below the swept null (14.1), and 4 codes from the bottom of the bank.

Static phase got no figure at ff_cold, because mismatch seed 2 gave no residual. Its search put the die
on band 10, code 282, where its free ring under the reference ran 154.8 ps a cycle, 1% short of a
sixteenth of the reference period, so with a pulse skipped at +3 ps of set drift the ring slipped a
cycle (33 in two periods) and the run was rejected. The die's search had read 156.57 ps at that setting,
on target, but its decks there found no operating point from the default start and ran from the other
start (``sim.other_starts``), while the residual's own deck started from the default one and ran at
154.6 to 154.8 ps from its first nanosecond. So this die's free period depends on how it starts by
1.2%, which points at a second state of its bias or ring at ff_cold; it is not explained yet.

These two runs still placed the residual's turns by the reading at one time after the clock, which left
two turns coarse at tt (steady reads of seed 3, skip reads of seed 5) and one at ff_cold. The turns were
then read again from the same raw files by the regeneration times (``residual.regeneration_turn``,
doc/failures/residual.rst), which placed every turn. At tt the eight residuals then lie between -0.38
and +0.15 ps, with a mean of -0.11 ps and three sigma of 0.62 ps, so static phase would read
0.34 + 0.11 + 0.62 = 1.07 ps. At ff_cold the seven seeds read give a mean of -0.41 ps and three sigma of
0.70 ps, 2.92 ps with the held drift, but seed 2 leaves it without a figure. These re-read figures are
no bench output; the CI run gives the bench's own.

==========================  ===========  ===========
Figure                      tt           ff_cold
==========================  ===========  ===========
locked                      1            1
spur_dbc                    -47.68       -40.34
held_drift_ps               0.34         1.80
seeds read of 8             8            7
cpu_seconds (whole bench)   4616         4815
cpu_seconds_residual        3056         3168
==========================  ===========  ===========

The loop at ff_cold with the capacitor charge return
----------------------------------------------------

With the charge return of doc/failures/skip.rst (``python -m msc.bench loop --corner ff_cold``,
2026-12-24, schematic) the first run did not lock. All 19 skip reads read LATE and SKEW walked 16 codes
down from its preset without a turn, because the swept null was taken against a free period read before
the start-up had settled (doc/failures/inject_bench.rst, last section). With the period read after four
free reference periods the run locked: the skip reads turned at the 19th skip read and dithered, SKEW
ended 2 codes above its preset of 63, the window held 16 ring cycles in every period with an early share
of 0.53, and every seed gave a residual (mean 0.47 ps, three sigma 0.43 ps). Held drift -0.19 ps,
static phase 1.10 ps, spur -42.03 dBc, power 2.195 mW.

A step phase read one ring period off
-------------------------------------

In the clean-clone CI run of ccdcbc8 the agreement at ss_hot read 783.5%. The first step phase read
+136.7 ps where the model gave -20 ps. Before the step the ADC edge fell just after its reference edge,
the 20 ps step moved it just before, and the delay to the first edge at or after the reference edge then
took the next edge, one ring period (156.2 ps) later. The later phases (-2.1, +0.2, -0.6 ps) show that
the loop held. The step phases are now taken within half a ring period of the first delay
(``measure.step_phases``, tests/test_step_phases.py). Read again this way from the same run's waveforms,
the agreement is 4.80% at ss_hot, and 5.54% and 5.07% at tt and ff_cold as printed. The loop bench at
ss_hot with the mended measurement (``python -m msc.bench loop --corner ss_hot``, 2026-12-24, schematic)
then printed a first step phase of -19.54 ps and an agreement of 4.803%, locked, with a spur of
-46.36 dBc as in the CI run.

The first decisions follow the acquisition, not the preset
-----------------------------------------------------------

Started with the preset error of the other sign, the loop locked and the rule said it had not. Three loop
runs at tt, N = 16, 102 cycles (2026-12-24, schematic, a copy of the tree at 5b550b2 running the loop
bench's presets, SKEW step, probe and main run, without the residual beside it) show why:

==========================  ===============  ===============  ==========================
Figure                      presets above    presets below    tracking sign reversed
==========================  ===============  ===============  ==========================
DAC and SKEW presets        209, 94          205, 84          209, 94
preset error (ps)           -2.09            +2.26            -2.09
first decision              EARLY            EARLY            EARLY
old turn_opposed            1                0                0
window early share          0.5              0.5              1
window mean whole value     206.5            206.51           236.07
settled_sign_change         13               15               none
turned_on_preset_side       1                1                0
==========================  ===============  ===============  ==========================

With the presets below, the decisions of cycles 3 to 6 read EARLY and walked the DAC from 205 down to
201 before they went LATE and brought it up to 209, although the error was late. The delay from the
reference edge to the next ADC edge still rose over those cycles (103 to 111.5 ps in the run with the
presets above, 113 ps once settled), so the first decisions read the acquisition pulse's after-effect.
The direction is now judged after five decisions, and the first gear must turn with the DAC on the side
of its loaded value that the preset error calls for (``lock_rule.settled_turn`` and
``turned_on_preset_side``). Leaving out 3 to 9 decisions gives the right answer on all three runs, and 0
to 2 fails the run with the presets below. The reversed run (a patched co-simulation image in the copy)
held 16 cycles in every period with a steady correction 30 codes off, so only the settled window, the
skip reads and the direction catch it. The recorded decisions are in tests/cases/ and
tests/test_lock_rule.py holds each run to its verdict. The count of five rests on tt alone. In the run
with the presets above the skew servo held SKEW at 94, 4.7 codes above the swept null, and with the
presets below it came back to 89 or 90, so the skip reads' null depends on the side they approach from
by about 0.6 ps.

The settled start and the loop at ss_hot
----------------------------------------

With every injected-ring deck started from the settled start (VTOP at its running mean, so that the
operating point puts VBP and fg near their running values), the loop bench at ss_hot did not lock
(``python -m msc.bench loop --corner ss_hot`` on commit 3700c76, schematic, 2026-12-24). The search
chose band 3 at DAC code 392 (6.398 GHz free), where the deck's own start had given band 2 at code 126.
The swept null was 164.1 codes and SKEW was preset to 169, 4.9 codes above it. The DAC turned at
392.5 against 391.9 expected and held its value in the window (moving 0.11 LSB), every period held 16
ring cycles and the correction was steady, but 30 of the 32 window decisions read LATE (early share
0.0625), and the skip reads had not changed sign by the 19th (early share 0.368) with SKEW at 166,
three codes down from its preset and still walking. The lock rule therefore reported locked 0, and the
run printed no static phase and no spur, which need a locked run.

The same bench on a copy with the settled start left out (each deck from its own start, as the loop
ran in the clean-clone CI run of 6fedc02) locked: band 2 at code 126, swept null 130.3, SKEW preset to
135 and held at 133, window early share 0.5 and the skip reads dithering from the 19th on. With the
settled start the loop locked at tt (skip reads changing sign at the 21st, SKEW 2 codes from its
preset) and at ff_cold (the 17th, SKEW on its preset) in runs of the same commit and day.

So at ss_hot the skew servo had not walked SKEW from its preset to the latch's balance within the 19
skip reads of the run, and the balance lay at least two codes below the swept null. The settled start
is kept, since it puts the slow nodes where a running chip holds them. Shifting the gears when the
decisions have balanced over a window in which SKEW did not move, with a time-out that ends in FAIL,
is the repair the plan names for such a run, and it is not built yet; until then lock at ss_hot,
static phase and the spur at ss_hot stand on the open list.

The loop at ss_hot with the plates tied
---------------------------------------

With the ring's open bank plates tied to their nodes, the search at ss_hot chose band 2 at DAC code 137
again, the swept null was 130.4 codes and SKEW was preset to 135 (clean-clone CI run of 0f2e52c,
2026-12-25, schematic, the same figures as a development run of the loop bench the day before). Read
cycle by cycle, the skip reads at cycles 15 to 23 read LATE five times while SKEW walked from 135 to 130,
then alternated between 130 and 131 at every read up to cycle 43. After the gear change at cycle 44 the
servo steps a quarter of a code a read, and the four reads at cycles 45, 49, 53 and 57 all read EARLY,
taking SKEW from 131 to 132, where it was held. Every period held 16 ring cycles, the correction was
steady, the window's early share was 0.531 with the accumulator still, and the first gear turned on the
preset's side. The lock rule asks that the last four skip reads before SKEW is held show both signs, and
these did not, so the run reports locked 0 and gives no static phase or spur at ss_hot.

At a quarter code a read the servo needs four reads of one sign to cross one code, so four reads of the
fine gear cannot show both signs unless the servo already sits within a code of its balance at the gear
change. The gear change on balanced decisions, with SKEW held only after the fine gear has dithered, is
the plan's repair, and it is not built yet.

Longer fine gears at ss_hot
---------------------------

The loop bench runs a compressed copy of the sequencer's NULL state: the first gear from cycle 4 to
44 (the sequencer runs INJECT for 64 cycles and NULL stage 0 for at least 100), the second gear for 12
cycles (the sequencer's stage 1 is 32) and none of the third (112), and then the lock gear. Read cycle
by cycle at ss_hot, the skip reads of the first gear follow the DAC's code at the skipped edge (137
reads EARLY, 136 LATE), so SKEW settles wherever the DAC's dither leaves it, and those of the second
gear read EARLY at both DAC codes. Two schedules with more of the fine gears were run on 2026-12-25
(development runs of the loop bench without its population, schematic, the ring's plates tied, the
replicas' not yet):

=======================================  =========================  =========================  =========================
Schedule                                 tt                         ss_hot                     ff_cold
=======================================  =========================  =========================  =========================
second gear 32 cycles (44 to 76),        locked, SKEW held 87       not locked: SKEW walked    not locked: the lock gear
lock gear at 76, 122 cycles                                         131 to 134, reads EARLY    started with the DAC half
                                                                    to cycle 73, window 0.06   a code off its balance,
                                                                    EARLY, value moved 0.11    window 0.03 EARLY
                                                                    LSB
first gear to 36, second gear 48         locked, SKEW held 87       locked, SKEW held 132      not locked: SKEW walked
cycles, third gear 16 cycles, lock                                  after reaching 134 and     55 to 53 with the DAC in
gear at 100, 146 cycles                                             coming back                the second gear, window
                                                                                               0.81 EARLY, value moved
                                                                                               -0.078 LSB
=======================================  =========================  =========================  =========================

In both the skip reads of the fine gears carry the DAC's drift, so SKEW and the DAC walk together: at
ss_hot SKEW went two codes past its balance while the DAC followed and came back within about 40 cycles,
and at ff_cold the same coupling took SKEW two codes the other way. Sixteen cycles of the third gear at
1/32 LSB could not bring the DAC back, and the lock gear at 1/256 LSB moves it too slowly to settle in
the 32-cycle window. The sequencer's own 112 cycles of the third gear give the DAC 3.5 LSB of travel,
but the whole sequence on transistors (about 350 cycles at 7.3 CPU s a cycle) would exceed the 30
minutes a corner that a loop run may take. The longer schedule rescues ss_hot and loses ff_cold, the
shorter one loses ff_cold alone, so the bench stays at 102 cycles, where tt and ff_cold lock. The gear
change on balanced decisions over a window in which SKEW did not move, and a skip read that does not
follow the DAC's dither, are the repairs, and neither is built yet.
