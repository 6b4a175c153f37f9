The skip's after-effect
=======================

The skip read compares a period after a pulse with a period after a skipped edge, so anything that the
pulse leaves on the ring's period shifts the null that the skew servo settles on. The inject bench reads
it at zero drift on the N = 16 band and code (``inject.skip_part``): two free edges, three pulses, then
three blocks of a skipped edge and two pulses. Each period's ring period is the mean over the ring's
edges from the pulse's release to the next reference edge, and ``skip_residual_ps`` is N times the
difference between the periods after a pulse and those after a skipped edge.

The first reading, on the circuit of the clean-clone CI run of 48edbb8 (development runs of the skip
part alone on 2026-12-24, schematic):

=========  ===========  =================================  ================================
Corner     Residual     Ring period after pulse / skip      Mean VTOP after pulse / skip
=========  ===========  =================================  ================================
tt         -1.08 ps     155.917 / 155.985 ps               0.4185 / 0.4181 V
ss_hot     -1.03 ps     156.115 / 156.184 ps               0.4190 / 0.4192 V
ff_cold    -1.49 ps     156.184 / 156.257 ps               0.4144 / 0.4140 V
=========  ===========  =================================  ================================

A pulsed period runs fast, the opposite of the first null-calibrated loop, where the pulsed periods at
ff_cold ran slow. The charge return Ncomp was sized for a correction within 2 ps at zero drift, and it
puts back from VDD more charge than the stage 3 fight takes from VTOP, so VTOP sits higher through a
pulsed period at tt and ff_cold.
