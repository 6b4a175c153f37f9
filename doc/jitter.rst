Random jitter
=============

ngspice's devices are silent in a transient, so the random jitter of CLK_ADC is an estimate. We take
the device noise from .noise at bias points frozen out of one locked transient, weight it by the ring's
impulse sensitivity (the PPV of ``msc/ppv.py``), shape it by the injection and the tracking loop, and
integrate the phase noise from 10 kHz to 200 MHz. Every figure below comes from the schematic in this
way and is an estimate from simulated sensitivities and device noise, never a measured jitter. The code
is ``msc/jitter.py`` (simulations) and ``model/phase_noise.py`` (equations).

Bias points
-----------

One transient runs the whole top level at N = 16, with the reference spaced at N times the ring
period that the PPV measured, so the ring locks at zero drift. A .noise needs an operating point, so
we freeze the circuit at a chosen moment. Every node of the ring (P1, P2, P3, VTOP), the replica rails
of the pulse generator, the reference path and the output buffer is held by a voltage source at its
transient value at that moment, and every other node starts from its transient value. Each device
then sits at the bias it had in the transient, and the current through a hold source is the
short-circuit noise current into its node. A current-controlled source turns that current into the
output of the .noise (1 V per A). The runs use the sparse solver, because KLU breaks .noise.

The ring is frozen at 8 uniform phases of one cycle, five periods after a pulse, with phase 0 at the
rising zero crossing of v(P1) − v(P3) as in the PPV. At each phase one deck gives the PSD of every
node's current and of every pair's sum, which yields the cross spectra. The cross terms matter,
because a ring PMOS's channel noise reaches both VTOP and its output node.

The reference path is frozen once per stage, at the moment the stage's node crosses the middle of
its swing on the edge that matters. For the reference that is the rising edge of REF_IN through
refbuf and the pulse generator's replica chain to the fall of INJ_P, which releases the ring. For the
buffer it is the fall of P1 through to the rise of CLK_ADC. The buffer's AC-coupled input (IN) is
left free in its own deck, so its voltage noise from the 2 MΩ feedback resistor is read directly.

In a trial run at tt (band 7, code 308) the decks frozen at the crossings of refbuf's ref_d and of
the replica stages r1 and r4 found no operating point, from the transient's starts or without them. A deck that fails is frozen again up to 1 ps away along the same edge, and
the shift is recorded in ``jitter_edges.txt`` of the run folder. Each failure costs about two
minutes of ngspice's fallbacks. The run reported below needed no shift.

Equations
---------

All sources are one-sided timing PSDs S_τ(f) in s²/Hz at the ADC clock's edges, and the phase noise
of the 6.4 GHz carrier f_0 is L(f) = (2π f_0)² S_τ(f) / 2. The jitter is the square root of the
integral of S_τ from 10 kHz to 200 MHz.

**Ring.** With p_n(φ) the PPV of node n (s/C) and i_n the noise current into it, the ring's edges drift
at the rate y = Σ p_n i_n. At each frozen phase we form the PSD of y from the cross spectra and fit it
as W + K / f. White noise adds in power at every instant, so the cycle's W is the mean over the phases.
Flicker is slow, so each device counts with its cycle average in amplitude. The node currents do not
tell the devices apart, so we take (mean √K)², which is at least the sum over the devices and so a
bound. The free ring's timing PSD is (W + K / f) / (2π f)², which for white noise alone gives the
familiar L(f) = f_0² W / (2 f²).

**Injection.** Let e_k be the ring's timing error at pulse k and ρ the realignment factor, the slope
of the pulse's correction against phase error at the lock point. We take it from the corner's
injection table (``model/data/injection_tt.txt``) rather than from the Gen-Adler curve of the PPV,
because at tt that curve stays between 0.09 and 0.30 ring periods and never crosses zero, so it has
no lock point (``doc/genadler.rst`` explains why the PPV misses the large-signal pulse). The table
at tt is still the stand-in of full realignment, so ρ = 1 below. The pulse leaves (1 − ρ) e_k, and the ring then adds
what it gathers over one reference period T, so

.. math::

   e_{k+1} = (1 - \rho)\, e_k + \left[\tau_\mathrm{free}(t_{k+1}) - \tau_\mathrm{free}(t_k)\right] + \rho\, d_k

where d_k is the timing noise of pulse k. With z = exp(j2πfT) the ring's noise reaches the output
through |H_ring|² = |(1 − z⁻¹) / (1 − (1 − ρ) z⁻¹)|², a high-pass whose corner sits near the reference
rate, and the pulse's noise through |H_ref|² = |ρ / (1 − (1 − ρ) z⁻¹)|², which passes it whole
at ρ = 1. We evaluate both on the error at the pulse instants and do not fold the noise above
f_ref / 2 = 200 MHz, which for the ring's 1/f² noise is small.

