Inject bench failures
=====================

These are the versions of the inject bench (``msc/inject.py``) that gave wrong or unusable figures,
or none, with the cause and what we changed. Figures are from development runs of the bench's own
decks on the schematic, at tt unless a corner is named. Runs before the merge of the 8-bit SKEW
pulse generator used the earlier pulse generator and the latch on P1 and P3.

Drift taken from a ring without reference
-----------------------------------------

The first sweeps set each reference period from the free-running period of a ring run without
reference. The replica stages in msc_pulsegen draw their charge from VTOP on both edges of CLK_REF,
and each edge slows the ring for a few cycles. With the earlier pulse generator the ring's mean period
under a running reference was 0.43 ps longer at band 7 (158.11 against 157.68 ps), which put every
drift 6.9 ps off at N = 16. With the 8-bit SKEW pulse generator the difference grew to 0.95%. The search
now measures each chosen band and code over exactly one reference period with INJ_EN low, and every
drift and detuning is taken against that period. A fixed guess of 0.27% for the slowing left the first
chirps 0.67% off and the fast side never lost lock.

Correction per pulse against drift
----------------------------------

Near the null the correction of each pulse came out 1.22 to 1.24 times the drift per period, and after
a large jump of the reference period the next correction was off by up to 8 ps. The pulse disturbs
VTOP, which changes the ring's speed for some cycles after it in proportion to the correction. The
latch's turn is therefore taken against the drift per period, as the skip calibration of the loop
sees it, while the correction table is taken against the ring's own phase at each pulse: the last free
edges before the pulse are carried past it, the first edge after the release is compared with that
prediction, and the phase error is counted from the phase at which that correction is zero.

Decisions too coarse for the turn
---------------------------------

A sweep in steps of 4 ps placed the latch's turn only to within 2 ps, about 8 SKEW codes. A fine
sweep in 0.64 ps steps put the turn at 2.22 ps of phase. The strong-arm outputs grow exponentially
from a difference proportional to the distance from the turn, so reading both bracketing decisions at
the same time after LCLK (the first time either reaches 0.1 V) and interpolating gave 2.20 ps from a
bracket 4.6 ps wide, and 2.15 to 2.35 ps from brackets up to 5.7 ps. The bench interpolates that way
and needs one decision on either side of the turn.

Coarse sweep too narrow
-----------------------

With SKEW at code 128 the latch turned at about -6 ps of drift at N = 16 and below -12 ps at N = 18,
so a sweep of ±12 ps held no turn at N = 18 and the bench stopped. The sweep in the lock runs now spans
±18 ps in steps of 6 ps, and the sweeps at N = 14, 15 and 17 and over the seeds are aimed from the turns
found at N = 16 and 18.

Sweeps aimed by interpolation missed
------------------------------------

The sweeps at N = 14, 15 and 17 were aimed at a turn interpolated in N from those at N = 16 and 18,
and spanned ±5 ps. At tt (sweep from -8.7 to 1.3 ps) and at ff_cold (6.2 to 16.2 ps) every decision
agreed and the bench stopped, because the turn does not move evenly with the band. A sweep whose
decisions all agree is now moved by its span towards the turn and run again, up to three times.

First pulse after the acquisition
---------------------------------

At ss_hot, N = 17, the first sweep (-15.5, -10.5 and -5.5 ps of drift) read EARLY
throughout and the sweep moved down, and the next one (-25.5, -20.5 and -15.5 ps) read LATE
throughout, so the bench shifted between the two until it gave up. At -15.5 ps the first sweep read
EARLY right after the acquisition pulse, whose correction was 57 ps, and the second read LATE after
two pulses near -20 ps, so the turn lies near -15.5 ps and the decision there depends on the pulse
before it. The same stopped the sweep of the second seed at tt and the sweep at N = 14 at ff_cold.
Every null sweep and the check run now put one settling pulse at the aimed drift between the
acquisition and the first decision, at one reference period a sweep (about 11 s of CPU time).

