Cost of the transistor runs
===========================

Every analog block is a transistor netlist (about 340 BSIM-CMG devices in the whole top), the
accumulator and skew servo run in Icarus through d_cosim, and ngspice runs on one thread with trap
integration and a largest step of 2 ps (78 steps a ring cycle).

Loop bench
----------

==============================================  ====================
Run (loop bench, one thread)                    CPU time
==============================================  ====================
Measured run at tt, 102 reference cycles        729 s (7.15 s a cycle)
Measured run at ff_cold, 102 reference cycles   781 s (7.66 s a cycle)
Open-loop probe, 10 cycles                      76 s
Ring runs of the preset search (2.6 ns)         about 9 s each
Whole bench, wall time                          about 20 minutes a corner
==============================================  ====================

The figures are the ``cpu_seconds`` lines of the loop bench in development runs on 2026-12-22 (tt by
``signoff sim signoff/msc.toml loop --corner tt``, ff_cold by ``python -m msc.bench loop --corner
ff_cold``, with up to seven ngspice runs sharing the 8 cores) and the probe's own time. A run of 142
cycles, tried the same day, cost 1015 to 1145 s. The whole bench stays under the 30 minutes a corner
that the specification allows for one run, so the closed loop itself is the run at every corner, and
the two-run method (a behavioural settling run plus ten cycles on transistors) is not used.

In the clean-clone CI run of commit c50040b (``bash .ci/run``, 3513 s in all, every bench and corner
sharing the 8 cores) the measured loop run took 877 s at tt, 808 s at ss_hot and 920 s at ff_cold, and the
whole inject bench 3269, 2986 and 3406 s of CPU (``cpu_seconds`` of each bench), so the inject bench at
about 57 minutes a corner sets the length of CI.

The step size was compared on one ring run at band 7, code 256: a step of 1 ps took 1.4 times as long
and moved the free-running frequency by 1.4 MHz (0.02%), which is below one DAC LSB, so the benches
use 2 ps.

A longer largest step was tried on 2026-12-23 on the loop bench's preset null sweep at tt (N = 16, band 5,
code 213, 43 ns). Every accepted step was the largest step at 2 ps (21930 steps, none rejected, 110 of the
121 CPU s in loading the BSIM-CMG devices), so the step sets the cost. At 3 ps the run took 83 CPU s
instead of 121, but LCLK moved by 0.37 to 0.57 ps against the pulse, depending on the code, and the
swept null moved from 77.6 to 84.1 codes (about 1.5 ps), more than the SKEW step and the residual's
budget allow. At 4 ps and 10 ps ngspice stopped on too small a step in the reference buffer. The
benches keep 2 ps. KLU in place of the default sparse solver gave the same time (118 s), since the
matrix is small and the devices' evaluation dominates.

Inject bench
------------

The inject bench at ss_hot took 3605 s of CPU (``cpu_seconds``, development run of 2026-12-22 with the
seeds swept in steps of 8): about 4.5 minutes for the search and the two lock-range chirps, 2 minutes
for the SKEW table, 4 to 5 minutes for each of the five nominal null sweeps and about 5 minutes for
each of the eight seeds. The seeds are now swept in steps of 16, which takes about a third off each
seed sweep; the bench has a time-out of 90 minutes a corner in ``signoff/msc.toml``.

Model, buffer and the two-worker inject bench
---------------------------------------------

In the clean-clone CI run of commit 445b8dc (2026-12-22) every bench and corner shared the 8 cores.
The figures are the ``cpu_seconds`` lines of each bench, which count every ngspice and Icarus run the
bench started.

==========================================  ==========  ==========  ==========
Bench (CPU seconds)                         tt          ss_hot      ff_cold
==========================================  ==========  ==========  ==========
inject, two workers, with the PPV model     3623        3375        failed
loop, the 102-cycle run alone               882         837         882
model, with the jitter estimate at tt       1230        424         492
buffer, 20 seeds at two settings            669         576         failed
==========================================  ==========  ==========  ==========