**Edges of a driven chain.** At a stage's crossing its driver's current I charges the node, so a
charge q moves the crossing by q / I. I is the hold source's current in the frozen operating point,
whose sign must match the edge. The stage's noise current integrates over its delay t_w (from the
crossing of its input to its own), so one edge gets the variance W t_w / (2 I²) from the white part
and its delay the flicker coefficient K (t_w / I)². Independent edges at a rate f_s give a flat PSD of
2σ² / f_s. The reference path has one edge per reference period, the buffer one per ring period. The
buffer's free input contributes S_v(f) / s², with s its slew at the crossing.

**Tracking.** The latch's decisions of ±1 carry 1 / K_d² of noise referred to the detector, with K_d
the detector gain of ``model.tracking`` (√(2/π) / σ for latch noise σ alone, lower with the
accumulator's dither), so quantisation is included. The closed loop from this noise
to the drift d is taken from ``model.tracking`` when the model bench passes its Tracking, and is
otherwise first order at 1 MHz. The drift reaches edge j of the period as ((1 − ρ) + ρ j / N) of the
pre-pulse error, so its mean square weight is the mean of that share squared (1/3 at ρ = 1).

**Background skip.** With the skew servo on, one pulse in 256 is skipped and the ring runs free for one
more period. That cycle carries one more period of accumulated ring noise, whose variance we divide
by ρ² and by 256 and spread as white noise at the reference rate. The skip's deterministic shift (at
most the held drift d) is a spur, not random jitter, and is left to the spur row.

Results at tt
-------------

The model bench gives the figure at tt in CI (``signoff run``, clean-clone CI run of commit 445b8dc on
2026-12-22). It measures its own PPV at its N = 16 preset (band 5, DAC code 208, 32 kicks of 2 fC a
node), freezes the circuit there, and shapes the tracking noise with the ``Tracking`` loop that it
measured at the corner (latch noise 0.112 ps with the accumulator's dither). ρ = 1 comes from the
stand-in injection table. The PPV took 341 CPU seconds and the .noise runs 450 CPU seconds on one thread.

==============================  ===========  ======
Source                          Jitter (ps)  Budget
==============================  ===========  ======
Ring                            0.286        0.3
Reference path (both blocks)    0.324        1.2
   refbuf                       0.151
   pulse generator              0.286
Output buffer                   0.136        0.4
Tracking loop                   0.012        0.5
Total, skew servo off           0.453        1.5
Background skip alone           0.020
Total, skew servo on            0.453        1.5
==============================  ===========  ======

The plot below comes from an earlier run of ``jitter_figures`` on 2026-12-22 (finished 20:43 UTC) with
the PPV of the PPV bench's run at tt (band 5, code 214) and the first-order tracking stand-in, which
gave 0.449 ps with the servo off and on. Its title names ``python -m msc.jitter --corner tt`` (``make
jitter``), which measures its own PPV at the committed ring table's preset.

.. image:: plots/phase_noise_tt.png

In the earlier run the ring's white drift rate over the cycle was W = 7.95e-17 /Hz (5.7e-17 to 1.15e-16
over the eight phases) and its flicker bound K = 1.49e-11 (8.34e-17 and 1.58e-11 in the CI run). One reference period of free running then gathers
0.32 ps rms, and the ring's in-band share is 0.28 ps. In the reference path the input stage of
refbuf (ref_b, 0.13 ps an edge) and the slow replica stages r1 to s2 of the pulse generator
(0.10 to 0.14 ps each) dominate, because their drive currents are small for their delays. In the
buffer the first restoring stage (x1, 23 µA, 0.15 ps an edge) dominates, and most of the buffer's
white noise lies above 200 MHz. The noise current into VTOP, not weighted here, is 32 pA/√Hz at
5 GHz averaged over the cycle.

What is not modelled
--------------------

- VTOP's noise enters the ring only through a PPV of VTOP, and ``msc/ppv.py`` kicks P1, P2 and P3
  only. The VTOP noise current is measured and printed (``jitter_vtop_noise_pa_per_rthz``) but is
  not in the jitter. The main source, the DAC and the trim device feed VTOP, so this is a gap.
- The replica rails vrep and vclk are held, so supply noise on the replicas does not move the pulse.
- The reference itself and its 100 Ω source are noiseless.
- The INJ_N branch of the pulse's end, which releases P1 a few ps after INJ_P releases P2 and P3, is
  not counted beside INJ_P.
- Noise of the within-period ramp above 200 MHz and the aliasing of the ring noise around the
  reference harmonics are outside the band and the transfer functions.
- The divider, the latch's own kick on the ring and the charge pump's ripple are not sources here.