That is not enough, and this stays open. At ff_cold, N = 14, the drift of 6.2 ps read EARLY with the
ring's phase at 35.5 ps in one sweep and LATE at 42.1 ps in the next, which came from lower drifts:
the phase at a given drift still carries several ps from the pulses before. The latch reads phase,
so the turn should be found on the ring's measured phase at each pulse and the sweep moved by phase,
and only then converted to a drift through the phase per drift of a held sweep.

Phase wrapped inside the coarse sweep
-------------------------------------

At N = 18 the ring's phase at the pulse crossed the end of its period inside the coarse sweep (from
1.1 ps to 132.4 ps at tt), and the line through the phases came out with the wrong sign. At ss_hot the
correction of a late ring stayed between -9 and -14 ps over 24 ps of drift, so no line through the
sweep passes zero. The phases of a sweep are now unwrapped, the null is the downward pass of the
correction with the smallest step, and the phase per drift is taken between the two decisions that
bracket the turn.

Null code off by the phase per drift
------------------------------------

The first null code at N = 18 moved LCLK by the turn in drift (-11.37 ps, code 4.6 at tt). A check run
at code 5 turned at -2.13 ps, not at zero. A pulse every period does not hold the ring's phase to the
drift one to one: near the null the phase at the pulse moved 1.1 to 1.3 ps per ps of drift, and the
latch samples phase. The turn is now carried to LCLK time by that gain, measured at the turn in the
same sweep, before the SKEW table converts it to a code.

Seeds on every device
---------------------

With delvtrand on every device of the netlist, the first seed ran its ring at 106 ps instead of 155 ps
at the N = 16 band and code. The constant-gm bias moved VBP by 34 mV and VTOP by 118 mV, because its
mirrors and its gm pair see their offsets against a few tens of mV across the resistor. A real die
takes that up in the band and DAC search, so the seeds now go on the pulse generator, inject, ring and
latch, and each die gets the DAC code that brings it back to the nominal frequency before its sweep.

Lock judged by the correction ratio
-----------------------------------

Locked first meant N ring cycles in the period and a correction of at least half the phase error. At
ss_hot, N = 16, the first pulse of the slow chirp (-1.875%) had a phase error of -43.9 ps and a
correction of -21.9 ps, a ratio just under one half, while the drift of that period was -46.6 ps: the
pulse fell behind and the next one slipped. A ratio says nothing about whether the pulse keeps up, so a
pulse now counts as locked when the period held N ring cycles and its correction falls short of its
period's drift by at most a quarter of it plus 3 ps. A first version also rejected corrections beyond
the drift, and at tt with the threshold-referenced bias it called the slow side lost at -1.16%, where
the correction was -42.8 ps against -28.9 ps of drift and the ring held. About -6 ps of that is left
by the pulse at zero drift (its own disturbance of VTOP), and the rest is the step of the chirp, so
the correction at zero drift is now taken off first and only a shortfall counts. The chirps start at 0.3 of the half-period limit 1/(2N), because at
ss_hot the slow side ends near 1.1%, below the first step of 0.6 that the bench used before.

Phase wrapped past half a period
--------------------------------

At -3.23% detuning (tt, N = 16) the phase error passed half a ring period and wrapped to +75 ps with a
correction of +75 ps, which looked like a pulse of the wrong sign. Along each chirp the phase error is
now unwrapped from the pulses near the null, and each correction is taken in the ring cycle nearest
its period's drift.

Operating point at ff_cold
--------------------------

At ff_cold the first lock run stopped at its operating point (gmin and source stepping failed). The
load devices had drain, source and bulk tied to one rail, which left a singular internal node, and
INJ_EN was high in the operating point. Every load device now drives a node of its own, and INJ_EN is
low for the operating point and rises 0.5 ns before the first reference edge.

Threshold offset of the other sign
----------------------------------

The mismatch check was written for delvtrand=+50 mV lowering an NMOS current. With the kit's
BSIM-CMG model it raises it, exactly as a gate 50 mV higher does, and the same holds for a PMOS.
The draw is symmetric, so the mismatch runs are unaffected, and the check asserts the sign the model
has.