The inject bench now runs its lock runs, its null sweeps and its seeds on two run folders at a time,
and it also measures the ring's PPV and pulse current for the Gen-Adler lock range (about 10 CPU
minutes a corner), so its CPU time grew while its wall time fell to about half. At tt the model bench
spends 364 s on its block runs, 341 s on the PPV and 450 s on the .noise runs of the jitter estimate.
That CI run took 46.5 minutes of wall time and 304 minutes of CPU (``bash .ci/run`` under ``time``),
with the faults taking 340 s of it, so it is longer than the 30 minutes that the specification aims at,
mostly because the inject bench at about an hour of CPU a corner and the loop bench share the cores with the
buffer and model benches. Shorter inject runs (one PPV for N = 16 and 18, fewer kicks) are the next
saving.

Clean-clone CI run of e0b89ba
-----------------------------

The figures are the ``cpu_seconds`` lines of each bench in the clean-clone CI run of commit e0b89ba
(2026-12-23), with every bench and corner sharing the 8 cores.

==========================================  ==========  ==========  ==========
Bench (CPU seconds)                         tt          ss_hot      ff_cold
==========================================  ==========  ==========  ==========
inject, two workers, one PPV a corner       4174        3880        4348
loop, the 102-cycle run alone               1090        1001        1141
loop, detector residual over 8 seeds        1703        1596        1932
model, with the jitter estimate at tt       timed out   637         754
buffer, 20 seeds at two settings            752         689         728
==========================================  ==========  ==========  ==========

Three changes pulled against each other. One PPV a corner with 16 kicks a node took the inject bench's
PPV from 1295 to about 330 CPU s a corner. The bias mirrors and the ring's main source, split into
instances against mismatch, added 62 transistors, which made a free-running deck about 25% slower and
every bench with it. The detector residual over eight seeds added about 27 CPU minutes a corner to the
loop bench, and the fault of half-size DAC units reruns the model bench at every corner. The whole run
took 101 minutes of wall time, against the 30 minutes that the specification aims at (listed as
ci_time in ``signoff/pending``). The largest costs are the inject bench's five nominal null sweeps and
eight seeds (about 45 CPU minutes a corner) and the residual's 22.5 ns of free running per seed, which
waits out the slow start-up node that ``doc/failures/inject_bench.rst`` describes; a faster settling of
that node would shorten both.

Cuts for a 45-minute CI
-----------------------

The clean-clone CI run before these changes took 86 minutes of wall time and about 8.4 CPU-hours.
The changes below were measured in development runs on 2026-12-23 on the schematic, with the machine
shared by other runs, so every figure reads somewhat high.

The null sweeps step SKEW by 32 codes after 6 settling pulses and read the turn between the bracketing
decisions (``injected.null_by_sweep``, doc/failures/inject_bench.rst). A nominal sweep fell from 27 to
18 pulses and the loop bench's preset sweep from 43 to 18 (371 CPU s before, 160 s after, tt, N = 16).
The Gen-Adler PPV takes 8 kicks a node instead of 16. Every part of the inject bench runs in one pool of
three run folders, longest first, and prints its own CPU, counted per thread from each ngspice run
(``sim.cpu_spent``). The ring bench runs two decks at a time. A fault reruns its row's bench at every
corner after every other check, and the fault of half-size DAC units is aimed at the model's step hold,
since one circuit fault must move a row of the model, so it reruns the model bench with its jitter
estimate at tt. Starting fg from an operating point was measured and not taken, since fg is not the
slow node (doc/failures/inject_bench.rst). The Gen-Adler check has left the inject bench and CI and runs
as ``make genadler`` (doc/genadler.rst).

=====================================  ==========================  ==========================
Inject bench at tt (CPU seconds)       CI run before the changes   development run after
=====================================  ==========================  ==========================
search                                                             80
lock runs at N = 16 and 18                                         351
SKEW table                                                         492
five nominal null sweeps                                           699
eight mismatch seeds                                               1384
check at N = 18                                                    77
PPV and pulses of the Gen-Adler model  about 330                   207
whole bench                            4113                        3290
=====================================  ==========================  ==========================

