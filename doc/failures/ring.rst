Oscillator core failures
========================

These are the versions of the ring, the fine DAC and the bias that did not work, with the cause and the fix.

Figures in these notes come from development testbenches of the block on the schematic, at tt unless a
corner is named. Those testbenches are not kept in the project.

DAC span too small
------------------

The first DAC had a unit cell of 8 fins against a main source of 900 fins, so its full-scale current was 13% of
the ring current. It moved band 7 from 6.40 to 6.90 GHz at the typical corner, a span of 7.8% against the 12%
we aimed for. The extra current raises VTOP, and because the ring frequency goes as the current over VTOP it
rises more slowly than the current does. The unit cell was first doubled to 16 fins and, after the main source
grew to 1800 fins, set to 24 fins. The span is now 13 to 14% of the frequency at the typical corner.

Main source in triode at the slow corner
----------------------------------------

With inverters of 240 and 400 fins, VTOP sat at 0.53 to 0.55 V at ss_hot. That left 0.11 to 0.13 V across the
main source against a saturation voltage of 0.22 V, so the main current fell by 7% from DAC code 0 to 511 and the
DAC span shrank to 6.6%. The saturation voltage of pmos_lvt at 125 C does not go below about 0.17 V even at
1 uA a fin, so only a lower VTOP could help. The inverters were doubled to 480 and 800 fins, which lowered VTOP
by about 80 mV at both corners, and the main source grew from 1100 to 1800 fins to bring its current density and
saturation voltage down.

Band 7 too fast after the inverters grew
----------------------------------------

When the inverters were doubled, the fixed capacitance was cut by the extra gate capacitance we expected. Band 7
then ran at 7.76 GHz instead of 6.3 GHz. The total node capacitance had hardly changed, but the lower VTOP makes
the ring faster at the same current. The fixed capacitor and the bank unit were set again from the measured
current, VTOP and frequency (the ring draws about 3 C VTOP f), which put band 7 back at 6.4 GHz.

DAC operating points with a held VTOP
-------------------------------------

The static DAC testbench first read the current of the source that holds VTOP. At a few codes (105, for
example) ngspice returned an operating point in which that branch current broke Kirchhoff's current law, 1.17 mA
against a supply current of 0.14 mA. The testbench now reads the DAC's own supply current, which always agreed
with the sum of the cell currents.

Constant-gm bias at the crossings
---------------------------------

The first bias was a constant-gm cell with a 5.5 kΩ resistor, whose current goes as 1/(µR²). Its resistor moves
with the capacitors, so a low resistor raises the current just where the low capacitors already speed the ring
up, and the current also rises with temperature. At ff, 0.665 V, 125 C with passives at 0.85 the main source
carried 3.26 mA against 2.10 mA at tt, and the bands ran 6.93 to 13.74 GHz, so 5.6 GHz was out of reach. At ss,
0.665 V, -40 C with passives at 1.15 it carried 1.40 mA, band 0 at DAC code 511 reached only 6.91 GHz and band
8 at code 0 ran 3.58 GHz against 5.62 GHz at tt.

With an ideal bias current held at 9 uA in every condition, band 8 at code 0 stayed within -15% and +21% of
its tt frequency. A current that neither rises with temperature nor falls with the resistor was therefore
enough, and a current that follows the capacitors would be better still. We replaced the cell by a
threshold-referenced one (the gate voltage of a near-strong-inversion nmos_slvt over a resistor). It goes as
1/R, and its gate voltage rises at ss, where the thicker oxide of the ASAP7 slow models weakens the inverters.

Resistor-free references
------------------------

Two bias cells without a resistor were tried before the threshold reference, by operating point at the three
corners and the four crossings. A constant-gm cell whose resistor was an nmos_lvt in triode with its gate at
VDD gave 28% more current at ff and 31% less at ss, the opposite of what the ring needs, because the
ASAP7 corners differ mostly in oxide thickness and any MOS-only current follows µCox. The same cell with the
triode gate on a stack of two NMOS diodes tracked the threshold but fell to 0.60 of its tt current at ss_hot
and rose to 1.70 at ff_cold. Neither was run in the ring bench.