Cost of the whole top
---------------------

A ring run of the whole msc_top cost 18 CPU seconds a reference period on the shared machine. The
bench leaves out the charge pump, the output buffer and the divider, which take no part in injection
or detection, and puts their input loads on the nets they load. A run of that deck costs about 10 s
a reference period, and the sweeps use one pulse a drift with no settling pulse, so that the bench
stays under 25 minutes a corner.

Null from the turn in drift
---------------------------

The bench first found each null from the drift at which the latch turns, carried to a SKEW code
through the ring's phase per drift and the LCLK delay table. With partial realignment the ring's phase
at a given drift still carries the pulses before it, so at ff_cold (band 10, code 227, N = 16) two
sweeps over the same drifts read opposite decisions and no run of the bench reached its end at any
corner. The nulls now come from a sweep of SKEW alone at zero drift (``null_by_sweep``): the pulses then
hold the ring on its null whatever the realignment, the twin bank keeps VTOP's load the same at every
code, and each decision only says on which side of the null LCLK sits. The turn is the code with the
fewest disagreeing decisions (``measure.turn_code``). The nominal nulls are swept from code 48 to 224 in
steps of 8, the seeds 32 codes either side of the nominal null at N = 16, so the seed figures carry
the quantisation of that step. The drift-based null search was removed with its helpers.

Nulls outside the swept codes
-----------------------------

In the clean-clone CI run, and again in a development run at tt, a sweep read LATE at every code: the
null of mismatch seed 1 lay more than 32 codes from the nominal null. Every sweep, nominal and seeded,
now covers the whole bank (codes 0 to 255, in steps of 8 for the nominal nulls and of 16 for
the seeds, which keeps the bench near an hour a corner). At ff_cold the nominal sweep at N = 14
(band 14) still read LATE at every code of the whole bank, and at ss_hot the nulls fell from code 132
at N = 14 to 36 at N = 17. A null beyond the bank is now a figure, not a crash: ``null_by_sweep`` gives
half a code beyond the bank with the side (``measure.turn_or_bank_edge``), the bench prints
``null_outside_bank_nN`` and ``skew_span_margin_bound``, and the span margin is then an upper bound.

