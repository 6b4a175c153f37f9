Gen-Adler model of the injection
================================

The model predicts what one injection pulse does to the ring from two simulated quantities, the
ring's perturbation projection vector (PPV) and the current that msc_inject puts into each ring node
during a pulse. The method follows "Gen-Adler and injection locking in ring oscillators" (sections
on the PPV, on Gen-Adler, the generalized Adler's equation, and on the lock range). The code is in
``model/genadler.py`` and the measurements on the schematic are in ``msc/ppv.py``.

Equations
---------

We count the ring's phase θ in ring periods from the rising zero crossing of v(P1) − v(P3). The PPV
v_n(θ) of node n is the delay of the ring's edges per coulomb put into that node at phase θ, in s/C
(printed in ps/fC). A positive value delays the ring, the sign that the inject bench uses for its
correction. In these units the PPV is the impulse sensitivity function scaled by T / (2π q_max), so
the jitter estimate can weight its .noise sources with it directly (``Ppv.isf``).

A pulse that starts when the ring is at phase φ and puts the currents i_n(t) into the nodes moves the
ring by

.. math::

   c(\varphi) = \sum_n \int v_n\!\left(\varphi + \frac{t}{T}\right) i_n(t)\, dt

where t is counted from the start of the pulse and T is the ring period. With one pulse every N ring
periods the Gen-Adler function, the ring's fractional frequency shift averaged over a reference
period, is

.. math::

   g(\varphi) = \frac{c(\varphi)}{N T}

and the ring holds lock while g can take up its detuning. A fast ring needs a delay in every
reference period, so the lock range on the fast side is max c / (N T), on the slow side
−min c / (N T), and the smaller side counts, as in the inject bench's ``lock_range_pct``.

The tests check two cases with a known answer. A PPV a sin(2πθ) against a current b cos(2πt / T)
gives g(φ) = (ab / 2) sin(2πφ), and a charge q put in at once gives c(φ) = q v_n(φ), the PPV sampled at
the injection phase.

Measurements
------------

The PPV is taken on the ring as the inject bench builds it (``msc.injected.reduced_top``) with the
injection off and the reference held low, at the band and DAC code that the inject bench's search
gives for N = 16. One transient holds 24 kicks of 2 fC, 8 on each of P1, P2 and P3 at phases spread
evenly over the period, four ring periods apart. ``GENADLER_KICKS`` in ``msc/ppv.py`` sets the 8 kicks
a node, and the jitter estimate takes a PPV of its own with ``KICKS``, 16 a node. The same PPV, in
s/C, serves N = 18 on that band's own period, since the band's capacitors scale the period and the
node charge alike (the PPVs measured at both settings differed by about 10% in s/C, table below). Each
kick is a triangle of current with 4 ps edges. A second transient without kicks is the reference.
The delay of every edge of v(P1) − v(P3) against the reference is fitted by a line in each gap
between kicks, from 1.5 periods after a kick, and a kick's step is the difference of the two lines at
the kick. The line is needed because the kicked ring keeps drifting by about 10 fs a period after a
kick while VTOP settles. The 8 points of each node are interpolated onto a grid of 128 phases.

The pulse current is taken from the inject bench's circuit with the ring at N times the reference
and every reference edge injected, averaged over the last three of six pulses. A 0 V source sits in
the drain of each forcing device in a copy of the netlist, because ngspice gives OSDI devices only
their channel current (``ids``), which leaves out the charge through the devices' capacitances. Each
node's current is taken less the same device's current one ring period earlier, which is the load
that the idle device puts on the free ring.

Running the check
-----------------

The comparison of the model with the transient is no row of the specification, so it runs outside
CI as a make target at one corner:

.. code-block:: sh

   make genadler CORNER=ss_hot

This runs ``python -m msc.genadler_check --corner ss_hot`` in ``build/run/genadler_ss_hot`` (CORNER
is tt by default). It searches the bands and codes at N = 14 to 18 as the inject bench does, so the
settings at N = 16 and 18 are the bench's. Then it measures the PPV and the pulses while the inject
bench's lock runs at N = 16 and 18 give the transient lock range, two ngspice runs at a time. It
prints the transient's ``lock_range_*`` figures, the model's ``lock_range_model_*`` figures beside
them and the CPU seconds of each part. The inject bench no longer runs the model, so a CI run gives
no ``lock_range_model`` figure. ``make ppv`` (``python -m msc.ppv --transient``) gives the same
comparison from its own search at N = 16 and 18, one run at a time, with the figures of each node and
the plot.

``make genadler CORNER=tt`` on 2026-12-23 (schematic, 8 kicks a node, 490 CPU s) found the same bands
and codes as the inject bench (band 5, code 213 at N = 16; band 3, code 235 at N = 18). The transient
held 2.25% fast and more than 3.125% slow at N = 16, and 2.0% fast and more than 2.778% slow at N = 18.
The model gave 1.917% and 1.58% on the fast side and no lock on the slow side, so
``lock_range_model_diff_pct`` is -100, as with 32 kicks a node.

Results
-------

The figures below come from ``build/venv/bin/python -m msc.ppv --corner C`` on 2026-12-22 (tt with
``--plot doc/plots/ppv_tt.png``), on the schematic with the charge return device Ncomp in
msc_inject. Those runs took a PPV of each setting with 32 kicks a node, before the check moved to
one PPV a corner and to fewer kicks, and no figures of ``make genadler`` are recorded yet. The
linearity check and the drift sweep at tt come from an earlier run of the same day with
``--sweep --linearity``, whose search chose DAC codes 242 and 265 instead of 213 and 235 and whose
model figures were within 2% of these. The PPV and the pulse are transients of the schematic, and the
lock range is the model's. The transient lock range beside it is the inject bench's
``lock_range_pct`` from the last CI run before Ncomp was added, the smaller of N = 16 and N = 18.

=========  ====  =============  ======================  ==================  ==============
Corner     N     PPV (ps/fC)    Charge P1, P2, P3 (fC)  Model fast, slow    Correction at
                 lowest, most                           (%)                 the lock (ps)
=========  ====  =============  ======================  ==================  ==============
tt         16    −0.46, 0.15    18, −86, −119           1.88, 0             37.1
tt         18    −0.44, 0.16    16, −80, −100           1.57, 0             30.4
ss_hot     16    −0.50, 0.20    20, −82, −83            1.39, 0             21.0
ss_hot     18    −0.45, 0.18    23, −84, −70            1.07, 0             12.8
ff_cold    16    −0.39, 0.13    21, −105, −177          2.40, 0             49.1
ff_cold    18    −0.40, 0.13    14, −82, −160           2.22, 0             51.8
=========  ====  =============  ======================  ==================  ==============

=========  ==========================  =========================  ==========
Corner     Model (smaller of N = 16    Transient, CI before       Difference
           and 18, %)                  the charge return (%)
=========  ==========================  =========================  ==========
tt         0                           2.389                      −100%
ss_hot     0                           2.389                      −100%
ff_cold    0                           2.25                       −100%
=========  ==========================  =========================  ==========

Until the check moved to ``make genadler``, the inject bench printed the same comparison at every
corner. In the clean-clone CI run of commit 445b8dc (2026-12-22, a PPV of each setting with 32 kicks
a node) it gave a model lock range of 0 against a transient 2.0% at tt and 2.25% at ss_hot
(``lock_range_model_diff_pct`` -100 at both), with the model's fast side at 1.98% (N = 16) and 1.62%
(N = 18) at tt.

Before Ncomp was added, the same command at tt gave 0.537% at N = 16 and 0.519% at N = 18 (fast
sides 1.45% and 1.46%), 78% below the CI figure, with the transient from the same run at 2.688% and
2.0% on its smaller sides.

The PPV has the same shape on the three nodes, a third of a period apart, with a negative lobe
near −0.4 ps/fC while the node is switching and a positive one near 0.15 ps/fC, so its mean is
negative. Charge put into any node advances the ring on average, most likely because part of it
reaches VTOP within the 1.5 periods before the step is read. At twice the charge (4 fC) the PPV at tt changed by
at most 4% of its peak (0.018 ps/fC) and the model's fast lock range by 0.7%, so the 2 fC kicks are
linear. The plot ``doc/plots/ppv_tt.png`` shows the PPV at N = 16 with its kicks and the correction
c(φ) at both N, with the lock phase dotted.

Why the model misses
--------------------

The model misses the transient lock range by far more than 10% at every corner, and at ss_hot and
ff_cold it finds no lock on the slow side at all. We think the reason is that msc_inject is not a
small perturbation. It forces the ring into one state and draws about 100 fC from P2 or P3 in a
pulse, more than the charge of a whole swing of the node (about 65 fC, 150 fF at 0.43 V), so the
ring leaves every pulse from nearly the same state whatever its phase before. The inject bench shows
this as a correction equal to the phase error over almost the whole period. A PPV describes small
moves of the ring along its cycle and cannot give a correction that grows with the phase error up to
half a period.

Two checks support this. First, at zero drift the transient correction is within 2 ps of zero (the
two zero-drift pulses of the sweep give 0.1 and −1.5 ps), while the model gives +36.9 ps at the lock
phase at tt. Most of that offset is the net charge of about −190 fC that the pulse draws from the ring
nodes, weighted by the negative mean of the PPV. In the circuit that charge comes back through VTOP,
where Nf1 draws and Ncomp returns charge during the pulse, and the model has no PPV of VTOP and does
not see those currents. Second, ``--sweep`` repeats the inject bench's drift sweep at N = 16 with the
sensed netlist and evaluates the model for every pulse with the current measured in that pulse. The
model then follows the transient near the lock (from −18 to +18 ps of drift its correction rises by
57 ps where the transient's rises by 37 ps), but it stays offset by about +35 ps, turns over beyond
+30 ps and never advances the ring by more than 15 ps, where the transient reaches −67 ps (table
``build/run/ppv_tt/sweep_n16.txt``). So the phase dependence of the current explains part of the
error, and the missing VTOP charge and the large-signal forcing the rest.

A PPV of VTOP (kicks on VTOP) with the sensed currents of Nf1's source and Ncomp would remove the
offset, but not the large-signal error. For the lock range the loop model should therefore keep the
inject bench's measured table of correction against phase error (``model/injection.py``). The PPV
stays valid for the small perturbations of device noise, which is where the jitter estimate uses it.

Cost
----

Every transient runs on one thread. The PPV of one band and code costs two runs of about 60 ns
(reference and kicked), and the pulse one run of 6 reference periods.

=========  =============  ===========  ==========  ==============  ======================
Corner     Search (s)     PPV N = 16   PPV N = 18  Pulses 16, 18   Whole, one thread
                          ref, kicked  ref, kicked (s)             (min)
=========  =============  ===========  ==========  ==============  ======================
tt         30             157, 183     157, 154    35, 39          12.6
ss_hot     23             134, 136     116, 141    28, 30          10.1
ff_cold    28             147, 142     148, 138    35, 37          11.2
=========  =============  ===========  ==========  ==============  ======================

At tt the linearity run at 4 fC took 180 s and the drift sweep 136 s. The figures of the table above
come from one PPV a setting with 32 kicks a node. In the clean-clone CI run of 445b8dc those PPVs cost
1295 CPU s a corner in the inject bench. One PPV a corner with 16 kicks a node (``python -m msc.ppv
--corner tt``, 2026-12-23) took 311 CPU s with its two pulse runs and gave a model fast side of 1.869%
at N = 16 and 1.582% at N = 18 (1.88% and 1.57% with the PPV of each setting at 32 kicks a node).
The check now takes 8 kicks a node, which makes the reference and the kicked run about half as long
again. No model figure at 8 kicks a node is recorded in this document. The cost notes ("Cost of the
transistor runs", section "Cuts for a 45-minute CI") give the CPU seconds of the PPV and pulses at 8
kicks a node from a development run of the inject bench at tt.