The after column is ``python -m msc.bench inject --corner tt`` with the parts in three stages (the
single pool came after it). The ring bench's 32 lone runs took 405 CPU s at tt on one thread. Each
fault on the ring bench reruns it at three corners, about 1200 CPU s, against about 2800 for the model
bench. The clean-clone figures of the changed tree are still to be added.

Clean-clone CI run of 48edbb8
-----------------------------

The figures are the ``cpu_seconds`` lines of each bench in the clean-clone CI run of commit 48edbb8
(``bash .ci/run`` with an empty HOME, 2026-12-23). signoff ran eight bench runs at a time, each with up to
four ngspice runs, so the load stood near 18 to 25 on the 8 cores and every figure reads higher than
the same bench alone (the loop bench at tt took 4616 CPU s alone and 6099 s in CI).

==========================================  ==========  ==========  ==========
Bench (CPU seconds)                         tt          ss_hot      ff_cold
==========================================  ==========  ==========  ==========
inject, without the Gen-Adler check         3562        3294        3709
loop, whole bench                           6099        5661        6214
loop, residual over 8 seeds                 4030        3688        4059
loop, the 102-cycle run alone               1316        1236        1340
model, with the jitter estimate at tt       1888        719         830
buffer, 20 seeds at two settings            891         788         974
ring                                        424         365         473
logic                                       39
==========================================  ==========  ==========  ==========

The first clean-clone CI run of the day (commit a714b3a) was stopped after 50 minutes, when the inject
bench at tt and ff_cold was still on its last seeds and about to pass its 60-minute time-out; the bench
time-outs were raised for it (``signoff/msc.toml``). What sets CI's length is the CPU, not the order of
the runs. Every accepted step is the 2 ps largest step and the BSIM-CMG devices' evaluation takes about
90% of each run, so only fewer simulated nanoseconds help. The residual costs about 4000 CPU s a corner
in CI, most of it waiting out the free running of each seed, whose floating bank nodes settle with a
time constant near 15 ns at ss_hot (doc/failures/residual.rst). The inject bench's eight seeds and the
residual's eight seeds each run their own search and null sweep at N = 16, so those runs are made twice.
The levers left are holding an open bank switch's bottom plate at a rail (which would shorten every
seed's free running and let the nulls be taken against the settled period), one bench owning the
mismatch seeds, and a shorter mismatch run in CI with the longer seed sweeps as make targets.

That run took 6190 s (103 minutes) of wall time, of which the spec group took 4840 s and the three
faults 1273 s, and 671 CPU-minutes by bash's ``times``; the benches' and faults' own ``cpu_seconds``
add up to 40214 s. It ended SIGNOFF OPEN, every failing item on the open list.

Shared block runs, and the model bench side by side
---------------------------------------------------

Two benches at one corner often simulate the same deck. The inject bench and the loop bench's residual
both search and sweep each of the eight mismatch seeds at N = 16, and the model bench's ring table is
the ring bench's 32 runs. ``msc.blockruns`` now knows a deck by its content, with each included file read
in place of its path, so the first bench that reaches a deck runs it and the other takes its log and
waveforms (a bench that finds the deck running waits for it). A seed's netlist holds only the cells of
the reduced top, in a fixed order, so both benches write the same seed decks. The draws of the matched
cells keep their order, and the seeds' figures are unchanged. In a development run on 2026-12-24 at tt
the inject bench's part for seed 3 took 167 CPU s, and the residual's search and sweep of the same seed
then took none and read the same null (148.05 codes). The bench that takes a deck from the store prints
no CPU for it, so the benches' ``cpu_seconds`` depend on which of them got there first, while their sum
counts every run once. The store is ``build/blockruns``, which a clean clone starts without.