The sweep also carries a bias that is not fixed yet. "Zero drift" is taken against the ring's period
measured under the reference with the pulses off, while the pulses' VTOP dip stretches the periods
after each pulse (the review's finding 18). The ring then sits where the correction equals that
residual drift, not on the null. At tt the nominal nulls ran 172, 84, 100, 132 and 100 for N = 14 to
18 (``signoff sim signoff/msc.toml inject --corner tt``, 2026-12-22, schematic), which does not follow the band, so much of that spread is likely this bias. The closed loop is not
affected (its skew servo finds the null from skip reads), but the span margin and the loop bench's
preset are.

SKEW step read from one pulse a code
------------------------------------

The SKEW table took one pulse a code, and at ff_cold it read the step from code 0 to 1 as 0.33 ps.
A run with three pulses a code gave first readings up to 0.1 ps off the later ones and a scatter of
0.03 to 0.07 ps among them, and a step from code 0 to 1 of about 0.08 ps. The table now holds each
code for three pulses and takes the mean of the last two.

Runs that stopped on their last step
------------------------------------

A referenced free-running run of the loop bench at tt and a probe run at ss_hot stopped with
"Timestep too small; time = <the stop>, timestep = 2.5e-24". The summed time had ended 1.35e-22 s
short of a stop that is a whole number of largest steps, and ngspice would not take so small a last
step. Every deck now runs a quarter step past the stop it needs, and the check that a run reached its
stop stays. The same deck then ran to its end. A SKEW sweep deck at ff_cold failed its operating
point; it passed from P1 alone and from no start, and every deck whose operating point fails is now run
again from those two starts (``msc.sim.other_starts``).

Runs that needed the ring's pulse response
------------------------------------------

At ff_cold the development run of 2026-12-22 (``python -m msc.bench inject --corner ff_cold``,
schematic) stopped at the sweep of mismatch seed 7: "pulse 0 has fewer than 4 free edges before it".
Every injected run fitted the free ring's edges before each pulse, and that seed's ring gave too few
before the first pulse at 0.5 ns. A null sweep only reads decisions, so it no longer takes the pulse
response (``injected_run(..., respond=False)``).

The bench's null check at N = 18 then stopped at ff_cold: at the swept null code every decision of
the check (drifts of -3, 0 and +3 ps) read the same way, which is the sweep's bias again. The check
now takes the last offset on that side as the turn's bound, prints ``null_check_turned = 0``, and
leaves the decision at that offset out of the latch margin. In the clean-clone CI run of 2026-12-22 it
gave a latch margin of 24.76 ps at ff_cold.

The pulse that starts INJ_EN low for the operating point was put 0.5 ns before the first edge, which is
at 0.5 ns, so the PWL source had two points at time 0 (ngspice warned "non-increasing PWL time
points"). It now rises halfway to the first edge.

The SKEW table read the follower's recovery
-------------------------------------------

With the replica rails driven by source followers (doc/failures/loop.rst) the inject bench at tt read
``skew_step_ps = 0.537`` against its limit of 0.25 ps (development run of 2026-12-22, three pulses a
code). The per-pulse delays showed why. The table jumps 64 codes and more between its checked codes,
and after each jump LCLK kept moving by 0.2 to 0.5 ps over the next pulses while vclk recovered, so the
mean of the last two of three pulses carried settling rather than the step of adjacent codes. A run of
the SKEW table alone with eight pulses a code (``skew_table`` with the search at tt, outside sign-off)
settled within 0.01 ps by the sixth pulse and read 0.237 ps from the last two pulses and 0.236 ps from the
last three. The table now holds eight pulses a code and takes the last two. In the loop SKEW moves one
code at a time, so the recovery does not reach a skip read there.

At ss_hot the same run of the table alone read 0.348 ps with every code settled, against 0.240 ps before
the followers. The vclk follower sits near cut-off there (vclk 41 mV under VTOP), so the latch clock's
replica stages run slower and each unit of the bank adds more delay. A 2 kohm pull-up on vclk instead of
3.9 kohm brought the step to 0.294 ps at ss_hot (0.170 ps at tt) but shrank the bank's span at ss_hot from
55 to 36 ps, which the SKEW span margin cannot spare, so it was not kept and skew_step is open at ss_hot.

A third reading at ss_hot reached each checked pair of codes from the code below it, held eight pulses,
and then stepped one code at a time with three pulses a code, as the loop moves SKEW (the table alone
with the search, outside sign-off, 2026-12-23). Within a major carry (63 to 64, 127 to 128, 191 to 192)
LCLK first moved 1.3 to 2.5 ps beyond its new delay and came back by about two thirds a pulse, because
every bit of both banks switches and the bit capacitors' floating nodes recharge. The settled steps,
taken from that decay, are about 0.31 ps at 63 to 64, 0.26 ps at 127 to 128 and 0.19 ps at 191 to 192,
with 0.25 ps from 0 to 1, so the step at ss_hot is a real difference of the bank's bits (bit 6 against
bits 0 to 5) and not settling. Three pulses a code read 0.80 ps, so the table keeps eight pulses a code.
The carry's overshoot lasts about five reference periods, which the skew servo sees only while it moves
SKEW, since SKEW is held in lock. Scaling the whole bank down by 15% would bring the step under 0.25 ps
at ss_hot but take the same share off the span (55 to 47 ps at ss_hot), which the span margin row
cannot spare, so skew_step stays open at ss_hot after these three attempts.

No turn in the coarse sweep at ff_cold
--------------------------------------

In the clean-clone CI run of commit 445b8dc the inject bench at ff_cold stopped in its first lock run:
"decisions do not turn from LATE to EARLY between -1.8e-11 and 1.8e-11". With the lead capacitor at
2 fF the latch's null at ff_cold lies near SKEW code 20, so at the middle code every decision of the
coarse sweep (±18 ps of drift) read LATE. The lock run fitted the latch's turn there for a figure that
no part of the bench uses. It now takes the turn only when the coarse decisions change sign, and the
lock range, the correction table and the response null do not depend on it. The development run of
the mended bench at ff_cold (``python -m msc.bench inject --corner ff_cold``, 2026-12-22) then ran whole:
lock range 1.528% (N = 18, fast side), SKEW step 0.152 ps, and the nulls of N = 16 and 18 below the bank.

Mismatch seeds on the nominal band
----------------------------------

Until now each mismatch seed of the inject bench kept the nominal band at N = 16 and took the DAC code
that a linear DAC gain said would bring it back to the nominal frequency. In the clean-clone CI run of
445b8dc that code fell outside the DAC for four of the eight dies at tt (codes 0, 0, 16 and 490), which
then ran at up to 6.97 GHz, so their nulls were taken on rings far from 6.4 GHz and at DAC codes the
chip would never use (null codes 104 to 200 against the nominal 56). A chip finds its band and code by
its own search, so each seed now runs the inject bench's search on its own die and is swept at zero
drift on that band and code. With the search, the eight dies at tt landed in bands 5 and 6 within 0.3%
of 6.4 GHz (a development run of the search alone on 2026-12-23, with the ring's main source already split
into twenty instances, see doc/failures/buffer.rst). The search costs the same two short runs that the
retune took.

The free period is read before the start-up settles
---------------------------------------------------

``msc.inject.free_periods`` reads the ring in one window 1 ns after its run starts. Runs of seven
windows on one setting (development runs at tt, 2026-12-23, while the detector residual was built) showed
the period still growing after that: the early window was short of the settled period by 0.50 ps a
reference period on the nominal die and by 1.52 ps on mismatch seed 1, which settled with a time constant
near 4 ns. The slow node was not identified; the pulse generator's follower gate fg (0.5 pF on 16 kohm,
drawn from VTOP) is the likely one. The loop bench's held drift was taken against that early period, which
put 0.48 ps at tt and 2.17 ps at ss_hot into its static phase, so the loop bench now takes the held drift
against the settled period that the residual's nominal run reads at the free code, 22.5 ns into its run.
The inject bench's null sweeps still take zero drift against the early period, so they run at up to that
drift, which moves each null by about the same time; this is part of why skew_span_margin is open. Reading
the window later costs about 100 CPU s a call, and giving fg a shorter time constant changes the replica
rails, so neither was done yet.

