Reference path failures
=======================

These are the versions of msc_refbuf, msc_pulsegen and msc_inject that did not work, with the cause
and what we changed. Figures are from the development testbench at tt unless a corner is named.

Replica on the raw VTOP
-----------------------

The first replica stages ran straight from VTOP. The forcing devices pull VTOP down by about 100 mV
during the pulse, so the second replica edge slowed while it was still inside the pulse, and the
pulse grew to 2.5 td. We now feed the replica through 1 kohm and 300 fF, which passes the mean
VTOP and not its ripple within a ring cycle.

Forcing devices sized for a small ring
--------------------------------------

The forcing devices were first sized against a ring of 10-fin stages. Against the final ring
(480 and 800 fins at 40 nm) they left P1 near 0.3 V at the end of the pulse. They are now 320
and 240 fins (NMOS on P3 and P2) and 720 fins (PMOS on P1), and the drivers were rebuilt for
about 35 fF on each pulse line.

Latch clock stuck high
----------------------

In the copy of the pulse gate on the latch clock path, the unused PMOS gates were tied to VSS,
which held the node high, so LCLK never switched. They are tied to VDD now, as in the pulse gate
while a pulse is on.

Pulse lost at the fastest band
------------------------------

A three-input NAND followed by three inverters formed the pulse and then buffered it. At band 0
(td of 17 ps) the pulse shrank at every stage and INJ_P never reached 0.35 V. Start and end now
travel as single edges in their own inverter chains and meet only in the output gates (a NOR for
INJ_P, a NAND for INJ_N), and INJ_EN gates only the start.

Replica out of step with the bank
---------------------------------

With fins divided by 20 and capacitors by 25, the replica was 16% slower than the ring at band 0
and 6% slower at band 15, because the device capacitance no longer had the ring's share of the
node. Dividing both by 20 gave a constant ratio (1.26) over band. The final replica divides the
capacitors by 23.5 and takes 1.93 fF off each fixed capacitor, which keeps the ratio within 3%
from band 0 to 15.

First replica stage driven at VDD level
---------------------------------------

r0 was driven by a VDD inverter, so its rising edge was sharper than r2's and its restore
inverter fired earlier. The difference grew with td and left the lead 0.2 td short at band 0.
A shaping stage (rp) now drives r0, so LCLK and the pulse end both come from edges of the
same slope.

Fixed delay on the wrong side
-----------------------------

The null sits at about 2.4 td minus 12 ps after the P1 and P3 crossing, so the lead needs a
negative fixed part. We first added two inverters to the pulse path, which moved the crossing
from +1 ps to -5 ps at band 8 and to -13 ps at band 15. The two inverters now sit in the latch
clock path instead.

Lead does not follow the corners
--------------------------------

This is open. The crossing of P1 and P3 at the null is +0.8 ps from the LCLK edge at tt (band 8),
-6.0 ps at ss_hot and +10.4 ps at ff_cold. Part of the lead is made of VDD gates and part of
replica stages, and the two parts scale differently with supply and temperature. The restore
threshold (an slvt inverter on VDD) also moves against VTOP/2. At ss_hot the pulse is also
narrower (0.92 td), and P2 is only pulled to 0.1 to 0.2 V at some phases. The SKEW bits cover
1.6 ps, so they cannot take this up.

Lead set for the crossing, not for the latch
--------------------------------------------

With the lead capacitor at 0.3 fF the closed loop at tt walked the DAC code
down for its whole high-gain window and held about 6 ps of static phase. The
lead had been set so that the P1 and P3 crossing falls on LCLK's 50% point at
the null, but the latch decides about 13 ps after that point, so the loop
settled a latch delay away from the null. Loop runs at 5, 6 and 7 fF put the
correction per pulse at -0.8, +0.7 and +3.0 ps, and 7 fF puts the loop on the
ring's free-running code. The lead is now 7 fF, set through the generator.

Lead with a VTOP decoupling capacitor
-------------------------------------

A 1 pF capacitor from VTOP to VSS would cut the ring's supply ripple, but with
it the loop at tt ran away at both 5.5 and 7 fF of lead (about 11 ps of
correction per pulse, decisions stuck LATE at the end of the run). The null
moved by more than the high-gain window can follow, and we did not look
further. It was not adopted.

The notes below come from the development testbench of the reference path on the schematic:
msc_top with the charge pump off (CP_EN low), the ring at a fixed band and DAC code, injection on,
and SKEW changed at the falling CLK_REF edges (where the logic changes it), so that one run gives
one reading per reference edge. The testbench is not kept in the project.

SKEW bank on the shared replica supply
--------------------------------------

The first 8-bit bank sat on a quarter-scale replica stage (lr) of the latch clock path, fed from
the same RC as the pulse replica. At tt, N = 16 (band 7, DAC code 304), the start of the pulse
(INJ_P at 10% of VDD) moved from 128.7 ps after CLK_REF at code 0 to 132.6 ps at code 255, and
its width from 34.9 to 39.6 ps. The bank's mean current grows with the code, and its drop across
the shared filter resistor slowed the pulse replica too. The latch clock stages got a filter of
their own. The same run gave a span of only 27.8 ps (0.11 ps a code), so the units were made 1.5
times larger.

