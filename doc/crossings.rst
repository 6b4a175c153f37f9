Ring range at the corners and crossings
=======================================

The ring's free-running frequency goes roughly as the main-source current over the node capacitance and
VTOP, so the bias decides how far the sixteen bands move with process, supply, temperature and the passives.
Its current must keep the bands over 5.6 to 7.2 GHz, with the overlap and DAC span of the specification, at
the three sign-off corners and at every crossing that the specification's ranges allow.

Bias
----

The passives of a corner move together, so a low resistor always comes with low capacitors. Any current
set by a resistor therefore rises just where the smaller node capacitance already speeds the ring up. The
first bias, a constant-gm cell, made this worse with its 1/(µR²) and its rise with temperature. With an
ideal current held at one value everywhere, the ring stayed within -15% and +21% of its typical frequency,
so the best a current without a clock can do is to stay flat and to rise a little where the ring is slow.

msc_bias is now a threshold-referenced cell. Nref (nmos_slvt, two fins) runs near strong inversion, the
follower Nfol holds its gate voltage across Rs, and the current of Rs is mirrored through VBN into the VBP
diode, which the main source and the DAC copy as before. The core current goes as the gate voltage of Nref
over R, so it depends on the resistor only as 1/R. That gate voltage rises at ss, where the thicker oxide of
the slow models weakens the ring's inverters, and it falls slightly with temperature. Both follow what the
ring needs. The ports, VBN near 0.28 V and VMID near VBP are unchanged, and the main source line of
msc_ring is unchanged.

The operating point of msc_bias with the main source held at VTOP = 0.43 V gives these currents
(development testbench on the schematic, not kept in the project).

========================  ==================  ==================
Condition                 Main source (mA)    Share of tt
========================  ==================  ==================
tt                        1.878               1.00
ss_hot                    1.674               0.89
ff_cold                   2.211               1.18
ss_cold_passives_low      2.283               1.22
ss_cold_passives_high     1.620               0.86
ff_hot_passives_low       2.112               1.12
ff_hot_passives_high      1.460               0.78
========================  ==================  ==================

The constant-gm cell gave 2.098 mA at tt, 1.401 mA at ss_cold_passives_high and 3.261 mA at
ff_hot_passives_low in the same testbench.

After EN rises, the cell reaches its current through the same weak start-up stack as before. With the main
source at VTOP = 0.43 V it is within 1% of its final current 50 ns after EN at ff_cold and
ff_hot_passives_low, and 80 ns after EN at tt (9% short at 50 ns). At ss_cold_passives_high it is still 1.2%
short at 80 ns, which is the whole 32-cycle RESET window of the sequencer (development testbench on the
schematic, with a 1 Tohm shunt on every node so that the disabled state solves at -40 C).

Conditions
----------

The crossings are kept in bench/crossings.toml in the form of the sign-off corners, and msc.corner looks a
crossing up by name like a corner. Wire loads stay at wire_scale = 1.

========================  =======  =======  ============  =====================
Condition                 Process  VDD (V)  Temperature   res_scale, cap_scale
========================  =======  =======  ============  =====================
tt                        tt       0.700    25 C          1.00
ss_hot                    ss       0.665    125 C         1.15
ff_cold                   ff       0.735    -40 C         0.85
ss_cold_passives_low      ss       0.665    -40 C         0.85
ss_cold_passives_high     ss       0.665    -40 C         1.15
ff_hot_passives_low       ff       0.665    125 C         0.85
ff_hot_passives_high      ff       0.665    125 C         1.15
========================  =======  =======  ============  =====================

Results
-------

Every figure below comes from the ring bench on the schematic (transistor netlists with ideal passives and
wire loads), 16 bands at DAC codes 0 and 511, run by::

    make crossings CROSSINGS="tt ss_hot ff_cold ss_cold_passives_low ss_cold_passives_high ff_hot_passives_low ff_hot_passives_high"

which calls ``build/venv/bin/python -m msc.bench ring --corner NAME`` for each condition, two at a time,
and keeps each output in build/run/ring_NAME.txt. ``make crossings`` alone runs the four crossings. The limits
are the specification's: f_low at most 5.6 GHz, f_high at least 7.2 GHz, overlap at least 0.2 and span at least
1.2 band steps.

