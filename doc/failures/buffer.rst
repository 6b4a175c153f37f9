Buffer bench failures
=====================

The buffer bench runs the free ring into the output buffer and the ADC load over 20 mismatch seeds,
with the mismatch on every device of the netlist. These are the runs that did not work, all on the
schematic in development runs of ``python -m msc.bench buffer --corner C`` on 2026-12-22.

Operating point of mismatched dies at ff_cold
---------------------------------------------

At ff_cold seven of the 20 dies (seeds 5, 8, 9, 11, 13, 19 and 20) found no operating point at either
setting, from every start that ``msc.sim.other_starts`` tries, so the bench has no duty figure at that
corner and fails there. ngspice names the node xmsc.xrefbuf.ref_b, which is misleading. For seed 9 the
operating point solves once the mismatch is taken off the output buffer as a whole, but not when it is
taken off any single device of the buffer or off any other whole block. A start on the buffer's input, a
nodeset on the input and first output, and more iterations, gmin stepping or gear integration did not
help. We suspect the high-gain DC loop of the self-biased first stage (input tied to output through
2 Mohm). The next step is a DC-only deck of msc_outbuf with seed 9's offsets. The rows duty_low and
duty_high stay open for this corner.

Mismatch moves the ring off its bank
------------------------------------

With 10 mV of threshold offset on every device, the free-running frequency at fixed codes ran from 1.58
to 14.0 GHz over the 20 dies at tt, with VTOP from 0.32 to 0.51 V. Eight dies cannot cover 5.6 to
7.2 GHz at all. The inject bench keeps the bias and the DAC out of its mismatch, so it did not show this.
The bias's small reference device (Nref, 2 fins) and its mirror chain are the first place to look. This
is a finding for the bias and is on the open list.

Slow settling of the self-biased first stage
--------------------------------------------

The buffer's self-bias settles with a time constant of about 1.2 ns at tt and 2 ns at ss_hot, and started
with P1 at 0 it needed about 8 ns to come within 0.1% of duty. Each setting now gets a short start run
that measures the running means of P1 and VTOP, and the measured run starts the ring from them. Slow
dies (below 2 GHz) gave fewer than 2 cycles in a 1.25 ns window, so a slow die gets a start run four
times longer and every window holds at least 5 cycles. The halves of a die's window still differ by up
to 1.24% of duty at ss_hot and 1.45% at tt, and the error points low, so duty_min is probably 1 to 2%
pessimistic at ss_hot.
