================================
Managed-sampling-clock datasheet
================================

Design
======

Managed-sampling-clock is a 6.4 GHz injection-locked ring PLL that clocks a 6.4 GS/s ADC. It multiplies a
400 MHz reference by N = 14 to 18, which gives 5.6 to 7.2 GHz, and it runs on ASAP7 FinFETs at 0.7 V ±5%
from -40 to 125 °C. The analog part is a set of hand-written SPICE subcircuits for ngspice 45, and the
logic that starts and watches it is synthesisable SystemVerilog.

The oscillator is a three-stage starved inverter ring with a 4-bit capacitor bank. Every rising reference
edge becomes a pulse of about one stage delay that forces the ring into one fixed state, so one ring edge
in N is realigned each reference period and the ring's own noise builds up over one period at most. What
is left for a loop is the ring's free-running frequency, because the reference spur grows with the
detuning from N times the reference.

A strong-arm latch reads the ring (P2 against P1) just before each pulse. A fast ring reads EARLY and a
slow one LATE. Each decision drives a small charge pump into an RC on a trim device (the proportional
path) and steps an accumulator that sets a 9-bit current DAC (the integral path). The latch's null is
found on the running loop. The logic skips one pulse, reads the latch at the next edge and steps the
8-bit SKEW code of the latch clock, so no corner needs a hand-set delay.

The logic brings the ring onto frequency by a band search and a DAC search against a count of CLK_DIV
(the ring divided by 8), turns injection on, runs the skew servo and declares lock. Software reaches it
through a small synchronous register bus on CLK_REF.

Block diagram
-------------

::

    REF_IN ─► refbuf ─► pulsegen ─INJ─► inject ══╗ forces P1,P2,P3     ┌──► outbuf ─► CLK_ADC (20 fF)
                 │         │ LCLK (replica,      ▼                     │       │ TAP
                 │ CLK_REF │ SKEW bank)  ring (3 stages, 4-bit bank) ══╛       ▼
                 │         ▼                     ║       ▲ VTOP              tspc ÷8 ─► CLK_DIV
                 │      latch ◄════ P2,P1 ═══════╝       ├── main source ◄── bias
                 │         │ EARLY/LATE                  ├── fdac (9 bit)
                 │         ├─► chargepump ─► RC ─► trim ─┘
                 ▼         ▼ EARLY
      logic: sequencer, counter, accumulator, skew servo, lock detect, registers
             reads CLK_REF, CLK_DIV and EARLY, drives BAND, DAC, SKEW, OS, INJ_EN, CP_EN, EN and RST

Pins
====

The analog top level is the subcircuit ``msc_top`` in ``spice/msc_top.sp``. Every digital pin swings from
VSS to VDD. The pins marked "from the logic" are driven by ``msc_logic``, and CLK_REF, CLK_DIV and EARLY
are read by it.

==============  =================  ================================  ================================================
Pin             Direction          Domain and level                  Meaning
==============  =================  ================================  ================================================
REF_IN          input              400 MHz, full swing, edges up to  Reference. Testbenches drive it through 100 Ω
                                   60 ps                             with 50 ps edges and load it with 5 fF of wire.
CLK_REF         output, to the     400 MHz, VDD                      Squared reference from msc_refbuf. It clocks
                logic                                                the logic.
CLK_ADC         output             5.6 to 7.2 GHz, VDD               Sampling clock. It is specified into the ADC's
                                                                     20 fF and 5 fF of route.
CLK_DIV         output, to the     0.7 to 0.9 GHz in lock, VDD       Ring divided by 8 in msc_tspc, counted by the
                logic                                                logic.
EARLY           output, to the     CLK_REF. It settles after the     Latch decision, high for an early (fast) ring.
                logic              latch clock LCLK, whose delay
                                   behind the rising edge grows
                                   with SKEW, so at the slow corner
                                   later than 100 ps, and is
                                   captured on the falling edge.
LATE            output             as EARLY                          Complement of EARLY, used by the charge pump.
LCLK            output             CLK_REF, VDD                      Latch clock, brought out for testbenches only.
BAND0 to BAND3  input, from the    static, VDD                       Band of the ring's capacitor bank (BAND[3:0]).
                logic                                                Band 0 is the fastest.
D0 to D8        input, from the    CLK_REF rising edge, VDD          Code of the fine current DAC (DAC[8:0]).
                logic
SKEW0 to SKEW7  input, from the    CLK_REF falling edge, VDD         Delay code of the latch clock (SKEW[7:0]). A
                logic                                                higher code delays LCLK.
OS0 to OS4      input, from the    static, VDD                       Fixed offset trim of the latch (OS[4:0]).
                logic
INJ_EN          input, from the    CLK_REF falling edge, VDD         High fires the pulse at the next rising edge.
                logic