The slow start-up node is not fg
--------------------------------

We meant to start the pulse generator's follower gate fg from its operating point, so that no deck has
to wait for it. Runs of one free-running deck under the reference (tt, N = 16, band 5, code 213, ten
periods with INJ_EN low, development runs of 2026-12-23 on the schematic) showed that fg was never the
slow node. The deck's own start, with the ring's ``.ic``, already puts fg at 0.0721 V against 0.0743 V
running, 2 mV off. A plain ``.op`` of the same body is worse: the ring sits at its metastable point,
where VTOP reads 0.572 V against 0.418 V running, and fg came out at 0.162 V, so the first period's drift
was -3.5 ps against -1.1 ps from the old start. The variant that works takes VTOP's mean from a short run
of the same deck and holds VTOP there in the ``.op`` (``msc.sim.running_start``). It gave fg 0.0733 V at
tt, and the free period then followed the old start's within 0.03 ps in every period (0.45, 0.56, 0.54,
0.52, 0.49, 0.47, 0.46, 0.45 and 0.46 ps of drift against the search's period).

The node means per reference period over 40 ns of the same deck show what still moves: the floating
nodes of the ring's and the replicas' band banks behind open switches (``xring.bank2_1``,
``xpulsegen.r1_k3``, ``xpulsegen.ls_k1`` and their neighbours) climb from 0.01 to 0.04 V at the start
to 0.11 to 0.13 V at 40 ns and are still rising. Their level is set by the ring's swing through the
switch's junction, which an operating point does not have, so no ``.op`` can start them. The output
buffer's load on P1 settles within two periods.

