Latch design failures
=====================

Figures in these notes come from development testbenches of the block on the schematic, at tt unless a
corner is named. Those testbenches are not kept in the project.

Trim step followed the ring's common mode
-----------------------------------------

The first version used a plain switch as the tail, shared by the input pair and the trim pairs,
with the trim gates on a fixed ladder around 0.25 V. The pair's gm then followed the input
level, because its source sat near VDD and its gate moved with VTOP/2. The trim span at the
typical corner came out as ±49 mV at a 0.22 V input level, ±59 mV at 0.25 V and ±75 mV at
0.28 V, so a code found at the calibration level would not cancel the offset at the ring's own
crossing level. Both tails were made current sources, mirrored from a small bias branch, by
pulling their gates to vbias instead of VSS while LCLK is high, and the trim pairs got a tail
of their own. The span now moves by about ±2.5% over 0.22 to 0.28 V.

Most significant trim bit too weak
----------------------------------

With the bit 4 pair on the same taps as bit 3 and twice the fins, the step from code 15 to
code 16 was 1.2 mV against about 4 mV elsewhere, because the large trim currents compress.
Bit 4 got taps of its own (hi5 and lo5), placed a few percent wider than twice the bit 3
spacing, and the lower taps were widened slightly for the same reason.

Reset kickback on the ring nodes
--------------------------------

When LCLK falls, the integration nodes are pulled from about 0.6 V to VSS and the tail turns
off, and the pair's gate caps took about 0.18 fC from each ring node (24 mV through 1 kohm).
That edge lands in the middle of the reference period, so the charge shifts the ring's phase
every cycle. A 0.25 fF cap from clkb to each gate, which swings the other way at both edges,
returns nearly all of it (net charge under 5 aC at either edge at the typical corner). The
input load grew from 0.50 to 0.75 fF with LCLK low.

Trim steps scattered by the simulator tolerance
-----------------------------------------------

The first 32-code sweeps showed single steps of 2.5 and 3.25 mV next to each other. A rerun of
those codes with reltol=1e-4 and a 0.25 ps maximum step gave 2.91 to 2.99 mV, so the scatter
was numerical. Offset sweeps are run with those settings. A tighter abstol stopped the
transient at 5 fs without an error code, and the end-time check in the testbench caught it.

Latch margin before the pulse
-----------------------------

The margin is the time from the latch's regeneration to the start of the pulse. The latch has
regenerated when one of its outputs (outp, outm) is above 90% of VDD and the other below 10%,
and the pulse starts when INJ_P rises through 10% of VDD, because the forcing NMOS gates start
to pull P2 and P3 from then on. The margin is taken at the SKEW codes on both sides of the
detector null, where the latch input is smallest and regeneration slowest, and must be at least
5 ps.

The landed circuits failed this by a wide margin. In the development testbench at tt, N = 16
(band 7, DAC code 304, the ring within 0.3 ps a period of the null, msc_pulsegen of the earlier
generator), LCLK rose 17 ps before the pulse, and the latch comparing P1 and P3 reached the rails
33 to 37 ps after LCLK, so it was still regenerating 16 to 20 ps into the pulse. The P1 and P3
crossing sat only 4 ps before the pulse started.

P2 against P3 was not enough either. In the same run the rising P2 crossed the falling P3 26 ps
before the pulse, one stage delay earlier than P1 and P3. The latch samples about 13 ps after
its clock edge and reaches the rails about 20 ps after that, so this pair would leave about 6 ps
at tt with N = 16, and less with N = 18 or at the slow corner. The latch now compares P2 (INP)
against P1 (INM). The rising P2 crosses the falling P1 another stage delay earlier, 52 ps before
the pulse at tt with N = 16, and near 0.1 V, where the PMOS pair has more overdrive than at the
P2 and P3 crossing (0.37 V).

Cross-coupled pair doubled
--------------------------

To gain margin the cross-coupled pair was doubled from 4 to 8 fins. It regenerated no faster,
because the larger pair loads its own outputs. Away from the null the outputs reached the rails
30 to 33 ps after LCLK at ff_cold with N = 18 (27.9 to 31.3 ps with 4 fins) and 41 to 45 ps at
ss_hot (39 to 41 ps with 4 fins), so the pair is back at 4 fins.

Margin with the present pulse
-----------------------------

This is open. With msc_pulsegen as committed, the P2 and P1 pair still misses the margin at tt
and ff_cold, because the pulse became wider when its start path was strengthened for ss_hot (see
"Stronger start widens the pulse at every corner" in the reference path notes). The figures come
from the development testbench (ring at a fixed band and DAC code near N times the reference,
injection on, charge pump off, SKEW stepped at the falling CLK_REF edges, 1 ps steps), one run
each. The margin is given at the codes on both sides of the flip of the decision.

=======  ==  ====  ========  ===========  ========================  ================
Corner   N   Band  DAC code  Pulse width  Null between codes        Margin
=======  ==  ====  ========  ===========  ========================  ================
ss_hot   18  4     217       36.4 ps      74 and 76                 5.6 and 4.6 ps
tt       18  4     168       43.9 ps      116 and 120 (8-fin pair)  -8.1 and -2.1 ps
ff_cold  18  6     287       50.6 ps      184 and 188               -10.2 and -13.2 ps
tt       16  7     304       47.3 ps      above 144, near 150       6.2 ps at 144
=======  ==  ====  ========  ===========  ========================  ================

The tt, N = 18 run still had the cross-coupled pair at 8 fins. The margin falls by about the
pulse width that was added, so the pulse must come back to about 1.3 stage delays at every corner
before this row can be met.
