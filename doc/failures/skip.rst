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

Where the residual sits
-----------------------

Nearly all of the first reading comes from the first ring period after the release. At tt that period
was 0.87 ps shorter after a pulse than after a skipped edge, while the later periods of the window
differed by about 0.014 ps each. Read with the window starting 40 ps after the release, so that the
first ring edge (16 to 19 ps after the release) is left out, the same runs give -0.09 ps at tt,
-0.03 ps at ss_hot and -0.45 ps at ff_cold. At the release VTOP stood 26 to 80 mV higher than at the
same instant after a skipped edge, because Ncomp returned more charge than the fight took, and the ring
left the pulse fast. VTOP is a small node that settles within a ring period, so what matters is where
it stands when the ring is let go, and the charge return has to balance the fight at every corner.

Three designs were tried, each read at the three corners on the schematic in development runs of
2026-12-24.

Attempt 1, Ncomp resized
~~~~~~~~~~~~~~~~~~~~~~~~

Ncomp alone was made smaller, first to 80 fins and then to 53, with the skip part run on the band and
code of the 130-fin search.

=========  =========  =========  =========
Ncomp      tt         ss_hot     ff_cold
=========  =========  =========  =========
130 fins   -1.08 ps   -1.03 ps   -1.49 ps
80 fins    -0.34 ps   -0.14 ps   -0.75 ps
53 fins    +0.07 ps   +0.29 ps   -0.28 ps
=========  =========  =========  =========

The residual moves by 0.015 to 0.018 ps a fin at every corner, but by interpolation it crosses zero
near 71 fins at ss_hot, 58 at tt and 37 at ff_cold, so no single size brings the three corners much
closer than ±0.3 ps. The same decks run with a 0 V source at Ncomp's source showed why. At 53 fins
Ncomp returned 42.7 fC at ss_hot, 60.8 fC at tt and 92.4 fC at ff_cold, 2.2 times as much at ff_cold
as at ss_hot, while the charge that the pulse needs back (Ncomp's charge a fin times the fins of zero
residual) is 57, 67 and 64 fC at those corners. A PMOS switched fully on from VDD follows the process,
the temperature and VDD far more than that charge does.

Attempt 2, VTOP held by a capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.5 pF capacitor from VTOP to VSS in the ring, with Ncomp at 53 fins, read +1.98 ps at tt,
+8.07 ps at ss_hot and -0.03 ps at ff_cold. A stiff VTOP feeds the fight at full VTOP through the
whole pulse, so the pulse takes more charge, VTOP stood 40 mV (tt) and 71 mV (ss_hot) low at the
release, and the first ring period after a pulse at ss_hot ran 6.7 ps longer than after a skipped
edge. The capacitor also moved the free ring. The search chose band 5 code 181 at tt, band 3 code
382 at ss_hot and band 11 code 299 at ff_cold, and under the reference those settings ran at 156.58
and 156.51 ps at ss_hot and ff_cold against 156.05 and 156.04 ps before. A decoupling capacitor
would need a larger return and new ring bench figures. It was not kept, and the ring bench was not
run on it.

Attempt 3, charge return from a precharged capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Much of the return now comes from Ccr (180 fF), charged to VDD through Ncr_pre (8 fins, gated by
INJ_P) between pulses and emptied into VTOP through Ncr_dump (90 fins, gated by INJ_N) during the
pulse. Ccr (VDD - VTOP) hardly changes over the corners, because cap_scale falls where VDD - VTOP
rises, and Ncr_dump takes Ccr 69% (ss_hot), 81% (tt) and 92% (ff_cold) of the way down to VTOP before
the release. Ccr then gives 36.8, 41.6 and 45.4 fC, 1.23 times as much at ff_cold as at ss_hot. A
smaller Ncomp stays beside it and sets the total. Both parts are gated by the pulse, so a skipped edge
leaves VTOP alone, as before.

=================  =========  =========  =========
Return             tt         ss_hot     ff_cold
=================  =========  =========  =========
Ccr, Ncomp 15      +0.23 ps   +0.32 ps   +0.14 ps
Ccr, Ncomp 29      +0.01 ps   +0.10 ps   -0.19 ps
=================  =========  =========  =========

With Ncomp at 15 fins the three corners lay within 0.18 ps of each other, against 0.57 ps for Ncomp
alone at 53 fins, but every corner read slow. We think part of the charge that arrives early in the
pulse goes into the fight before the release. At 29 fins the residual is within 0.2 ps at the three
corners, and that circuit is kept.

The kept circuit
~~~~~~~~~~~~~~~~

=================================  ======================  ======================  ======================
Figure                             tt                      ss_hot                  ff_cold
=================================  ======================  ======================  ======================
skip_residual_signed_ps            +0.01                   +0.10                   -0.19
Ring period after pulse / skip     156.003 / 156.002 ps    156.202 / 156.196 ps    156.272 / 156.284 ps
Mean VTOP after pulse / skip       0.4175 / 0.4180 V       0.4180 / 0.4191 V       0.4132 / 0.4138 V
Free ring at N = 16                band 5, code 213,       band 2, code 127,       band 10, code 219,
                                   155.963 ps              156.049 ps              156.038 ps
=================================  ======================  ======================  ======================

The free ring's settings are those of the 130-fin circuit. Ncomp at 53 fins alone had moved ss_hot
to code 128, most likely because an off PMOS on VTOP leaks at 125 °C, and Ncr_dump brings that
leakage back.

The nominal null at N = 16 moved up the bank with the release. A SKEW sweep at zero drift after the
search (``injected.null_by_sweep`` over the bench's sweep codes, development runs of 2026-12-24 on the
schematic) gave:

=================================  =========  =========  =========
Circuit                            tt         ss_hot     ff_cold
=================================  =========  =========  =========
Ncomp 130 fins (before)            77.6       159.2      15.0
Ncomp 53 fins (attempt 1)          142.3      200.9      126.6
Ccr with Ncomp 29 fins (kept)      139.9      193.7      134.3
=================================  =========  =========  =========

The sweeps of the 130-fin circuit read higher than the clean-clone CI run of 48edbb8 (47.6 at tt, 126
at ss_hot and below the bank at ff_cold), whose search read the five settings of N = 14 to 18 one after
another in one deck, while these searches read N = 16 alone, as the bench's search now reads every
setting. With VTOP
no longer high at the release, the ring's first edge after it comes later (at tt 223.0 against
214.8 ps after the reference edge, at 53 fins), which moves the ring's crossing at the latch. The
three corners now lie within 60 codes of each other and inside the bank, but 7 to 66 codes above its
middle, which Clead can take back if the mismatch spread needs the room below.

Held bank plates and the skip's after-effect
--------------------------------------------

A PMOS of 100 nm length on every bank bit of the ring (1, 2, 4 and 8 fins for bits 0 to 3), gated by
the bit's BAND line, held each
open plate near VDD with a time constant of about 0.3 ns at tt and 0.6 ns at ss_hot. With it the skip's
after-effect at ff_cold grew from 0.214 ps (clean-clone CI run of 6fedc02) to 0.72 ps in the inject
bench (``python -m msc.bench inject --corner ff_cold``, schematic, 2026-12-24), against the 0.5 ps row.
The same search and skip run on copies of the netlist gave -0.025 ps with the holds left out and the
settled start of the decks kept, and 0.499 ps with the holds and without the settled start, so the
holds are the cause. A held plate relaxes toward VDD within a few hundred picoseconds of the pulse
that moved it, a memory that a pulsed and a skipped period do not share, while a floating plate only
divides the swing. The holds were taken out of the ring.
