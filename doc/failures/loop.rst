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