With a pulse every period at SKEW code 128 and zero drift, the lead of the P2 and P1 crossing over LCLK
came within 0.23 ps of its settled value by the fifth pulse at tt and by the sixth at ff_cold (band 10,
code 219), and within 0.05 ps by the tenth, with a time constant near 4.6 ns at ff_cold. Started from
the held ``.op``, it got there about one pulse sooner at tt and a third of a pulse sooner at ff_cold,
where fg moved by under 1 mV either way, while the short run and the ``.op`` cost 12 to 23 CPU s, about
two pulses. The decks therefore keep their own start, and the null sweeps wait 6 pulses instead of 10.

Nulls read between the bracketing decisions
-------------------------------------------

The null sweeps stepped SKEW by 8 or 16 codes and took the turn midway between the two codes around it,
so a null carried up to 8 codes of quantisation. A sweep of SKEW at tt, N = 16 in steps of 8 (43
pulses, 371 CPU s) turned between codes 72 and 80, which gave a null of 76.0. Reading the same
decisions through the latch's regeneration (``measure.latch_flip``) placed the turn at 78.2 from the pair
8 codes apart, 78.1 to 78.3 from pairs 16 apart, 77.2 to 78.7 from pairs 32 apart and 76.8 to 79.8 from
pairs 48 apart. The sweeps now step by 32 codes, hold each code after a step of bit 6 or 7 for one pulse
more, because the replica rail's follower and the carry's recharge of the bank nodes move LCLK for some
pulses after such a step, and read the turn between the bracketing decisions. The first such sweep at
tt, N = 16 (5 pulses at code 0, then 9 codes in 12 pulses, 160 CPU s) read a null of 77.7, 1.7 codes
above the old sweep's 76.0 and within half a code of the interpolation of its step of 8.

The free period depends on the deck's history
---------------------------------------------

The bench's search measures the five settings of N = 14 to 18 under the reference in one run, one
window each, and N = 16 (band 5, code 213) comes third. At tt that window read a period of 156.221 ps,
while a search of N = 16 alone, whose window is the run's first, read 155.963 ps (development runs of
2026-12-23, schematic). The 0.26 ps a ring period is 4.1 ps a reference period of drift, and the null
swept against each period came out 30 codes apart (47.6 from the bench, 77.7 from the lone search, both
in steps of 32). The floating bank nodes above set the period, and what they hold depends on which
band bits were switched before. A one-deck ring table tried for the ring and model benches read the
same way: every code-0 setting came out 0.2 to 0.8% slow and every code-511 setting 0.9 to 1.5% fast
against lone runs, which moved the DAC span at tt from 1.937 to 2.066 band steps, so it was dropped.
Until the bank nodes get a DC path, every free period, and every null swept against one, carries an
error of this size that depends on the run's order of settings.

Nulls against the settled free period, and the bank's reach
-----------------------------------------------------------

With the charge return of doc/failures/skip.rst the nominal nulls moved up the bank, and at ss_hot
the null of N = 14 lay above it (255.5, a bound) and N = 15 at 247.6, while ff_cold read 102.6 to
154.8 (development runs of the inject bench on 2026-12-24, schematic, each setting of the search then
read in a deck of its own). Clead went from 2 to 15 fF, about 40 codes of fixed latch clock delay at
every corner, since the bank's step and Clead's delay both scale with the drive of lr.