The model bench at tt spent about 600 CPU s on the jitter estimate's noise runs one after another, and
its fault reruns it at every corner after every other check. The realignment run and the noise runs at
the eight bias points and along the two edge chains now run three at a time, and the model's cases run
in a process of their own beside the estimate. The bench at tt (``python -m msc.bench model --corner
tt``, 2026-12-24, schematic) printed the same figures as in the clean-clone CI run of 48edbb8 and took
14.6 minutes of wall time alone, with the cases still after the estimate; a second run that took its
block runs and PPV from the store took 3.5 minutes.

An open bit's bottom plate was given a resistor to VSS with a time constant near 1 ns in the ring and
in the replica and SKEW banks of the pulse generator (development runs of 2026-12-24, schematic). The
ring's period no longer depended on the band set before, but at ss_hot the free period still moved by
about 0.08 ps a reference period after 20 ns, because the main source's gate VBP and the pulse
generator's fg still settle, so the seeds' free running could not be shortened. On the replicas the
resistors drew charge from vrep and vclk at every reference edge and moved LCLK by 1.9 to 6.0 ps and
the pulse's end by 5.3 to 8.2 ps, and the centred bottom plates let an open switch conduct on the
negative swing, which made the period depend on the BAND pins' drive by 0.03 to 0.04 ps a ring period.
The change was not kept (doc/failures/ring.rst).

Clean-clone CI run of ccdcbc8
-----------------------------

The figures are the ``cpu_seconds`` lines of each bench in the clean-clone CI run of commit ccdcbc8
(``bash .ci/run`` with an empty HOME, 2026-12-24), the first with the shared block runs, the jitter
estimate's noise runs side by side, the capacitor charge return and the settled search.

==========================================  ==========  ==========  ==========
Bench (CPU seconds)                         tt          ss_hot      ff_cold
==========================================  ==========  ==========  ==========
inject, whole bench                         3010        2728        3115
inject, eight seeds                         1099        1004        1144
loop, whole bench                           4599        4303        4738
loop, residual over 8 seeds                 2730        2557        2840
loop, the 102-cycle run alone               1132        1057        1157
model, with the jitter estimate at tt       1298        340         353
buffer, 20 seeds at two settings            693         618         800
ring                                        375         346         488
logic                                       36
==========================================  ==========  ==========  ==========

Each seed's search and null sweep ran once at each corner, in whichever of the inject bench and the
residual reached it first, and the model bench took the ring bench's 32 runs from the store, so its
figures at ss_hot and ff_cold fell to about half. The whole run took 4514 s (75 minutes) of wall time,
against 6190 s for 48edbb8: the spec group 3797 s against 4840 s, the three faults 642 s against
1273 s. bash's ``times`` gave 529 CPU-minutes against 671, and the benches' and faults' own
``cpu_seconds`` add up to 31712 s against 40214 s. It ended SIGNOFF FAIL on one item not on the open
list, the agreement at ss_hot, whose first step phase was read one ring period late
(doc/failures/loop.rst); the measurement was mended after the run.

Three attempts have now been made at the CI's length, and it is still over the 45 minutes of the plan.
What is left is the loop bench's own chain (its search, preset sweep, probe, 102 transistor cycles and
agreement runs, about 2000 CPU s a corner, near 35 minutes on one core alone), which the faults follow,
and the seeds' residual runs. Below that the loop needs the two-run method of the specification, and
the residual fewer simulated nanoseconds a seed.

Clean-clone CI run of 6fedc02
-----------------------------

The clean-clone CI run of commit 6fedc02 on 2026-12-24 (``bash .ci/run`` with an empty HOME) took
5057 s of wall time (84 minutes), of which the spec group took 4282 s and the four faults 688 s, and
607 CPU-minutes on the 8 cores. The benches and faults printed 36291 ``cpu_seconds`` in all. It ended
SIGNOFF OPEN.

=========  ======  ======  =======
Bench      tt      ss_hot  ff_cold
=========  ======  ======  =======
loop       4941    5966    4795
inject     3025    2918    3278
model      1208    305     340
buffer     820     682     823
ring       401     372     526
flow       997
logic      40
=========  ======  ======  =======