CP_EN           input, from the    CLK_REF rising edge, VDD          High enables the charge pump. Low holds the RC
                logic                                                at VMID.
EN              input, from the    static, VDD                       High turns on the bias.
                logic
RST             input, from the    static, VDD                       High holds the divider in reset.
                logic
VDD             supply             0.7 V ±5%                         Supply of every block.
VSS             supply             0 V                               Ground.
==============  =================  ================================  ================================================

The logic's top is ``msc_logic`` in ``rtl/msc_logic.sv``. Its outputs ``band``, ``dac``, ``skew``,
``os``, ``inj_en``, ``cp_en``, ``bias_en`` and ``div_rst`` connect to BAND, D, SKEW, OS, INJ_EN, CP_EN, EN
and RST of ``msc_top``. Its other ports face the chip.

===============  =========  ===========================  ==================================================
Port             Direction  Domain                       Meaning
===============  =========  ===========================  ==================================================
``clk_ref``      input      400 MHz                      CLK_REF of ``msc_top``
``clk_div``      input      constrained at 0.5 ns        CLK_DIV of ``msc_top``, counted in its own domain
``early``        input      CLK_REF                      EARLY of ``msc_top``, captured on the falling edge
``rst_n``        input      asynchronous assertion       Active-low reset. It is released in both clock
                                                         domains by two-flop synchronisers.
``addr[3:0]``    input      CLK_REF                      Register address
``wdata[15:0]``  input      CLK_REF                      Write data
``we``           input      CLK_REF                      Write enable, taken on the rising edge
``rdata[15:0]``  output     combinational from ``addr``  Read data
``locked``       output     CLK_REF                      Lock declared (STATUS.LOCKED). It drops at once
                                                         while CLK_REF is missing.
``fail``         output     CLK_REF                      The sequencer is in FAIL (STATUS.FAIL)
===============  =========  ===========================  ==================================================

.. include:: registers.rst

Start-up and modes
==================

Automatic start-up
------------------

After ``rst_n`` rises the sequencer starts on its own at N = 16, because ENABLE resets to 1. Software only
writes DIVIDE for another ratio and polls STATUS for LOCKED. The states are these (one cycle is one
reference period of 2.5 ns):

========  ====================================================================  ==============
State     What happens                                                          Cycles
========  ====================================================================  ==============
RESET     bias on, RC held at VMID, band 8, DAC 96, injection off, divider      32
          released 8 cycles before the end
BAND      successive approximation of the band against the target count         208
          N W / 8 in windows of W = 32, 32, 64 and 64 cycles
FREQ      DAC search from code 256 in overlapping steps of 128, 80, 48, 24      404
          and 12 codes
INJECT    injection, charge pump and accumulator on at the coarse gear          64
NULL      skew servo by skipped pulses, the gears shifting down from 1 to       at least 244
          1/32 LSB a decision
LOCK      lock gain of 1/256 LSB a decision, LOCKED after 64 cycles without     64
          a loss event
========  ====================================================================  ==============

The shortest sequence is 1016 cycles (2.54 µs). NULL stretches by 2 cycles for every SKEW code beyond
about 50 that the null needs, so a null 15 ps away locks after about 1074 cycles. The lock time row is
taken on the model around the RTL, over N = 14, 16 and 18, three counter phases, ring scales of 0.997 to
1.003 and null offsets of up to ±12.3 ps. ``doc/logic.rst`` describes the gears, the skip reads and the
DAC dither.

The C bring-up code in ``sw/`` (``doc/bringup_code.rst``) runs this sequence through the register map.
A start at N = 18 with the background servo on reads, for example:

.. code-block:: c

   msc_reset(&bus);                        /* ENABLE low, registers to their reset values */
   msc_set_divide(&bus, 18);               /* MSC_ERROR_DIVIDE_RANGE outside 14 to 18 */
   msc_start(&bus, true, true);            /* background servo on, restart on a loss */
   error = msc_wait_locked(&bus, 64, 32);  /* MSC_ERROR_TIMEOUT, or a FAIL code with its cause */
   msc_read_codes(&bus, &codes);           /* band, DAC and SKEW */

Manual mode
-----------

With CTRL.MANUAL set, BAND_SET, DAC_SET and SKEW_SET drive the band, DAC and SKEW outputs, and
CTRL.MANUAL_INJECT and CTRL.MANUAL_PUMP drive INJ_EN and CP_EN. The sequencer stays in IDLE with the bias
on and the divider running, so the ring can be measured at any code. SKEW_SET is also the code that the
null calibration starts from in the automatic sequence.

Background skew servo
---------------------

