Loop model
==========

The model in ``model/`` steps the tracking loop once a reference period. It holds the ring, the
injection, the latch, the proportional path and the divider, and it takes the band, the DAC code, SKEW,
INJ_EN, CP_EN and DIV_RST from outside, so the logic bench can close its loops around the RTL. Noise
is drawn by a separate seeded source and handed to the latch, so the equations below stay
deterministic and the phase-noise terms can be added beside them.

Equations
---------

We keep the ring's phase θ in ring periods, counted so that every pulse aims at an integer. During
reference period k (T = 2.5 ns) the ring runs at

.. math::

   f_k = \sigma \left[ f_0(b) + \left( f_{511}(b) - f_0(b) \right) \frac{D}{511} \right] + \Delta f_k

where b is the band, D the DAC code, σ a scale that a case uses to move the whole ring (a corner, a
drift or a 0.5% step) and Δf the offset of the trim path. At the end of the period the phase has grown
by f_k T, and its distance to the nearest integer is the error e in ring periods, or d = e / f_k in
time. With exactly N periods of drift d is T − N / f_k, so a fast ring has d > 0 (1 MHz at 6.4 GHz
gives 0.39 ps).

The latch reads EARLY when d + n > s, where n is the latch noise and s the detector offset

.. math::

   s = (S_\mathrm{null} - S)\,\Delta_S + s_\mathrm{latch}

so a higher SKEW code delays LCLK, lowers s and reads EARLY more often. With INJ_EN high the pulse
leaves the error e − c(e), where c is the correction of one pulse. With INJ_EN low the phase keeps
drifting, and the next read sees 2d.

The charge pump drives the RC toward −K_p on EARLY and +K_p on LATE, and the RC covers the share
1 − exp(−2π f_RC T) of the way in one period. While CP_EN is low the RC is held at VMID (Δf = 0). The
total phase that one decision moves is K_p T, whatever the pole.

CLK_DIV rises where θ crosses θ_0 + 8m. The divider taps a ring edge half a period away from the
forced state, so a pulse within its basin never adds or removes a divided edge. When DIV_RST falls,
θ_0 is the first tap after the release plus the divider's starting state (0 to 7 ring edges), so the
count in a window carries both the ring's phase against the reference and the divider's phase. A
window of W reference cycles holds N W / 8 edges at exact frequency and one more at a detuning of
8 / (N W).

The presets of a corner (``model.ring.presets_at``) are the band and the rounded DAC code that put the
free-running ring on N times the reference. Of the bands whose span holds the target we take the one
with the most room on its nearer side.

Parameters
----------

==================  ==============================  ==================================================
Symbol              Value                           Source
==================  ==============================  ==================================================
f_0(b), f_511(b)    16 bands at DAC 0 and 511       ring bench on the schematic at tt,
                                                    ``model/data/bands_tt.txt``
c(e)                c(e) = e on −1/2 ≤ e < 1/2      stand-in for the inject bench's table
                                                    (``model/data/injection_tt.txt``)
Δ_S                 0.2 ps a code                   SKEW step of the plan, until the inject bench
                                                    measures it
S_null, s_latch     set by each case                null of the corner or of a mismatch seed
n                   Gaussian, 0.2 ps rms, seeded    estimate of the latch noise
K_p                 0.05 MHz a decision             proportional gain of the plan
f_RC                30 MHz                          RC pole of the plan
D                   from the RTL                    accumulator in ``rtl/``
==================  ==============================  ==================================================

The tables are regenerated with ``make model-params``, which runs the ring bench and the inject
bench at tt (or at ``MODEL_CORNER``) and copies their tables with a first line that names the
command, the commit and the time of the run. ``make model-params-ring`` and
``make model-params-injection`` do one each. The inject bench gives the correction against the phase
error in ps at N = 16, and the copy turns both into ring periods. In lock the ring period is exactly
the reference period over N (156.25 ps), so the conversion needs no measured frequency. A table must
cover at least a quarter of a ring period each way, and beyond its ends the correction is held at its
end value.

The committed injection table is still the stand-in, because the inject bench was not run for the
model here. With it the model has a basin of exactly half a ring period and cannot show a lock range
below full realignment.

What the model leaves out
-------------------------

The pulse's dip of VTOP, which stretches the periods after each pulse, is not modelled, because the
skip read and the tracking loop both see the free-running drift. Ring and reference noise are left
for the phase-noise stage. The latch noise is a seeded estimate, not a simulated figure.
