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

The PPV that weights the ring's noise is measured by the jitter code itself, with ``measure_ppv`` of
``msc/ppv.py`` kicking VTOP as well as P1, P2 and P3. One transient holds 64 kicks of 2 fC, 16 on
each node, and VTOP's kicks fall a quarter of a kick step after P3's. The step of a VTOP kick is
complete well within the 1.5 periods after which the step is read. In a trial run at tt (band 5,
code 208, 4 kicks a node) one VTOP kick moved the ring by −0.66 ps within one period and by less than
10 fs over the three periods after that. The PPV of VTOP
is negative at every phase (−0.26 to −0.40 ps/fC in that run), because extra charge on VTOP speeds
up the ring.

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
at the rate y = Σ p_n i_n over P1, P2, P3 and VTOP. At each frozen phase we form the PSD of y from the
cross spectra and fit it as W + K / f. White noise adds in power at every instant, so the cycle's W is the mean over the phases.
Flicker is slow, so each device counts with its cycle average in amplitude. The node currents do not
tell the devices apart, so we take (mean √K)², which is at least the sum over the devices and so a
bound. The free ring's timing PSD is (W + K / f) / (2π f)², which for white noise alone gives the
familiar L(f) = f_0² W / (2 f²).

**Injection.** Let e_k be the ring's timing error at pulse k and ρ the realignment factor, the slope
of the pulse's correction against phase error at the lock point. The Gen-Adler curve of the PPV cannot
give it, because at tt that curve stays between 0.09 and 0.30 ring periods and never crosses zero
(``doc/genadler.rst`` explains why the PPV misses the large-signal pulse). We measure it in a short
injected run of the inject bench's circuit at the N = 16 setting, with six reference edges whose
periods are N ring periods plus drifts of 0, −6, +6, −3 and +3 ps. The first pulse acquires the
ring and is left out. For the other five, ``measure.pulse_response`` gives the free ring's predicted
edge against the pulse's release and the correction, and ρ is minus the slope of a line through the
correction against that phase. The fit fails when a pulse lies more than a tenth of the corrections'
range off the line, as it would after a slip. The ring period under the reference is about 0.07%
longer than the free period that sets the drifts (1.7 ps over 16 periods at tt), so the five pulses
sit about 2 ps to one side of the lock point, well inside the linear part. The slope of the corner's injection table, still the
stand-in of full realignment, is printed beside it (``jitter_realignment_stand_in``). The pulse
leaves (1 − ρ) e_k, and the ring then adds what it gathers over one reference period T, so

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

