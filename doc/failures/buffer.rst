Buffer bench failures
=====================

The buffer bench runs the free ring into the output buffer and the ADC load over 20 mismatch seeds,
with the mismatch on every device of the netlist. These are the runs that did not work, all on the
schematic in development runs of ``python -m msc.bench buffer --corner C`` on 2026-12-22 and 2026-12-23.

Operating point of mismatched dies at ff_cold
---------------------------------------------

At ff_cold seven of the 20 dies (seeds 5, 8, 9, 11, 13, 19 and 20) found no operating point at either
setting, from every start that ``msc.sim.other_starts`` tries, so the bench had no duty figure at that
corner. ngspice named the node xmsc.xrefbuf.ref_b, which is misleading, since by then every node was NaN.
Taking the mismatch off the whole output buffer made seed 9 solve, and a start on the buffer's input, a
nodeset on its first output, more iterations, gmin stepping and gear integration did not help.

The buffer itself is sound. A DC deck of msc_outbuf alone with each seed's offsets solves on every one
of the 20 dies. What the mismatch decides is the static level of TAP. The ring is held still by its
``.ic`` during the operating point, so the buffer's second stage sits at the self-bias point of the first,
where its own offset drives it to either rail. On nine dies TAP came out high, and the seven failing dies
are among them (seeds 3 and 12 were the other two, and their measured runs needed other starts).

With TAP and RST both high the divider's precharge node Y1 has no DC path, because Npy1 and Nnx1 are
both off. It leaks low, Npq1 turns on and drives Q1 against the reset device Nnr1. A DC deck of msc_tspc
alone at ff_cold shows it.

============  ==========  =========  =============
TAP           Y1 (V)      Q1 (V)     supply (uA)
============  ==========  =========  =============
low           0.735       0.000      0.0002
high          0.051       0.535      100
============  ==========  =========  =============

In the whole deck ngspice did not find this state. With Y1 started at VDD, as it is whenever TAP runs,
seed 9 solved, and so did a trial divider with a keeper on Y1. The buffer bench now starts Y1 at VDD. The
divider's reset did not hold with its clock stopped high, which wasted about 100 uA at ff_cold whenever
the ring stopped with RST asserted, so msc_tspc now holds Y1 high through reset (Nyr1, from an inverted
RST). With it the bench at ff_cold gave 48.28 to 50.76% over the 20 dies with every measured run on its
first start (``python -m msc.bench buffer --corner ff_cold``, 2026-12-23, 981 CPU s).

The operating point at ff_cold still depends on small details of the start. With the draws of the split
bias (next section) seed 4, whose TAP is low, failed with Y1 started and solved without it. The first try
let that run fall back to the starts of ``msc.sim``, which leave the coupling capacitor at its operating
point instead of its running level, and it read 55.5% of duty against 48.5 to 50.3% for every other die.
A measured run now keeps its ring start and tries the deck with and without the Y1 start only, so a die
that fails both fails the bench. Seed 4 then read 50.15%, and the bench gives 48.51 to 50.29% over the 20
dies at ff_cold.

Mismatch moves the ring off its bank
------------------------------------

With 10 mV of threshold offset on every device, the free-running frequency at fixed codes ran from 1.58
to 14.0 GHz over the 20 dies at tt, and eight dies could not cover 5.6 to 7.2 GHz at all. The bias's
mirrors and the main source run near weak inversion, and each was a single instance, so one device's
10 mV offset moved the whole ring current. A DC deck of msc_bias with the main source and the DAC held at
VTOP = 0.43 V gives the change of the ring current for 10 mV on one device.

==============================  ===========================
Device                          Ring current for 10 mV (%)
==============================  ===========================
Npg (8 fins)                    -24.2
Nmn1 (8 fins)                   -23.8
Nmn2 (8 fins)                   +22.6
Nmp1 (8 fins)                   -18.8
Nsrc (1800 fins)                +18.1
Nout (8 fins)                   +17.8
Nload (8 fins)                  +5.1
Nref (2 fins)                   -4.1
Nfol (32 fins)                  +0.2
==============================  ===========================