With CTRL.BACKGROUND set (the reset value) the skew servo keeps running in LOCK. One pulse in 256 is
skipped, its read is taken only while the last 64 normal decisions sum to within ±8, and SKEW steps only
after 8 net reads of one sign. This keeps the null through temperature drift, and a frequency step cannot
walk SKEW off it. A skip lets the ring run free for one more period, which adds to the random jitter
(see the jitter entry under "Figures"). The spur row is measured with SKEW held and no skips, and the
spur with the background servo on has not been simulated.

Loss of lock and FAIL
---------------------

The sequencer goes to FAIL, with injection and the charge pump off and the codes held, in these cases.
The cause is read from STATUS[7:6], and FAIL is left only by a write of CTRL with ENABLE set.

=====  ===============================================================================================
Cause  Condition
=====  ===============================================================================================
1      At the end of FREQ the DAC and the band are both on a rail, with the count off target in the
       same direction.
2      At the end of FREQ the DAC alone is on a rail with the count off target, or the accumulator
       rests on a rail for 64 cycles in INJECT or NULL.
3      SKEW reaches 0 or 255 in NULL or LOCK, as it will on a die whose null lies beyond the bank.
=====  ===============================================================================================

In LOCK a loss sets the sticky STATUS.LOSS bit and one cause bit:

======  ============================================================================================
Bit     Loss
======  ============================================================================================
9       The running sum of (CLK_DIV edges - N) over 8-cycle windows leaves ±2.
10      The accumulator rests on a rail for 64 cycles.
11      CLK_REF stops (CLK_DIV sees no CLK_REF edge for 16 of its cycles).
12      CLK_DIV stops (its count does not move for 4 reference cycles).
======  ============================================================================================

With CTRL.RESTART set a loss starts the sequence again from RESET. Without it the sequencer stays in LOCK,
drops LOCKED and declares it again after 64 cycles without a loss event. An accepted write of DIVIDE
while the sequencer runs also starts again from RESET.

Figures
=======

The sign-off corners are these. The wire loads move with the capacitors.

=========  =======  =======  ===========  ==========================
Corner     Process  VDD (V)  Temp. (°C)   Resistors and capacitors
=========  =======  =======  ===========  ==========================
tt         tt       0.700    25           nominal
ss_hot     ss       0.665    125          ×1.15
ff_cold    ff       0.735    -40          ×0.85
=========  =======  =======  ===========  ==========================

The table below is generated from a sign-off run (``make datasheet VALUES=... RUN="..."``). Its limits
are read from ``signoff/msc.toml`` and the locked limits that it includes, and a blank cell is a corner
at which the row is not specified. The source column says where a figure comes from. A schematic
figure is ngspice 45 on the SPICE subcircuits with estimated wire loads and no layout. A model figure
comes from the phase-domain model with parameters that the model bench measures on the schematic at the
same corner, or, in the logic rows, from the logic's RTL in Icarus around that model. A row named in
``doc/caveats.txt`` shows its caveat in place of "met", because its figure is known to fall short of
what the row limits.

.. include:: datasheet_figures.rst

A few entries need a word:

- Static phase is the loop's held drift plus the mean and three sigma of the detector residual over eight
  mismatch seeds, each read through its own latch at its own null. In the run of the table the loop bench
  printed 1.048 ps at tt and 3.051 ps at ff_cold, both bounds, because one die's null lay beyond the SKEW
  bank and its servo would rail holding 0.501 and 2.07 ps. It gave no figure at ss_hot, where the loop run
  was not locked. Sign-off's values file leaves out a row that gave no value at one of its corners, so the
  table shows the spur and static phase as not measured at every corner. The spur was -45.3 dBc at tt and
  -42.06 dBc at ff_cold in the same run.
- The SKEW span margin is negative at every corner (-53.84%, -43.98% and -66%, bounds). A die whose null
  lies beyond the bank ends in FAIL with cause 3, so the margin is a yield figure.
- The random jitter is understated. The estimate fits the drift-rate spectrum of the ring nodes and
  VTOP as white plus 1/f noise, and that fit misses VTOP's bias noise between about 0.1 and 30 MHz,
  where the bias core's noise reaches the main source through the VBP mirror and Cbp filters it only
  at the top of that range. The 0.904 ps of the table is therefore low, and the 2.5 ps stretch row is
  not shown to be met (``doc/jitter.rst``).
- The tracking bandwidth is the wider of the loop's transfer function and a fit to a simulated step of
  the model. At tt these gave 0.497 and 0.662 MHz (model).
- The logic's power, 0.817 mW at the typical library with 0.1 transitions a clock period on the data
  inputs, is the flow's estimate on the routed layout (``doc/flow.rst``). With the analog supply power
  at tt it gives 2.594 mW in all, against the goal of 11 mW.

Plots
=====

Each caption names the run that made its plot. None of the plots comes from the run of the table.