SKEW charge drawn from VTOP
---------------------------

With separate filters the pulse stayed put (126.96 to 127.03 ps over all codes), but the P2 and
P1 crossing before the pulse moved between 75.9 and 90.4 ps after CLK_REF as the code changed,
and the mean VTOP over the period between 0.4290 and 0.4306 V (same condition). Every cycle lr
takes a charge that follows the code from VTOP, which the ring then lacks. Over the code range
this was about 14 ps of ring drift a period, a third of the SKEW step for each code, so every
SKEW step would also have moved the ring. A twin stage (ld) now carries the complement of the
code, so the two together draw the same charge at every code.

No operating point at ff_cold
-----------------------------

With the new pulse generator, ngspice found no operating point at ff_cold in the ring bench's
preset search ("Transient op failed, timestep too small" at band 7 code 256, band 8 code 511 and
band 12 code 291), while the landed circuits solved the same decks. Changing the latch clock filter
from 150 ohm to 300 ohm or 1 kohm made some decks solve and others fail, and gate-only dummy
devices (all terminals on one rail) were flagged as singular. The dummy is now a whole inverter,
every deck carries rshunt of 1 Tohm, and the .ic of the ring nodes includes VTOP at 0.6 VDD.
With those three changes all three decks solved.

Pulse too weak at ss_hot
------------------------

With the start path of the earlier generator (a 4-fin PMOS in the restore of r3, a NAND stack of
24 fins and a PMOS stack of 128 fins into INJ_P), the pulse at ss_hot with N = 18 (band 4, DAC
code 217) was a runt. INJ_P peaked at 0.50 V against a VDD of 0.665 V and was 17.4 ps wide at its
half level, about 0.75 of a stage delay, and P2 was still at 0.18 V when the pulse ended. The
rising edge of INJ_P, through two stacked PMOS at the weakest corner, was too slow for a pulse of
one stage delay. The ring pulled in by only about 8 ps a period from a phase error of some 50 ps,
a correction ratio near 0.15, and with the DAC set for -1.5% (code 143) it slipped a ring cycle in
three of seven periods, while +1.5% (code 291) held. At tt and ff_cold the same circuit gave 31.6
and 39.9 ps with full swing. The restore PMOS, the NAND stack and the INJ_P pull-up were made 2,
1.5 and 1.5 times stronger, which moved the start earlier at every corner (next note).

Stronger start widens the pulse at every corner
-----------------------------------------------

This is open. The stronger start path fixed ss_hot (N = 18, band 4, DAC code 217: 36.4 ps at
the half level, INJ_P at full swing, P2 at 0.017 V when the pulse ends, and with the DAC set for
-1.5% the ring held 18 cycles a period from the third period on). At ff_cold with N = 18 (band
6, DAC code 287) the same change widened the pulse from 39.9 to 50.6 ps, 2.2 stage delays, and
at tt with N = 18 (band 4, DAC code 168) from 31.6 to 43.9 ps. The ring aligns to the end of the
pulse, so a wider pulse starts earlier against the ring, and the latch margin went negative at
tt and ff_cold (see the latch notes). The width spread comes from the VDD
gates behind the replica. The start runs through a restore of a falling edge, a NAND and a PMOS
stack, the end through a restore of a rising edge, an inverter and one NMOS, and both restores
switch later on a rising edge and earlier on a falling one as the slvt threshold rises in the
cold. A pulse whose start and end both come from rising replica edges through the same gates
would cancel most of this. It is not built yet.

A quick trial at ss_hot only, with the end stage r4 at 0.75 of the replica capacitors and the
fixed lead capacitor at 14 fF, narrowed the pulse there from 36.4 to 32.6 ps and moved the null
from between codes 72 and 80 to between 64 and 72. It was not run at the other corners.

Lead left behind by the threshold-referenced bias
-------------------------------------------------

The lead was trimmed with the constant-gm bias, where N = 16 at tt sat in band 7. With the
threshold-referenced bias the ring runs faster at fixed codes, and the preset for N = 16 moved to
band 5, DAC code 246 at tt (band 2, code 190 at ss_hot and band 10, code 227 at ff_cold). On
commit d60bf31 (schematic, null_run of msc/inject.py) the latch at tt turned only at a drift of
about -24 ps a period, which puts the null near code -160, and at ff_cold the null came out at
code 27. A look at the latch showed why. Its outputs flip only when P2 - P1 at the LCLK edge is
below about -0.16 V, while at zero drift P2 - P1 at LCLK was about +0.2 V, so LCLK came some
25 ps late at tt.