The loop bench's residual took 2961, 4147 and 2830 s of that. At ss_hot five of the eight dies ran a
second time with 22 free periods, and the bench at ss_hot was the last to end. The faults reran the
model bench (1468, 626 and 697 s), the ring bench (346, 354 and 393 s), the flow (931 s) and the logic
bench (39 s). Against the run of ccdcbc8 (75 minutes) the new flow bench and its fault and the second
residual runs at ss_hot added 9 minutes.

Clean-clone CI run of 738da72
-----------------------------

The clean-clone CI run of commit 738da72 on 2026-12-24 (``bash .ci/run`` with an empty HOME, under
``time``, with no other run on the machine) took 3367 s of wall time in ``make test`` (56 minutes, 56.1
under ``time``), of which the spec group took 2778 s and the four faults 521 s. bash's ``times`` gave
372.6 user and 3.1 system CPU-minutes for everything CI ran (22,545 s), and the benches and faults
printed 22,424 ``cpu_seconds`` in all, against 36,291 in the run of 6fedc02. It ended SIGNOFF OPEN: every
failed item stands on ``signoff/pending``.

==============================================  ======  ======  =======
Bench (CPU seconds)                             tt      ss_hot  ff_cold
==============================================  ======  ======  =======
loop, whole bench                               4784    4465    4898
loop, nominal search and null sweeps            696     670     709
loop, SKEW step at the null                     150     139     152
loop, population of eight dies                  2665    2455    2702
loop, the 102-cycle run                         733     701     753
inject, whole bench                             756     694     782
inject, SKEW table                              353     327     355
inject, lock range                              241     219     258
model, whole bench                              607     259     272
model, PPV and noise runs of the jitter         342
buffer, eight dies at two settings              248     213     261
ring                                            261     241     288
flow                                            887
logic                                           27
==============================================  ======  ======  =======

The faults reran the model bench (512, 224 and 239 s), the ring bench (224, 216 and 242 s), the flow
(798 s) and the logic bench (26 s), 2481 s in all. The spec group's benches took 19,943 s.

Against the run of 6fedc02 three changes took 13,900 CPU seconds off. The inject bench no longer sweeps
the mismatch dies, which only the loop bench simulates now, so it fell from about 3000 s to 700 to 780 s
a corner. The model bench reads its ring table from one deck at each DAC end and solves the jitter's
operating points once (1208 to 607 s at tt). The buffer bench runs the eight dies of the short fixed-seed
run (820 to 248 s at tt), with twenty as ``make duty-population``. The residual's dies all read after
eleven free reference periods from the settled start, where five of them at ss_hot had run a second time
with 22 before (4147 to 2455 s). The loop bench at ff_cold ended last, 47 minutes after the spec group
started, with its eight ngspice runs sharing the machine with the other benches.