A threshold reference with Nref at one fin (about 9 uA a fin) raised the ff, 0.665 V, 125 C current with
passives at 0.85 to 1.19 of tt and left Nload only 57 mV of drain voltage at ss, 0.665 V, -40 C with passives
at 0.85. Two fins (about 4 uA a fin) gave 1.13 and were kept.

Start-up device left on at ff_cold
----------------------------------

In the first threshold reference the start-up node SU still sat at 0.16 V at ff_cold, because Nsdn (8 fins)
did not quite overcome the weak stack there, and at ff, 0.665 V, 125 C with passives at 1.15 the start-up
device carried 3% of the core current. Nsdn was doubled to 16 fins, which holds SU under 30 mV in every
condition.

Operating point at ss, 0.665 V, -40 C
-------------------------------------

The first ring bench at ss, 0.665 V, -40 C with passives at 1.15 stopped at its first operating point with
"timestep too small" and NaN on every node. The ring, the bias and the latch each solved alone, and the
whole deck solved once the latch or the charge pump behind it was taken out. The SR hold behind the
strong-arm latch is a bistable pair that leaks almost nothing at that corner, so Newton's method found no
state for it. A start from EARLY low and LATE high mended that deck but not the next one, and the same
failure also hit decks at ss_hot, ff_cold and at ss with passives at 0.85. Starting the SR hold itself (q low,
qb high) as well mended every deck at the three corners and at ff, 0.665 V, 125 C.

At ss, 0.665 V, -40 C about one deck in five still failed, with either passive setting. Which decks failed
changed with every detail of the start (six of the 32 decks with passives at 1.15, five other decks with a
1 Tohm shunt on every node, one other deck with the ring started from P1 alone), and neither another gmin,
more iterations, KLU nor the transient operating point (optran) cured it. The ring bench now runs a failed
deck again from the next of four starts (as written, ring from P1 alone, each with and without the shunt).
Only a deck whose operating point failed is rerun, and the shunt carries under 1 pA.

At ff_cold, in the clean-clone CI run of the ring bench after the 8-bit SKEW bank went in, band 6 at DAC
511 failed its operating point from all four starts ("Transient op failed, timestep too small", singular
at the SKEW0 inverter of the pulse generator and at an internal node of the SR hold). Rerun by hand
(ngspice on the same deck), it solved without the latch's start and without the VTOP start, and also
with looser tolerances, which the bench does not use. The list of starts now goes on with the latch's
start left out, the VTOP start left out, and both left out. The ring bench at ff_cold then ran whole (``signoff sim signoff/msc.toml
ring --corner ff_cold``: 4.990 to 11.135 GHz, overlap 1.033 steps, DAC span 1.853 steps). The ring's own
list of starts was later merged into the one that every deck uses (``msc.sim.other_starts``, tested in
tests/test_sim_starts.py): P1 alone, without the latch's start, without VTOP, without both, then no
start. The shunt starts went, because every deck already carries the 1 Tohm shunt.

Floating bank nodes, a DC path tried
------------------------------------