========================  ===========  ============  ================  ==============  ======
Condition                 f_low (GHz)  f_high (GHz)  Overlap (steps)   Span (steps)    Result
========================  ===========  ============  ================  ==============  ======
tt                        3.907        9.259         0.973             1.973           met
ss_hot                    3.258        7.915         0.684             1.684           met
ff_cold                   5.023        11.151        1.314             2.314           met
ss_cold_passives_low      4.746        10.866        1.022             1.984           met
ss_cold_passives_high     2.914        7.648         0.869             1.869           met
ff_hot_passives_low       5.252        10.939        1.149             2.149           met
ff_hot_passives_high      3.324        7.876         0.820             1.820           met
========================  ===========  ============  ================  ==============  ======

The table above predates the pulse generator with its 8-bit SKEW bank and twin bank, which load VTOP
and CLK_REF differently. The same bench after that change, on 2026-12-22 (``make crossings`` for the four
crossings; ``python -m msc.bench ring --corner C`` at tt and ss_hot; ``signoff sim signoff/msc.toml ring
--corner ff_cold``), gives:

========================  ===========  ============  ================  ==============  ======
Condition                 f_low (GHz)  f_high (GHz)  Overlap (steps)   Span (steps)    Result
========================  ===========  ============  ================  ==============  ======
tt                        3.847        9.183         0.927             1.927           met
ss_hot                    3.179        7.796         0.636             1.636           met
ff_cold                   4.990        11.135        1.033             1.853           met
ss_cold_passives_low      4.667        10.777        0.977             1.977           met
ss_cold_passives_high     2.853        7.481         0.755             1.755           met
ff_hot_passives_low       5.192        10.861        1.096             2.096           met
ff_hot_passives_high      3.299        7.849         0.727             1.727           met
========================  ===========  ============  ================  ==============  ======

Every row is met in every condition again. In these runs five decks at ss_cold_passives_low, three at
ss_cold_passives_high and three at ff_cold were rerun from other starts after their operating point failed
(doc/failures/ring.rst); the margins discussed below are those of the first table.

Every row is met in every condition. The tightest margins are f_low at ff_hot_passives_low (6% under 5.6 GHz)
and at ff_cold (10%), and f_high at ss_cold_passives_high (6% over 7.2 GHz), ff_hot_passives_high (9%) and
ss_hot (10%). With the constant-gm bias the same bench code put band 15 at code 0 at 6.93 GHz at
ff_hot_passives_low and band 0 at code 511 at 6.91 GHz at ss_cold_passives_high, so both of those crossings
failed.

At tt, 6.4 GHz (N = 16) falls in band 5, which runs from 6.044 GHz at code 0 to 6.897 GHz at code 511, near
code 213. The ring is slower at a given code than with the first bias (band 8 at code 0 runs 5.194 GHz
against 5.62 GHz), so the closed loop's preset codes move. The whole IP drew 1.52 mW at band 5, code 0 and
1.80 mW at code 511 in the tt ring bench (injection and pump off), so the ring alone stays under its 2 mW
budget.

At ss, 0.665 V, -40 C the operating point of the full deck is fragile. The ring bench starts the latch's SR
hold in a set state and reruns a deck whose operating point fails from another start (doc/failures/ring.rst
has the details). In the run above six decks at ss_cold_passives_high and five at ss_cold_passives_low were
rerun once, from the ring started at P1 alone. The other five conditions were run just before the rerun was
added, and every one of their decks solved from the first start, which the bench still tries first.

With wire_scale = 2 at tt the ring bench gives f_low 3.904 GHz, f_high 9.217 GHz, overlap 1.007 and span 2.007
band steps, all met (``signoff sim signoff/msc.toml ring --corner tt --at wire_scale=2``, schematic).

What was not run
----------------

The loop, inject and buffer benches were not run with the new bias, and neither was ``signoff run``. The
pump current follows VBN, which moves from 0.288 V to 0.281 V at tt and spans 0.221 to 0.323 V over the
conditions above. The crossings were run for the ring bench only.