.. figure:: plots/tuning_tt.png

   Free-running frequency of the 16 bands against the DAC code at tt (schematic, ``make ring`` of
   2026-12-22). The shaded band is 5.6 to 7.2 GHz.

.. figure:: plots/lock_tt.png

   Closed loop on transistors at tt (schematic, ``make lock`` of 2026-12-22, on the circuit of that
   day). From the top: ring cycles in each reference period, the delay from the reference edge to the
   ADC clock edge, the DAC code, the SKEW code and the latch's decision. The shaded cycles are the window
   that the lock rule judges, and the 20 ps reference step follows it.

.. figure:: plots/phase_noise_tt.png

   Phase noise by source at tt, an estimate from simulated sensitivities and device noise (run of
   2026-12-22 on the schematic). It predates the weighting of VTOP's noise, and its fit misses VTOP's
   bias noise as the jitter entry under "Figures" describes (``doc/jitter.rst``).

.. figure:: plots/logic_layout.png

   The logic placed and routed by the kit's stock OpenROAD flow on the asap7 platform (``make flow-plot``
   on 2026-12-24): 3728 cells besides fill and taps, 496 µm² of cells on a die 38.8 µm square.

What was not verified
=====================

- There is no drawn analog layout on ASAP7. Every analog figure comes from the schematic with an
  estimated wire load of 0.15 fF on each local net (5 fF on REF_IN and on the route to the ADC), scaled
  with the corner's capacitors. How the margins move when the wire loads double is the subject of
  ``doc/wire_load.rst``.
- The kit's transistor models are predictive, so the figures describe the models and not a process.
- The kit's cell libraries are characterised at 0.63 V and 100 °C (slow), 0.7 V and 25 °C (typical) and
  0.77 V and 0 °C (fast). There is no Liberty at -40 or 125 °C, so the logic is not timed at the
  temperature ends of the specification.
- ngspice has no periodic noise analysis, and its devices are silent in a transient. Random jitter and
  phase noise are therefore estimates from simulated sensitivities (the ring's PPV) and device noise
  (.noise at frozen bias points), never a measured jitter (``doc/jitter.rst``).
- Mismatch is a threshold offset of 10 mV sigma on every device instance of the netlist that a bench is
  given. A device split into k instances averages to 10/√k mV, as a device of k times the area would by
  Pelgrom's law, and that is how we read the specification's mismatch. Static phase and the SKEW span
  margin take eight seeds with mismatch on pulsegen, inject, ring and latch, and the duty cycle takes 20
  seeds.
- In the run of the table the model bench printed five misses of its own check that the final SKEW
  lies within 2 codes of the model's null (model, three cases at tt and two at ss_hot, each 2.5 to 3.5
  codes off). Those cases still locked, and the check gates no row.

Every open item is listed in ``signoff/pending``. These rows were unmet in the run of the table, and
every figure is from the schematic:

===================  ============================================================================
Row                  Figure
===================  ============================================================================
skew_step            0.310 ps at ss_hot (at most 0.25 ps), 0.210 ps at tt and 0.154 ps at ff_cold
skew_span_margin     -53.84% at tt, -43.98% at ss_hot and -66% at ff_cold, bounds (at least 30%)
lock_corners         not locked at ss_hot: the fine gear's last four skip reads read one way
                     (``doc/failures/loop.rst``)
spur                 no figure at ss_hot (not locked), -45.3 dBc at tt and -42.06 dBc at ff_cold
static_phase         3.051 ps at ff_cold (a bound, one die beyond the bank, at most 3 ps), 1.048 ps
                     at tt, no figure at ss_hot (not locked)
===================  ============================================================================

The project's own open items in ``signoff/pending`` are these:

- The Gen-Adler function from the PPV gives no lock on the slow side, because the pulse resets the
  ring's state, which a linear PPV cannot describe (``doc/genadler.rst``).
- The jitter estimate's white-plus-1/f fit misses VTOP's bias noise between about 0.1 and 30 MHz, so
  the jitter figure is low (``doc/jitter.rst``).
- The tracking bandwidth of the transfer function and of the simulated step differ by more than the
  25% tolerance at tt and ff_cold (+33.3% at tt and +135.4% at ff_cold on the model in the run of the
  table).
- With mismatch on the bias mirrors and the main source, one die at ss_hot tops out at 6.96 GHz and
  seven at ff_cold stay above 5.6 GHz at the bottom setting (schematic, buffer bench runs of
  2026-12-23, ``doc/failures/buffer.rst``). The inject bench leaves the bias out of its mismatch.
- The SKEW bank's open plates still float (the ring's and the replica stages' band plates are tied).
- Only the ring bench has run at the crossings of the specification's ranges (``doc/crossings.rst``).
- CI takes longer than the 30-minute aim (``doc/cost.rst``).
- Some rows of the design review are not yet covered by a test or run (``doc/design_review.rst``).