Each band bit is a capacitor from a stage node to a bank node, with an NMOS switch from the bank node to
VSS, and the pulse generator's replicas and SKEW banks are built the same way. Behind an open switch the
bank node had no DC path. The stage's swing pumped it through the switch's own capacitance and leakage for
tens of nanoseconds, so the free period depended on which bits had been switched before
(doc/failures/inject_bench.rst). We gave every bank node a resistor to VSS sized for a time constant near
1 ns with its bit, wire and switch drain (72 kohm on the ring's unit bit, about 0.7 ns at ff_cold and 1.3 ns at
ss_hot with the passives' spread). At 6.4 GHz that is still 40 times the bit's reactance. The replica and
SKEW banks had the same time constant.

We checked it on the schematic with a development deck of the inject bench's reduced top at band 5 and DAC
code 213, with the reference running and INJ_EN low, reading the mean ring period in each reference period
(2026-12-23). One deck changed from band 10 to band 5 at 7.6 ns and another held band 5 throughout, both
driving BAND through 1 kohm. The table gives how much longer the period of the first was, 3.4 ns and
13.4 ns after the change. With the resistors the difference is within the scatter of one reading
(0.005 ps at tt, about 0.01 ps at ss_hot), and the bank nodes settle within about two reference periods.

=========  ================  =================  ===============  ================
Corner     Before, 3.4 ns    Before, 13.4 ns    After, 3.4 ns    After, 13.4 ns
=========  ================  =================  ===============  ================
tt         -0.023 ps         +0.003 ps          +0.001 ps        +0.000 ps
ss_hot     -0.052 ps         -0.015 ps          +0.012 ps        +0.003 ps
ff_cold    -0.008 ps         -0.006 ps          -0.002 ps        -0.001 ps
=========  ================  =================  ===============  ================

A deck held at one band from its start does not settle sooner, because its bank nodes already start
near their running state. The next table gives the change of the ring period per reference period around
5, 10 and 20 ns into such a deck (ideal BAND sources). At ss_hot the period still moves by about 0.005 ps
a reference period after 20 ns, 0.08 ps of drift a reference period at N = 16, with or without the
resistors. The nodes still moving there are VBP, the main source's gate (0.08 mV over 22 ns), and the
pulse generator's fg, alike in both versions. Between 3.5 and 8.5 ns the period moved more at tt and
ss_hot, and we did not find the node behind it.

=========  ============  =============  =============  ===========  ============  ============
Corner     Before, 5 ns  Before, 10 ns  Before, 20 ns  After, 5 ns  After, 10 ns  After, 20 ns
=========  ============  =============  =============  ===========  ============  ============
tt         +0.0007 ps    -0.0013 ps     -0.0006 ps     -0.0145 ps   -0.0016 ps    -0.0011 ps
ss_hot     +0.0021 ps    -0.0029 ps     -0.0046 ps     -0.0241 ps   -0.0115 ps    -0.0048 ps
ff_cold    +0.0372 ps    +0.0135 ps     +0.0018 ps     +0.0328 ps   +0.0092 ps    +0.0016 ps
=========  ============  =============  =============  ===========  ============  ============

The resistors hold the mean of an open bit's node near VSS, so the node swings about 0.2 V below VSS and the
off switch conducts a little at the bottom of each cycle. The open bit's load therefore depends on how
BAND is driven. 1 kohm of source resistance made the settled period 0.03 to 0.04 ps longer than an ideal
source at every corner, against 0.014 ps or less before. The replicas see their edges only at
400 MHz, so their resistors recharge an open bit's node within each half period and the open bits draw
charge from vrep and vclk. vclk fell by 15 mV at tt and 18 mV at ss_hot, and LCLK came 3.5 and 6.0 ps later.
The injection pulse (s1 to s2) grew by nothing at band 15, 5.5% at band 5 and 8% at band 0 (tt), while
the ring's period changed by under 0.5%. With
ten times the resistance on the replica and SKEW banks, LCLK and the pulse edges moved by under 0.8 ps.

The ring bench at tt with the resistors (``signoff sim signoff/msc.toml ring --corner tt``, 2026-12-23)
gave 3.922 to 9.286 GHz, an overlap of 0.930 steps and a DAC span of 1.930 steps, against 3.922 to
9.261 GHz, 0.937 and 1.937 in the clean-clone CI run of 48edbb8. Development runs of the ring bench's deck
at bands 0, 5 and 15 (tt) put the top's supply current 3 to 7 uA higher than before (band 15 to band 0).

The resistors were not kept. They took the band's history out of the ring's period, but the free running
at ss_hot did not settle sooner, the replicas' timing moved by several ps, and an open bit's load came to
depend on the BAND pins' drive. A DC path that holds the node where the open switch never conducts, and
no charge drawn on the replicas at each reference edge, are still open.

Floating bank plates after a band change
----------------------------------------

An open bank bit's bottom plate has no DC path. It keeps the charge it held when its switch opened, and the
stage's swing then pumps it slowly through the off switch, so after band 15 changes to band 0 the plate of
the largest bit rises from 0 to 0.09 V over 10 ns at tt, toward the 0.21 V it sits at in a deck held at band
0. The ring kept its plates floating until they were tied to their nodes (next section), and the
injected-ring decks of the benches start from the settled start. A short run of the same deck, which ends at 1 ns, gives VTOP's mean over whole ring cycles, and the
deck's operating point with VTOP held there puts VBP and the pulse generator's fg near their running
values.

A PMOS hold on every bit's plate was tried and not kept. Each was gated by the bit's own BAND line, 100 nm
long with 1, 2, 4 and 8 fins for bits 0 to 3, and pulled an open plate up near VDD, so that its charge no
longer depended on the bands before. With the holds the skip's after-effect at ff_cold grew from 0.214 ps
to 0.72 ps, against its 0.5 ps limit (see "Held bank plates and the skip's after-effect" in The skip's
after-effect). The holds also disturb the period while they charge the plates. In the window centred 1 ns
after bits open the period is 2.0% short at tt, 2.5% at ss_hot and 0.6% at ff_cold, against 0.05 to 0.15%
with floating plates (from the settled start, each divided by its steady deck, below).

We ran the free ring on msc_top at DAC code 256 (injection, pump and reference off), with BAND driven through
1 kohm from band 15 to band 0 at 2 ns and, in other decks, from band 0 to band 15, and read the mean period
in 1 ns windows centred 1 to 20 ns after the change. Four versions were run. The floating ones use the ring
as it stands, and the held ones a copy of the netlist in the run folder with the twelve holds added. Each
starts either from the deck's own initial conditions (P1 low, P2 and P3 at VDD/2, VTOP at 0.6 VDD) or from
the settled start. Every version was also run held at band 0 and at band 15 throughout, on its own netlist
and from its own start, and dividing each window's period by that of this steady deck takes out the drift
of the start alone. All figures come from ``make plate-drift CORNER=tt``, ``CORNER=ss_hot`` and
``CORNER=ff_cold`` on the schematic, 2026-12-24, nominal die (no mismatch).

The table gives the period after band 15 to 0 with floating plates against its last window, which is read
20 ns after the change, from the deck's own start, as the decks ran before, and from the settled start, as
they run now.

=========  =======  ========  ========  ========  ========  =========
Corner     Start    1 ns      2 ns      5 ns      10 ns     At 20 ns
=========  =======  ========  ========  ========  ========  =========
tt         deck     -0.190%   -0.079%   -0.025%   -0.009%   114.42 ps
tt         settled  -0.185%   -0.075%   -0.022%   -0.008%   114.42 ps
ss_hot     deck     -0.058%   +0.089%   +0.112%   +0.066%   132.95 ps
ss_hot     settled  -0.239%   -0.089%   -0.018%   -0.003%   132.88 ps
ff_cold    deck     -0.565%   -0.418%   -0.201%   -0.059%   95.32 ps
ff_cold    settled  -0.105%   -0.057%   -0.024%   -0.009%   95.33 ps
=========  =======  ========  ========  ========  ========  =========

From the deck's own start at ss_hot and ff_cold the period drifts for 10 to 13 ns whatever the band does,
because VBP and fg are still settling from the start (fg by about 8 mV over the first 10 ns after the change
time), and the steady decks drift just as much. From the settled start that drift is gone. The next table
gives the time after which the period stays within 0.05% of its last window, and in parentheses the same
time against the steady deck of the same netlist and start. "1 ns" means within 0.05% from the first window
on.

=========  ========  =======  ====================  ====================
Corner     Plates    Start    Band 15 to 0          Band 0 to 15
=========  ========  =======  ====================  ====================
tt         floating  deck     3.0 ns (1.9 ns)       1 ns (1 ns)
tt         floating  settled  2.9 ns (1.8 ns)       1 ns (1 ns)
tt         held      deck     2.9 ns (2.8 ns)       3.6 ns (3.9 ns)
tt         held      settled  2.9 ns (2.9 ns)       4.6 ns (4.5 ns)
ss_hot     floating  deck     11.8 ns (2.3 ns)      12.8 ns (1 ns)
ss_hot     floating  settled  3.0 ns (1.8 ns)       1 ns (1 ns)
ss_hot     held      deck     12.2 ns (4.0 ns)      13.4 ns (1 ns)
ss_hot     held      settled  3.9 ns (3.9 ns)       1 ns (1 ns)
ff_cold    floating  deck     10.8 ns (1.2 ns)      10.7 ns (1 ns)
ff_cold    floating  settled  2.4 ns (1.0 ns)       1 ns (1 ns)
ff_cold    held      deck     10.9 ns (2.0 ns)      9.7 ns (4.9 ns)
ff_cold    held      settled  3.5 ns (2.4 ns)       5.0 ns (5.7 ns)
=========  ========  =======  ====================  ====================

With floating plates and the settled start, the ring settles within 0.05% by 2.4 to 3.0 ns after bits
open and from the first window after bits close. The gap to the figure in parentheses comes from the steady
deck at band 0, which still runs 0.05 to 0.09% short 1 ns after the change time while VBP and fg stay
within 0.3 mV. The held steady decks from the settled start stay within 0.021%, which points to the
floating plates settling from the operating point, though we did not probe every plate. With the holds,
bits that close dump the held plates' charge to VSS. That kicks the period up by 0.08 to 0.15% at tt and
ff_cold, and with the steady drift divided out it stays outside 0.05% for 3.9 to 5.7 ns.

Open bank plates tied to their nodes
------------------------------------

Each open bank bit's plate is now tied to its own ring node by a PMOS on the bit's BAND line
(``Nsh``, 1, 2, 4 and 8 fins of 20 nm for bits 0 to 3). When the bit is closed the PMOS is off, because
its gate sits at VDD and the node never rises above VTOP. When the bit is open the plate follows its
node, as a floating plate does after it has been pumped for tens of nanoseconds, so the open unit holds
no charge from the band before. Unlike the holds to VDD, the PMOS carries only the small part of the
swing that the plate's own capacitance takes (a few percent, from the ratio of the switch's overlap
capacitance to the unit), so it adds no loss to the node and no
memory between a pulsed and a skipped period. The extra gate and diffusion load moved band 0 at ss_hot
from 7.098 to 7.058 GHz at the DAC's bottom and band 15 by less than 0.1%, and the overlap between bands
rose from 0.659 to 0.673 of a step (ring bench at ss_hot, development run of 2026-12-24, against the
clean-clone CI run of 738da72).