Taking Clead off lr would have bought only about 13 ps, and a faster LCLK path through VDD
gates would not follow the ring over the corners. We added the delay to the pulse side instead,
in the replica stage r1, which now carries 3 times the replica capacitors (1.75 before). Both
sides of the lead are then replica stages on the mean VTOP. With 2, 5, 10 and 19 fins on the
switches of r1's larger bank, the free_periods deck at ff_cold (band 10, code 227) found no
operating point, so the switches keep the fins of the 1.75 version (1, 3, 6 and 11).

The first trial had Clead at 11 fF. All figures below are from the schematic, taken with
null_run and skew_table of msc/inject.py on the preset band and code of each corner. The null
code is the bench's own measure.null_code, with a table entry left out where its delay does not
grow beyond the previous one.

| Corner | N | Band, code | Turn (ps) | Phase gain | LCLK at the null (ps) | Null code |
|---|---|---|---|---|---|---|
| tt | 16 | 5, 246 | 3.75 | 1.23 | -63.65 | 155.6 |
| ss_hot | 16 | 2, 190 | 3.75 | 1.48 | -63.74 | 159.7 |
| ff_cold | 16 | 10, 227 | 9.00 | 0.47 | -63.45 | 154.1 |
| tt | 18 | 3, 259 | -0.78 | 1.85 | -58.71 | 119.5 |

LCLK at the null is LCLK's rising edge against the middle of INJ_P's rise at the null. At N = 16
it is within 0.3 ps at all three corners, so the lead now follows the ring over the corners and
only its fixed part was off. In the final circuit the same figure came out at -63.54 ps at tt but
-65.69 ps at ss_hot, which shows the scatter of a turn taken from three decisions. Clead at
19.7 fF moved the table by 5.8 ps at tt, and that is the value kept (commit ef6f2bf). The sweeps in the next table ran without the settling pulse, except
where the row says so.

| Corner | N | Band, code | Turn (ps) | Phase gain | Null code |
|---|---|---|---|---|---|
| tt | 16 | 5, 246 | -1.24 | 0.87 | 121.7 |
| ss_hot | 16 | 2, 190 | -2.48 | 1.08 | 114.2 |
| ff_cold | 16 | 10, 227 | near 10, no clean turn | | 123 to about 157 |
| tt | 18 | 3, 259 | -4.72 | 1.75 | 80.6 |
| ss_hot | 18 | 0, 117 | 1.93 at code 85 | 1.83 | 104.0 |
| ff_cold | 18 | 7, 191 | 3.13, settling pulse | 0.71 | 141.6 |
| tt | 14 | 8, 314 | 8.56, settling pulse | 1.24 | 192.8 |

At tt the bank spans 40.7 ps (code 0 at -84.19 ps, code 255 at -43.53 ps). At ss_hot with N = 18
the first sweep at code 128 read LATE at -12.5 ps and EARLY at -7.5 and -2.5 ps, and its midway
turn of -7.5 ps gave code 61, where the check run read LATE at all three drifts. A second sweep at
code 85 gave the figure in the table. The check run of verify at N = 18 gave:

| Corner | Code | Turn at the code (ps) | Latch margin (ps) | Skipped INJ_P (V) | Pulses beside it (V) |
|---|---|---|---|---|---|
| tt | 81 | 2.14 | 18.4 | 0.014 | 0.72 |
| ss_hot | 104 | -0.17 | 8.3 | 0.014 | 0.67 |
| ff_cold | 142 | -0.25 | 14.9 | 0.016 | 0.76 |

At ff_cold with N = 16 no sweep found a clean turn. With Clead at 11 fF and no settling pulse,
the sweep from -5 to +5 ps read LATE throughout and the one from -15 to -5 ps EARLY throughout,
and the bench alternated between them until its shifts ran out. At the shared drift of -5 ps,
P2 - P1 at LCLK was -0.35 V in one sweep and -0.08 V in the other. The ring at ff_cold realigns
only in part (phase gain 0.47), so a decision still depends on the pulses before it. In the final
circuit, with the settling pulse (commit 7707063), the sweeps aimed at 0 and -5 ps alternated in
the same way. The sweep from 0 to +10 ps read LATE throughout and the one from +10 to +20 ps EARLY
throughout, and at +10 ps P2 - P1 at LCLK was -0.21 V in one and -0.05 V in the other. So the
turn lies near +10 ps, which would put the null near code 157. The lower figure of 123 is the
code at which the final skew_table at ff_cold gives the LCLK delay that the first trial found at
the null (-63.45 ps).

The nulls at the nominal die lie between codes 80.6 (tt, N = 18) and 192.8 (tt, N = 14), so the
largest distance from code 128 is 64.8 codes and the span margin is 97% (127.5 / 64.8 - 1). The
check run at tt put the turn at +2.1 ps at code 81, so the null there is likely higher and the
margin larger. Mismatch seeds were not run, so the 3 sigma of the null over mismatch is not in
this figure, and neither are N = 14 at ss_hot and ff_cold.