The loop at ff_cold then still did not lock. Its 19 skip reads all read LATE while SKEW walked from
139 to 123, 10 codes below the swept null, without a turn. The swept null was taken against a free
period read in the search deck's first reference period, 1 to 3.5 ns into the deck, where at ff_cold the
period still moved by about 0.04 ps a ring period in each reference period. The mismatch seeds' free
periods after 27.5 ns lay up to 5.4 ps a reference period from their searched ones. A lone setting
now runs free for four reference periods before its period is read (``injected.SETTLE_PERIODS``), in the
search, the loop's preset and the loop's held drift. At ff_cold the loop's swept null moved from 133.8
to 57.9 codes (with Clead at 15 fF), the seeds' free offsets fell to -0.72 to +2.8 ps, and the loop
locked with SKEW 2 codes from its preset. At ss_hot the nominal nulls of N = 14 to 18 then lay between
117.7 and 197.3 codes (``python -m msc.bench inject --corner ss_hot``, 2026-12-24, schematic).

Holds on the replicas' bank plates
----------------------------------

When the ring's open bank plates got their PMOS holds (doc/failures/ring.rst), the same hold of one
fin, 100 nm long, went on every bank bit of the pulse generator's six replica stages. The loop bench's
preset null at N = 16 then read LATE at every code of the sweep and came out at 255.5, beyond the bank,
against 89.3 codes before (``python -m msc.bench loop --corner tt``, schematic, 2026-12-24, stopped
after the preset). A replica unit is 0.58 fF, and one fin of hold ties it to VDD with a time constant
near 13 ps, far inside a replica edge, so an open bit loads the replica nearly as a closed one does and
every replica stage slows. The replicas keep their floating open plates for now. A hold weak enough
for them (a time constant near a nanosecond) would take a device about a hundred times weaker than one
fin of 100 nm, and none has been tried.

The replicas' open plates are now tied to their own nodes instead, as the ring's are: a one-fin PMOS
from each stage node to each band plate, gated by the bit's BAND line, bulk on VDD (36 devices on rp,
r0 to r4, ls, lr and ld). A tied open unit holds no charge, so it does not load its node the way the
hold did. Read over the 45 ns of the preset's null sweep, the floating open plates of the stages that
sit high before a reference edge (rp, r1, r3 and ls) were pumped to about -0.3 V, below VSS, so their off
switches conducted, and their mean was still rising by about 0.1 V at the end. Tied, every open plate
followed its node from the first period. The ties add 0.045 fF to a replica stage at band 15 and
0.14 fF at band 0 (stage delays of the pulse generator alone at tt, against a 0.2 fF step of the
fixed capacitor), so the 0.09 fF of a middle band came off every replica's fixed capacitor. What is
left moves the interval from LCLK to the pulse by -0.45 to +0.44 ps over the bands at tt, -0.87 to
+0.54 ps at ss_hot and -0.20 to +0.44 ps at ff_cold, because an open tie loads its node more than a
closed one.

=========  ==================  ==================  ===================================
Corner     Null, floating      Null, tied          LCLK to pulse at the null (ps)
=========  ==================  ==================  ===================================
tt         87.80               87.75               75.42, 75.47
ss_hot     130.44              131.56              72.08, 72.10
ff_cold    54.65               56.12               74.68 (at its own period), 74.20
=========  ==================  ==================  ===================================

The nulls are the loop bench's preset null at N = 16 on the nominal die (its band fit, code search and
SKEW sweep, run alone on the schematic on 2026-12-25, floating netlist and tied netlist). At ff_cold the
floating run's preset deck fell back to its other start and read a free period 0.024 ps longer, so the
floating figure there is the sweep repeated at the tied run's period (50.38 codes at its own). The
preset's CPU time rose by 2 to 11%. After a band change from 15 to 0, on the pulse generator alone with
VTOP from a fixed source, the first interval from LCLK to the pulse was 3.74 ps off its settled value
at tt with floating plates and 0.05 ps with tied ones (3.61 and 0.04 ps at ff_cold). At ss_hot it was
-0.78 ps floating and -1.89 ps tied, because there the recovery of vrep and vclk after the change (0.9 ps
at 3.5 ns, 0.1 ps at 8.5 ns in both versions) dominates, and the floating plates' error had partly
offset it. The SKEW bank's plates on lr and ld still float: their units are sized with the off switch
in series, so a tie would change every step, and the bank is to be rebuilt of equal cells
(``skew_bank_plates`` on the open list).