The period after a band change was run again with ``make plate-drift`` at each corner
(``--versions floating_settled,shorted_settled,shorted_deck``, schematic, 2026-12-24, nominal die). The
floating version is the product netlist with the twelve PMOS removed, in a copy in the run folder. The
table gives the period after band 15 to 0 against its last window, 20 ns after the change, with both
starting from the settled start.

=========  ========  ========  ========  ========  ====================
Corner     Plates    1 ns      2 ns      5 ns      Within 0.05% from
=========  ========  ========  ========  ========  ====================
tt         floating  -0.185%   -0.075%   -0.022%   2.86 ns
tt         tied      -0.004%   +0.007%   +0.005%   1 ns
ss_hot     floating  -0.239%   -0.089%   -0.018%   2.95 ns
ss_hot     tied      -0.024%   +0.024%   +0.020%   1 ns
ff_cold    floating  -0.105%   -0.057%   -0.024%   2.40 ns
ff_cold    tied      -0.035%   -0.023%   -0.013%   1 ns
=========  ========  ========  ========  ========  ====================

From band 0 to 15 both versions stay within 0.05% from the first window at every corner. The plate of the
largest bit of stage 1 reaches 0.214 V within 2 ns after it opens at tt, where the floating plate was
still at 0.093 V after 10 ns. From the deck's own start the tied ring still drifts by 0.19 to 0.5% at
ss_hot and ff_cold and takes 10 to 13 ns to settle, exactly as its steady decks do, because VBP and fg
start away from their running values. The settled start stays, and it leaves the ring within 0.05% of
its final period from the first window.

The inject bench with the tied plates (development runs of 2026-12-24, schematic) read a skip residual
of 0.030 ps at ss_hot and 0.011 ps at ff_cold, against 0.114 and 0.025 ps in the clean-clone CI run of
738da72, with the same lock range (2.389%) and the same SKEW span and step, so the ties did not bring
back the after-effect of the holds. The population's dies now read after five free reference periods
(``doc/failures/residual.rst``, "Five free periods with the plates tied"). The pulse generator's
replica stages now have the same ties (``doc/failures/inject_bench.rst``, "Holds on the replicas' bank
plates").

.. figure:: ../plots/plate_drift.png

   Ring period against its value 20 ns after the band change at DAC code 256, with floating plates (green)
   and with the plates tied to their nodes (red), both from the settled start (solid), the tied ring also
   from the deck's own start (dashed), and each version held at the final band throughout (dotted). The
   shaded band is ±0.05%. ``make plate-drift`` at tt, ss_hot and ff_cold with the three versions above,
   schematic, 2026-12-24, nominal die (no mismatch).