Over the 20 seeds this DC current predicts the measured frequency as f proportional to I^0.65 with a
residual of 1.8%, so we used it to size the split. Every device of the table but Nfol is now split into
separate instances of the same total fins, single fins in the bias and 20 instances of 90 fins for Nsrc.
The nominal current is unchanged (1.8781 mA at code 0 and 2.2719 mA at code 511, tt). The DAC's unit
cells were left whole, because the DAC carries at most 17% of the current and the spread of the DC
current over dies is about the same at code 0 and 511.

=====================================  =============  =============
tt, 20 dies                            before         after
=====================================  =============  =============
DC current at code 511, sigma of ln I  0.497          0.168
nominal, band 15, code 0 (GHz)         3.917          3.918
nominal, band 0, code 511 (GHz)        9.291          9.298
band 15, code 0 (GHz)                  1.58 to 6.50   3.04 to 4.87
band 0, code 511 (GHz)                 4.19 to 14.02  7.48 to 11.24
dies not covering 5.6 to 7.2 GHz       8              none
=====================================  =============  =============

The frequencies come from the buffer bench at tt, before and after the split. The slowest die (seed 14)
reaches 7.48 GHz at band 0, code 511, which is 4% above 7.2 GHz.

The split leaves single fins, so the same total fins cannot average further. The largest terms left are
Npg, Nmn1 and Nmn2 at about 8% each, and the other corners have less room.

=========  ======================  ======================  ====================================
Corner     band 15, code 0 (GHz)   top setting (GHz)       dies short of 5.6 or 7.2 GHz
=========  ======================  ======================  ====================================
tt         3.04 to 4.87 (3.918)    7.48 to 11.24 (9.298)   none
ss_hot     2.78 to 3.81 (3.270)    6.96 to 9.02 (7.959)    seed 14 tops out at 6.96 GHz
ff_cold    3.56 to 6.62 (5.020)    not run                 seven dies stay above 5.6 GHz
=========  ======================  ======================  ====================================

The top setting is band 0 at code 511, and nominal values are in parentheses. At ff_cold the bench runs
band 15 at both codes, so the top of the range was not measured there. The nominal bottom of the range at
ff_cold is only 11% below 5.6 GHz. Seeds 9 and 17 cannot go below 6.62 and 6.43 GHz, so they cannot
reach 6.4 GHz at all.

More margin needs more instances at the same current density, which raises the bias current. Scaling the
core and the output mirrors by M with Rs divided by M keeps the nominal current (2.2720 mA at code 511, tt)
and gives these spreads of the DC current (sigma of ln I over the 20 seeds, code 511).

==================================  ======  =======
Bias                                tt      ff_cold
==================================  ======  =======
single instances (before)           0.497   0.615
split, same fins (now)              0.168   0.208
split, M = 2                        0.110   0.134
split, M = 4                        0.089   0.111
==================================  ======  =======

Even at M = 4 the ff_cold dies would not all reach 5.6 GHz, so the band plan needs more room at the
bottom at ff_cold as well. The split costs simulation time, since the netlist has 62 more transistors.
A 1.3 ns free-running deck at tt took 8.1 s of CPU against 6.5 s before.

Slow settling of the self-biased first stage
--------------------------------------------

The buffer's self-bias settles with a time constant of about 1.2 ns at tt and 2 ns at ss_hot, and started
with P1 at 0 it needed about 8 ns to come within 0.1% of duty. Each setting now gets a short start run
that measures the running means of P1 and VTOP, and the measured run starts the ring from them. Slow
dies (below 2 GHz) gave fewer than 2 cycles in a 1.25 ns window, so a slow die gets a start run four
times longer and every window holds at least 5 cycles. The halves of a die's window still differ by up
to 1.24% of duty at ss_hot and 1.45% at tt, and the error points low, so duty_min is probably 1 to 2%
pessimistic at ss_hot.
