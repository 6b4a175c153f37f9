Inject bench failures
=====================

These are the versions of the inject bench (``msc/inject.py``) that gave wrong or unusable figures,
with the cause and what we changed. Figures are from development runs of the bench's own decks on
the schematic at tt, on the pulse generator and latch that were in the tree at the time.

Drift taken from a ring without reference
-----------------------------------------

The first sweeps set each reference period from the free-running period that a ring run without
reference gives. The replica stages in msc_pulsegen draw their charge from VTOP on both edges of
CLK_REF, and each edge slows the ring for a few cycles, so under a running reference the ring's mean
period was 0.43 ps longer at band 7 (158.11 against 157.68 ps). At N = 16 that put every drift 6.9 ps
off. The lock runs now start with one reference period with INJ_EN low and take the free period
from it, and the sweeps no longer rely on a drift at all (next section).

Correction per pulse is not the drift
-------------------------------------

Near the null the correction of each pulse came out 1.24 times the drift per period, because the
pulse's disturbance of VTOP changes the ring's speed for some cycles after it, and it does so in
proportion to the correction. After a large jump of the reference period the next correction was
off by up to 8 ps. So the bench measures the ring's phase at each pulse from its own edges: the
last free edges before the pulse are carried past it, the first edge after the pulse's release is
compared with that prediction, and the null is the phase at which that correction is zero. Phase
errors, decisions and the PRC tables all use this phase, and drift only serves to aim a sweep.

Decisions too coarse for the null
---------------------------------

A sweep in steps of 4 ps placed the latch's flip only to within 2 ps, about 8 SKEW codes. A fine
sweep in 0.64 ps steps put the flip at 2.22 ps. The strong-arm outputs grow exponentially from a
difference proportional to the distance from the flip, so reading both bracketing decisions at the
same time after LCLK (the first time either reaches 0.1 V) and interpolating gave 2.20 ps from a
bracket 4.6 ps wide and 2.15 to 2.35 ps from brackets up to 5.7 ps. The bench interpolates that way
and needs only two decisions on either side of the flip.

Slip hidden by the wrapped phase
--------------------------------

At -3.23% detuning the phase error went past half a ring period and wrapped to +75 ps, with a
correction of +75 ps, which looked like a locked pulse with the wrong sign. Along each chirp the phase
error is now unwrapped from the pulses near the null, and each correction is taken in the ring cycle
nearest to its phase error. Locked still needs exactly N ring cycles in the period before the pulse.

Threshold offset of the wrong sign
----------------------------------

The mismatch check was written for delvtrand=+50 mV lowering an NMOS current. With the kit's
BSIM-CMG model it raises it, exactly as a gate 50 mV higher does, and the same holds for a PMOS.
The draw is symmetric, so the mismatch runs are unaffected, and the check now asserts the sign the
model has.

Cost of the whole top
---------------------

A ring run of the whole msc_top cost 18 CPU seconds a reference period on the shared machine. The
bench leaves out the charge pump, the output buffer and the divider, which take no part in injection
or detection, and puts their input loads on the nets they load. That run costs about 10 s a
reference period.
