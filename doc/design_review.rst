Design review
=============

The plan was reviewed before any circuit existed, a second set of cases came
from another reading of the plan after the first closed loop, and the detector
null calibration added after that loop was reviewed on its own. Each finding
below is kept with the case that showed it, its severity, what was done about
it, and the test or run that now covers it. "Not covered yet" means that the
part which would show the fault is not built, and the item is on the open list
(``signoff/pending``). The cases of the second set are numbered L1 to L6, so
that the numbers 11 to 18 stay with the review of the null calibration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Shorting P1 to P2 gives two lock points half a ring period apart, and
       the latch sign is reversed at one of them, so a start a quarter period
       off can lock with the tracking loop pushing the wrong way.
     - serious
     - The pulse forces the whole ring state (P3 low, P1 high, P2 low) and
       releases it, so there is one lock point a ring cycle.
     - Loop bench at typical: the run starts with the ring a quarter period
       early at the first pulse (``start_phase_ps``) and the DAC 2 LSB high,
       and ``locked`` needs the first decisions to push against that
       detuning. Other start phases and the other sign of detuning are not
       run yet.
   * - 2
     - A correction ratio of 0.3 to 0.7 on a quarter-period basin gives a
       lock range under the 1% row at N = 18.
     - serious
     - State forcing, lock range budgeted at 1.5% at N = 18 at the slow
       corner.
     - Not covered yet: the inject bench is not built.
   * - 3
     - Inverters in front of the latch switch 20 ps or more apart around the
       crossing, so the latch settles 5 to 10 ps off the null.
     - serious
     - The latch's own PMOS input pair takes the ring nodes directly, with
       no buffer (``spice/msc_latch.sp``).
     - Loop bench at typical (``static_phase_ps``). The latch bench over
       mismatch seeds is not built yet.
   * - 4
     - With 10 mV sigma on every device the latch offset alone is 1.6 to
       2.4 ps at three sigma.
     - serious
     - A 5-bit offset trim searched with both inputs on one node (CAL).
     - Not covered yet: the offset search logic and the mismatch seeds are
       not built.
   * - 5
     - The band search can end a whole band step off, beyond the DAC's
       reach.
     - serious
     - Band search in 64-cycle windows, a 9-bit DAC spanning 1.6 of the
       largest step.
     - Ring bench at all three corners (``dac_span``, ``band_overlap``). The
       logic bench is not built yet.
   * - 6
     - Proportional and integral steps sized without the latch gain give a
       tracking bandwidth of 8 to 30 MHz.
     - serious
     - Integral step of 1/256 LSB with 8 fraction bits, 1/4 LSB for the first
       cycles, proportional step near 0.05 MHz.
     - ``tests/rtl/tb_msc_accumulator.sv`` checks the steps. The tracking
       bandwidth needs the model, which is not built yet.
   * - 7
     - A 100-cycle loop run cannot settle a 0.3% preset detuning, and a run
       long enough takes about 75 minutes a corner.
     - serious
     - The run starts from a settled code with the DAC 2 LSB off and a
       quarter-period phase error. Its cost is measured first.
     - Loop bench (``cpu_seconds``), recorded in ``doc/cost.rst``.
   * - 8
     - A VDD inverter after the buffer's first stage sits off the middle of
       the 0 to VTOP swing and moves the duty cycle by 6 to 8%.
     - serious
     - The buffer's first stage is an AC-coupled inverter with resistive
       feedback, which switches at the mean of P1.
     - Until the buffer bench exists, the loop bench's duty figure at the ADC
       load (``duty_pct``). The buffer bench over seeds is not built yet.
   * - 9
     - A lock detector built on clean windows trips at N = 17, passes a slow
       slip and keeps LOCKED when the reference stops.
     - serious
     - Running sum of (count - N) with a bound of 2, watchdog on CLK_DIV.
     - Not covered yet: the lock detector is not built.
   * - 10
     - Faults aimed at the loop rows would rerun the transistor loop at three
       corners.
     - minor
     - Faults go on short benches.
     - Not covered yet: no fault is planted.

Cases from the first loop
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - At 1/256 LSB a decision, 100 cycles move the DAC by 0.4 LSB, so a run
       started 2 LSB off measures its own preset, and lock, static phase and
       spur can pass while the real loop drifts on.
     - serious
     - The loop run holds the 1/4 LSB gain for its first 48 decisions, and
       ``locked`` needs the decisions to have changed sign before the lock
       window.
     - Loop bench (``first_sign_change``).
   * - L2
     - Sampling P1 against P2 one stage delay before the pulse end puts the
       latch clock at the pulse start, so the pulse corrupts the decision.
     - serious
     - Partly fixed. The latch compares P1 against P3, whose crossing comes
       a stage delay before the P1 and P2 crossing. In the loop run at tt the
       latch still decides (about 13.5 ps after LCLK, from the latch bench)
       only about 8 ps before the pulse starts, not a full stage delay, so
       the case stays open.
     - Waveforms of the loop bench at tt; open item ``latch_pulse_margin``.
   * - L3
     - The band search with the DAC at its low code can leave the DAC near its
       bottom rail, with no room for drift or the 0.5% step.
     - serious
     - Still open: the band search runs with the DAC near code 96 when the
       sequencer is written.
     - Not covered yet: the sequencer and the step_hold case at the band
       boundary are not built.
   * - L4
     - One wrong early decision in the FREQ search cannot be undone, leaving
       up to 1.3% of detuning at N = 14.
     - serious
     - Still open: 128-cycle windows for all five bits when the sequencer is
       written.
     - Not covered yet: lock_time cases over starting phase are not built.
   * - L5
     - Mismatch in the latch clock's replica path is neither calibrated nor
       counted in the static phase figure.
     - serious
     - Still open: the figure must include pulsegen, inject and ring
       mismatch, and the SKEW search must be added.
     - Not covered yet: the mismatch seeds and the skew search are not
       built.
   * - L6
     - Lock range is measured at N = 16, although N = 18 is the worst case.
     - serious
     - Still open: the inject bench must run at N = 18 too and report the
       smaller range.
     - Not covered yet: the inject bench is not built.
