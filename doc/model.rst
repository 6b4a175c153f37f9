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

Model bench
-----------

The model bench (``python -m msc.bench model --corner C``) gives the model rows at a corner from its
own schematic runs at that corner, and it shares no table with any other bench. It runs these block
simulations first and writes their tables into ``model/`` of its run folder:

===============================  ==========================================================================
Parameter                        Run
===============================  ==========================================================================
f_0(b), f_511(b), VTOP           32 ring runs, every band at DAC 0 and 511 (``msc.ring.ring_frequency``)
K_p, Hz per volt of the trim     two runs at the N = 16 preset with the pump on and the latch held EARLY,
gate                             then LATE (reference idle); K_p is half the frequency between them
f_RC                             the same runs, from the trim gate's decay to VMID once CP_EN falls
slope of P2 − P1                 the same runs, at the rising crossing that the latch reads
latch integration window         a latch transient at the crossing's common mode, from the tail node
                                 rising through a quarter of the supply until an output leaves reset
σ of the latch                   .noise of the input device at the window's middle bias, input-referred
                                 through its own gm, both devices, from 1 MHz to 1 / (2 window)
c(e)                             the stand-in of full realignment, because the inject bench's table
                                 costs about an hour a corner
===============================  ==========================================================================

The latch noise in time is σ_v over the slope of P2 − P1. The model and the logic's RTL then run in
Icarus through the logic bench's harness (``tests/logic``), which takes the run's tables and parameters
from the file that ``MSC_MODEL_PARAMS`` names. The lock time is the worst of N = 14, 16 and 18 from
reset, over the ring scaled by 0.997, 1 and 1.003, three counter starting phases and null offsets of 0
and ±12.3 ps. The step cases scale the locked ring by ±0.5% with the target in the middle of the N = 16
preset band and at either end of its DAC span, and a case holds when LOCKED stays high with no loss
and N ring cycles in every period for 8000 cycles.

Tracking loop
~~~~~~~~~~~~~

With full realignment the latch reads the drift of one period, d = T Δf / f_0, so the tracking loop
is a frequency loop sampled once a reference period. In lock the accumulator toggles the DAC by one
code, so the drift that the latch reads spreads over ±a, half a code's drift (0.32 ps at tt), well
beyond the latch's own noise σ (0.11 ps at tt). Taking that spread as uniform, a decision b = ±1 has
the mean K_d d with K_d = erf(a / (σ √2)) / a, which falls back to sqrt(2/π) / σ for a small dither.
The trim path moves Δf toward −K_p b from the next period through the RC, and the accumulator moves
the DAC by 1/256 LSB a period later, so

.. math::

   L(z) = K_d \frac{T}{f_0}
          \left[ \frac{K_p \alpha z^{-1}}{1 - (1 - \alpha) z^{-1}} + \frac{K_i z^{-2}}{1 - z^{-1}} \right],
   \qquad \alpha = 1 - e^{-2\pi f_{RC} T}

where K_i is the LSB of the preset band over 256. ``model/tracking.py`` gives L, the error transfer
1/(1 + L) of a free-running frequency disturbance, the drift that it leaves (``ring_to_drift``) and
the drift that latch noise causes (``latch_to_drift``, −L/(1 + L)), all against frequency. The
tracking bandwidth is the −3 dB frequency of L/(1 + L) at N = 16.

The bench checks it against a simulated step. Each of 256 tracking cases (128 seeds, with the target
placed at eighths of a DAC code) locks with the RTL in the loop, then scales the ring by ±σ/T, so the
drift steps by one σ, and the mean response over the cases is fitted by the linear step response with
a factor on K_d as the only free parameter. When the bandwidth of the fitted loop lies more than 25%
from the transfer function's, the bench prints a MISS (``tracking_bw_step_check``) and the row takes
the wider of the two bandwidths.

The first version took K_d from the latch noise alone and overstated the bandwidth by a factor of 2
to 3 at every corner. The second fitted a factor on σ, which cannot raise K_d above 1/a, so at tt and
ff_cold the fit sat on that ceiling, and its 64 cases shared one target within a DAC code, to which the
response is sensitive (``doc/failures/model.rst``). With the factor on K_d and the targets spread, the
fitted factor came out 1.55 at tt, 0.83 at ss_hot and 2.00 at ff_cold (development runs of the model
bench, 2026-12-23). In lock the DAC toggles between two codes, so the drift that the latch reads sits on
two levels rather than a uniform spread, and the uniform-dither K_d does not describe it. The check
stays on the open list, and the row takes the step's figure where it is the wider.

Block parameters from the first runs of the bench on 2026-12-22 (model, with parameters from the
bench's own schematic runs at the corner, before the dither went into K_d):

======================================  ==========  ==========  ==========
Figure                                  tt          ss_hot      ff_cold
======================================  ==========  ==========  ==========
DAC LSB at the N = 16 preset (MHz)      1.644       1.448       1.747
K_p (kHz a decision)                    7.48        8.49        10.06
f_RC (MHz)                              30.0        22.7        41.6
slope of P2 − P1 (mV/ps)                18.5        18.1        18.3
integration window (ps)                 7.7         8.3         7.0
latch noise (mV rms)                    2.07        3.07        1.59
latch noise (ps rms)                    0.112       0.170       0.087
lock_time_us                            2.638       2.647       2.633
step_held                               1           1           1
CPU time of the bench (s)               462         366         427
======================================  ==========  ==========  ==========

K_p is about 7 times below the 0.05 MHz that the plan sized, so the integral path carries the loop.
At ss_hot the pump's switches hold the trim gate 20 to 50 µV off VMID with CP_EN low, so the pole is
fitted together with that offset. At tt the bench also gives the random jitter (``doc/jitter.rst``),
which takes its PPV at the bench's preset and its tracking loop from the same ``Tracking``.