The model bench gives the figure at tt in CI. The run below is ``build/venv/bin/python -m msc.bench
model --corner tt`` on the working tree of 2026-12-23 (exit code 0). It measures its own PPV at its
N = 16 preset (band 5, DAC code 207, 16 kicks of 2 fC on each of P1, P2, P3 and VTOP), measures ρ
there, freezes the circuit there, and shapes the tracking noise with the ``Tracking`` loop that it
measured at the corner (latch noise 0.112 ps with the accumulator's dither). The PPV took 258 CPU
seconds, the realignment run 40 and the .noise runs 542 on one thread. The column before is the
clean-clone CI run of commit 445b8dc on 2026-12-22 (band 5, code 208, 32 kicks a node on P1, P2 and
P3 only, ρ = 1 from the stand-in).

==============================  ===========  ==========  ======
Source                          Before (ps)  After (ps)  Budget
==============================  ===========  ==========  ======
Ring                            0.286        0.822       0.3
   VTOP alone                                0.850
Reference path (both blocks)    0.324        0.307       1.2
   refbuf                       0.151        0.144
   pulse generator              0.286        0.272
Output buffer                   0.136        0.136       0.4
Tracking loop                   0.012        0.012       0.5
Total, skew servo off           0.453        0.888       1.5
Background skip alone           0.020        0.071
Total, skew servo on            0.453        0.891       1.5
==============================  ===========  ==========  ======

The measured realignment factor is ρ = 0.949 (0.943 in a trial run at code 208), against the
stand-in's 1. The five pulses of the run lie within 0.03 ps of the fitted line. The inject bench's
table of correction against phase error from its run at tt on 2026-12-22 (``prc_n16.txt``) has a
slope of 0.95 between its two points nearest zero, so the short run and the full sweep agree.

VTOP's noise now sets the ring's share. Its PPV averages −0.33 ps/fC over the cycle, about twice the
mean of the other nodes (−0.15 ps/fC), and the noise current into VTOP is 2.4 nA/√Hz at 10 kHz and
0.79 nA/√Hz at 1 MHz (31.6 pA/√Hz at 5 GHz). The ring's flicker bound K rose from 1.58e-11 to
9.16e-9, while its white W stayed near 7.6e-17 /Hz. A breakdown of ngspice's per-device noise at
the first frozen phase shows that 99.7% of the VTOP current at 10 kHz comes from msc_bias, mostly the
eight Npg devices and Rs. The bias core's noise reaches the main source's 1800 fins through the VBP
mirror at a ratio of about 225, and Cbp (1 pF on VBP) filters it only above about 30 MHz. The ring's
0.3 ps budget is therefore exceeded. The VTOP share leaves out its cross terms with the ring nodes, so
it can exceed the ring's figure.

The white-plus-1/f fit follows the flicker at 10 kHz and the ring's own white level above 1 GHz, but
it misses VTOP's bias noise between about 0.1 and 30 MHz. The estimate therefore understates the
jitter, both here and in the model bench's figure, and the 2.5 ps stretch row is not shown to be met.
Integrating the tabulated spectra in place of the fit is not built yet.

At twice the kick charge (4 fC, the same reference run, 16 kicks a node) the mean PPV of VTOP changed
by less than 0.1%, and its largest change at one phase was 10% of the largest PPV (P1 14%, P2 5%,
P3 9%). That is more than the 4% that the PPV bench found on P1 to P3 alone (``doc/genadler.rst``),
and we have not yet separated nonlinearity from the shift of each kick's phase by the earlier kicks.
Since the VTOP noise is mostly flicker, which the mean PPV weights, we keep 2 fC.

The plot below predates the VTOP kicks. It comes from an earlier run of ``jitter_figures`` on
2026-12-22 (finished 20:43 UTC) with the PPV of the PPV bench's run at tt (band 5, code 214), ρ = 1
and the first-order tracking stand-in, which gave 0.449 ps with the servo off and on. Its title
names ``python -m msc.jitter --corner tt`` (``make jitter``), which measures its own PPV at the
committed ring table's preset.

.. image:: plots/phase_noise_tt.png

Before VTOP was weighted, the ring's white drift rate over the cycle was W = 7.95e-17 /Hz (5.7e-17 to 1.15e-16
over the eight phases) and its flicker bound K = 1.49e-11 (8.34e-17 and 1.58e-11 in the CI run). One reference period of free running then gathered
0.32 ps rms, and the ring's in-band share was 0.28 ps. In the reference path the input stage of
refbuf (ref_b, 0.13 ps an edge) and the slow replica stages r1 to s2 of the pulse generator
(0.10 to 0.14 ps each) dominate, because their drive currents are small for their delays. In the
buffer the first restoring stage (x1, 23 µA, 0.15 ps an edge) dominates, and most of the buffer's
white noise lies above 200 MHz.

What is not modelled
--------------------

- The PPV and ρ come from the inject bench's circuit, where the charge pump's trim device sits at
  rest and the output buffer is replaced by its input load.
- The replica rails vrep and vclk are held, so supply noise on the replicas does not move the pulse.
- The reference itself and its 100 Ω source are noiseless.
- The INJ_N branch of the pulse's end, which releases P1 a few ps after INJ_P releases P2 and P3, is
  not counted beside INJ_P.
- Noise of the within-period ramp above 200 MHz and the aliasing of the ring noise around the
  reference harmonics are outside the band and the transfer functions.
- The divider, the latch's own kick on the ring and the charge pump's ripple are not sources here.