The run is still over both aims: 56 minutes against 45 (and the specification's 30), and 22,424 CPU s
against 14,400. The loop bench is 63% of the total, and within it the population of eight dies is 56%.
A two-core machine would need about 3.1 hours for this CPU. Reaching 14,400 s would take about 8000 s
off the three loop benches, so the population must cost about a third of what it does. The groups of
equal parallel instances were already simulated as one device each in this run (the bias mirrors, the
ring's main source, the DAC's bits 6 to 8 and the charge pump's mirrors, ``doc/mismatch_groups.rst``), so
that lever is spent: a die's decks hold 286 transistors, of which the pulse generator has 123 and the
latch 69, none of them groups of equal instances. Every accepted step is the 2 ps largest step, with
3.45 Newton iterations a step, and the devices' evaluation takes 87% of a run (``rusage all`` on a
die's 13.5 ns code search at tt, 24.3 s). What is left is fewer simulated nanoseconds. In each die's
146 ns at N = 16 the residual run holds 27.5 ns of free running and the code search 10 ns of waiting,
because the free periods of the dies were kept at eleven reference periods while at ss_hot they still
rose after five (doc/failures/residual.rst, "A shorter free section after the settled start").

Clean-clone CI run of 0f2e52c
-----------------------------

The clean-clone CI run of commit 0f2e52c on 2026-12-25 (``bash .ci/run`` with an empty HOME, under
``time``, with no other run on the machine) took 3320 s of wall time in ``make test`` (55 minutes), of
which the spec group took 2822 s and the four faults 429 s. bash's ``times`` gave 369.1 user and 2.6
system CPU-minutes (22,302 s), and the benches and faults printed 22,182 ``cpu_seconds``. It ended SIGNOFF
OPEN, with every failed item on ``signoff/pending``.

==============================================  ======  ======  =======
Bench (CPU seconds)                             tt      ss_hot  ff_cold
==============================================  ======  ======  =======
loop, whole bench                               4725    4400    4703
loop, nominal search and null sweeps            694     666     645
loop, SKEW step at the null                     171     163     157
loop, population of eight dies                  2554    2347    2576
loop, the 102-cycle run                         782     742     775
inject, whole bench                             797     742     826
model, whole bench                              649     252     274
buffer, eight dies at two settings              253     255     271
ring                                            304     278     338
flow                                            725
logic                                           19
==============================================  ======  ======  =======

The faults reran the model bench (546, 224 and 252 s), the ring bench (231, 219 and 261 s), the flow
(614 s) and the logic bench (25 s), 2372 s in all.

Three changes went in against the run of 738da72. The ring's open bank plates are tied to their nodes
(``doc/failures/ring.rst``), so each die reads after five free reference periods instead of eleven and
every code search waits two reference periods instead of four. The simulated time of the loop bench at
tt fell from 1920 to 1723 ns, and that of the population from 1169 to 1008 ns. The flow keeps one free
site beside every cell (``doc/flow.rst``), which took the flow from 887 to 725 CPU s and its fault from
798 to 614 s. Against that, the twelve ties raised a die's decks from 286 to 298 transistors and the top
from 356 to 368, and the CPU per simulated nanosecond came out higher in this run than in the last: the
102-cycle loop run, whose length did not change, took 7.66 s a cycle at tt against 7.18 s. The same code
search deck run alone needed 3.45 Newton iterations a time step, as before the ties, so we read the
rest as run-to-run spread of a loaded machine. The population fell by 4% in CPU at tt for 14% less
simulated time, and the whole run by 242 CPU s.

CI is still over both aims, at 55 minutes against 45 and 22,182 CPU s against 14,400. The loop bench is
62% of it and its population of dies 34%. A die's free section is now five reference periods: two in
which the deck settles from its start, the two that the settled check reads, and the one in which INJ_EN
rises. What is left is what each die needs: a code search, a null sweep of 17 pulses and 20 read edges. Halving the population's cost
would take a null sweep shorter than its six settling pulses and nine codes, or a residual read with
fewer set drifts, and either would read the die less well.

Clean-clone CI run of 0b3e42e
-----------------------------

The clean-clone CI run of commit 0b3e42e on 2026-12-25 (``bash .ci/run`` with an empty HOME, under
``time``, alone on the machine) took 3665 s of wall time (61 minutes), of which the spec group took
3116 s and the four faults 489 s. bash's ``times`` gave 409.3 user and 2.9 system CPU-minutes (24,729 s),
and the benches and faults printed 24,613 ``cpu_seconds``. It ended SIGNOFF OPEN, with every failed item
on ``signoff/pending``.

==============================================  ======  ======  =======
Bench (CPU seconds)                             tt      ss_hot  ff_cold
==============================================  ======  ======  =======
loop, whole bench                               5271    4931    4982
loop, nominal search and null sweeps            765     746     778
loop, SKEW step at the null                     182     166     183
loop, population of eight dies                  2853    2652    2556
loop, the 102-cycle run                         885     832     858
inject, whole bench                             901     819     922
model, whole bench                              794     289     296
buffer, eight dies at two settings              280     260     328
ring                                            346     317     395
flow                                            667
logic                                           24
==============================================  ======  ======  =======

The faults reran the model bench (677, 261 and 264 s), the ring bench (287, 278 and 294 s), the flow
(704 s) and the logic bench (25 s), 2790 s in all.

Each bench's decks can be counted from its run folder with ``python -m msc.cost
build/signoff/msc/spec``, which adds up every deck's simulated time and its transistors (every
subcircuit expanded) and sets them against the CPU seconds that the bench printed. For this run:

=========  =======  =====  ===============  ================  ================
Bench      Corner   Decks  Simulated (ns)   Device time (us)  CPU (ms/dev-ns)
=========  =======  =====  ===============  ================  ================
loop       tt       102    1724.4           643.8             8.19
loop       ss_hot   102    1722.4           643.1             7.67
loop       ff_cold  98     1604.8           602.2             8.27
inject     tt       14     313.9            109.3             8.25
inject     ss_hot   14     313.8            109.2             7.50
inject     ff_cold  14     314.0            109.3             8.44
ring       tt       32     83.2             33.8              10.25
ring       ss_hot   32     83.2             33.8              9.38
ring       ff_cold  33     85.8             34.8              11.33
buffer     tt       38     61.6             25.0              11.21
buffer     ss_hot   38     62.6             25.4              10.22
buffer     ff_cold  42     69.5             28.2              11.62
model      tt       70     143.3            52.1              15.24
model      ss_hot   6      34.6             13.9              20.76
model      ff_cold  6      34.6             13.9              21.22
=========  =======  =====  ===============  ================  ================

A device-nanosecond is one transistor simulated for one nanosecond. The long decks of the loop and
inject benches cost 7.5 to 8.5 ms of CPU for it, with every time step at the 2 ps limit and about 3.5
Newton iterations a step. The short decks of the ring and buffer benches cost more, because each pays
its operating point. On a search deck that took about 1200 Newton iterations of gmin stepping, and
with up to 1000 direct iterations allowed the oscillator's operating point still did not converge
without it.
The model bench's figure also carries its RTL cases in Icarus, which simulate no transistor. At ff_cold
the loop bench ran 98 decks, because seed 3 stopped in its search. Loosening the solver's tolerances
was tried on one search deck (8.55 ns at tt): a relative tolerance of 5e-3 took 6% off the Newton
iterations and an absolute current tolerance of 1e-9 A 10%, and neither is used, since both move every
figure for a saving that closes little of the gap.

Two changes went in against the run of 0f2e52c. The replica stages' open band plates are tied to their
nodes (``doc/failures/inject_bench.rst``), which added 36 transistors: a die's cells went from 298 to 334
(a residual deck with its loads from 312 to 348) and the whole top's cells from 368 to 404. The loop bench's device time rose by 11% (581.4 to 643.8 us at tt)
and its CPU with it, at the same 8.2 ms a device-nanosecond, and every bench with the pulse generator
grew alike. The flow places at a density of 0.55 and routes up to M5 only (``doc/flow.rst``), 725 to
667 CPU s, and its fault 614 to 704 s, which leaves the flow's saving within the spread of a loaded
machine.

CI is further over both aims, at 61 minutes against 45 and 24,613 CPU s against 14,400. The loop bench
is 62% of it and its population of dies 33%. At 8.2 ms a device-nanosecond, 14,400 s buys about 1760
device-microseconds, and the loop bench's three corners alone hold 1890, so no cut of the other benches can
close the gap. What a die costs is what its reads need (a code search, a null sweep of 18 pulses and a
residual run of 27 reference periods, about 126 ns of a 334-transistor deck), and the loop run's length is set
by the lock rule's window. A population method that reads several dies' nulls from fewer periods, or a
loop run on a reduced top, would be the next step, and neither is built.

Clean-clone CI run of 574751e
-----------------------------

The clean-clone CI run of commit 574751e on 2026-12-25 (``bash .ci/run`` with an empty HOME, under
``time``, alone on the machine), the first with the groups drawn by their counts in sign-off runs, took
3870 s of wall time (64.5 minutes), of which the spec group took 3329 s and the four faults 474 s.
bash's ``times`` gave 435.1 user and 3.0 system CPU-minutes (26,289 s), and the benches and faults
printed 26,163 ``cpu_seconds``. It ended SIGNOFF OPEN, with every failed item on ``signoff/pending``.

==============================================  ======  ======  =======
Bench (CPU seconds)                             tt      ss_hot  ff_cold
==============================================  ======  ======  =======
loop, whole bench                               5588    5234    5524
loop, nominal search and null sweeps            812     798     750
loop, SKEW step at the null                     189     172     200
loop, population of eight dies                  3035    2803    3052
loop, the 102-cycle run                         925     880     899
inject, whole bench                             976     897     1002
model, whole bench                              831     313     323
buffer, eight dies at two settings              288     281     312
ring                                            373     342     419
flow                                            708
logic                                           28
==============================================  ======  ======  =======

The faults reran the model bench (663, 258 and 251 s), the ring bench (285, 274 and 278 s), the flow
(688 s) and the logic bench (27 s). The decks held the same device time as in the run of 0b3e42e (643.5
device-microseconds in the loop bench at tt, 644.1 at ff_cold, where every die was read this time), but
every bench took 5 to 9% more CPU for it (8.1 to 8.7 ms a device-nanosecond in the loop bench against
7.7 to 8.3), with nothing else on the machine, so runs of one commit differ by that much. The flow
took 708 s here against 667 s, which leaves its new settings' saving unproven.

Clean-clone CI run of 1ea7346
-----------------------------

The clean-clone CI run of commit 1ea7346 on 2026-12-25 (``bash .ci/run`` with an empty HOME, under
``time``, nothing else started on the machine, no ``shared/`` folder beside the clone) changed only
documents, comments, the SDC's bound on EARLY and the datasheet generators against 574751e. Every figure
of ``spec/values.csv`` matched that run to four digits. It took 5094 s of wall time (84.9 minutes), of
which the spec group took 4346 s and the four faults 640 s. bash's ``times`` gave 587.3 user and 3.8
system CPU-minutes (35,466 s), and the benches and faults printed 35,283 ``cpu_seconds``. It ended
SIGNOFF OPEN, with every failed item on ``signoff/pending``.

==============================================  ======  ======  =======
Bench (CPU seconds)                             tt      ss_hot  ff_cold
==============================================  ======  ======  =======
loop, whole bench                               7291    6853    7131
loop, nominal search and null sweeps            1003    984     972
loop, SKEW step at the null                     233     222     266
loop, population of eight dies                  4020    3753    3903
loop, the 102-cycle run                         1182    1112    1164
inject, whole bench                             1295    1200    1348
model, whole bench                              1185    510     527
buffer, eight dies at two settings              364     361     433
ring                                            551     498     607
flow                                            879
logic                                           50
==============================================  ======  ======  =======

The faults reran the model bench (1090, 448 and 424 s), the ring bench (438, 426 and 414 s), the flow
(915 s) and the logic bench (44 s). The loop bench's decks held the same device time as in the run of
574751e (643.45 device-microseconds at tt, 642.84 at ss_hot and 644.14 at ff_cold, from ``python -m
msc.cost``), but took 10.7 to 11.3 ms a device-nanosecond against 8.1 to 8.7, so the 35% more CPU is
the machine's speed on that day and not the change. Load averages of 9 to 23 were read on the 8 cores
during the run.

The clean-clone CI run of 439dfe1 on the same day, with ``shared/`` beside the clone so that the lock
check compared the locked limits (it passed), gave every figure of the run of 1ea7346 exactly. It took
4826 s of wall time (80.4 minutes), the spec group 4189 s and the faults 532 s, and the benches and faults
printed 33,486 ``cpu_seconds`` (557.5 user and 3.5 system CPU-minutes by bash's ``times``). The whole
benches took, at tt, ss_hot and ff_cold: loop 6964, 6572 and 6828 s, inject 1381, 1256 and 1409 s, model
1019, 441 and 452 s, buffer 467, 400 and 363 s, ring 511, 469 and 568 s, and the flow 910 s and the
logic bench 42 s. The faults reran the model bench (877, 374 and 368 s), the ring bench (346, 325 and
351 s), the flow (754 s) and the logic bench (37 s).
