Design review
=============

The plan was reviewed before any circuit existed, a second set of cases came
from another reading of the plan after the first closed loop, and the detector
null calibration added after that loop was reviewed on its own, and then the
landed loop, logic and model were read again, and last the design as it
landed with the population of dies. Each finding
below is kept with the case that showed it, its severity, what was done about
it, and the test or run that now covers it. "Not covered yet" means that the
part which would show the fault is not built, and the item is on the open list
(``signoff/pending``). The cases of the second set are numbered L1 to L6, so
that the numbers 11 to 22 stay with the review of the null calibration.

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
       detuning. The logic bench runs every N from 8 phases of the ring and
       the divider and from free-running frequencies across the DAC span, on
       the loop model. Other start phases on transistors are not run yet.
   * - 2
     - A correction ratio of 0.3 to 0.7 on a quarter-period basin gives a
       lock range under the 1% row at N = 18.
     - serious
     - State forcing, lock range budgeted at 1.5% at N = 18 at the slow
       corner.
     - Inject bench at every corner (``lock_range_pct``, the smaller of N = 16
       at 6.4 GHz and N = 18 at 7.2 GHz, both signs).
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
     - First a 5-bit offset trim searched with both inputs on one node (CAL).
       That search is gone: the null calibration by skipped pulses takes up
       the latch offset together with the lead error and the replica
       mismatch, and OS[4:0] is a fixed register.
     - Inject bench: null code over 8 mismatch seeds at every corner
       (``null_sigma_codes``, ``skew_span_margin_pct``). Loop bench: the
       residual after calibration over 8 mismatch seeds
       (``static_phase_residual_3sigma_ps``, added into
       ``static_phase_ps``), from the period after a skipped pulse against
       the pulsed periods at zero drift; the latch's offset is common to
       both reads and cancels (``residual_offset_shift_ps``).
   * - 5
     - The band search can end a whole band step off, beyond the DAC's
       reach.
     - serious
     - Band search in 64-cycle windows, a 9-bit DAC spanning 1.6 of the
       largest step.
     - Ring bench at all three corners and at the crossings (``dac_span``,
       ``band_overlap``, ``doc/crossings.rst``). Logic bench cases
       ``boundary_low`` and ``boundary_high`` (target at either end of the
       band's DAC span) and the spread cases at every N.
   * - 6
     - Proportional and integral steps sized without the latch gain give a
       tracking bandwidth of 8 to 30 MHz.
     - serious
     - Integral step of 1/256 LSB with 8 fraction bits, 1/4 LSB for the first
       cycles, proportional step near 0.05 MHz.
     - ``tests/rtl/tb_msc_accumulator.sv`` checks the steps. The model
       bench gives the tracking bandwidth at every corner from the
       transfer function with the latch's measured noise and the
       accumulator's dither (0.50 MHz at tt), checked against a step of
       the model (``tracking_bw``).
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
     - The buffer bench over 20 mismatch seeds (``duty_low``,
       ``duty_high``): 47.7 to 51.1% at tt and 47.4 to 50.1% at ss_hot. At
       ff_cold seven dies find no operating point, so that corner is open
       (``doc/failures/buffer.rst``).
   * - 9
     - A lock detector built on clean windows trips at N = 17, passes a slow
       slip and keeps LOCKED when the reference stops.
     - serious
     - Running sum of (count - N) with a bound of 2, watchdogs on CLK_DIV and
       on CLK_REF (``rtl/msc_lock_detect.sv``).
     - Logic bench cases ``reference_stop`` and ``divided_stop``, and every N
       over 8 divider phases (no false loss in 256 cycles after lock). A slow
       slip is not run as a case of its own yet.
   * - 10
     - Faults aimed at the loop rows would rerun the transistor loop at three
       corners.
     - minor
     - Faults go on short benches.
     - The logic fault (``tests/faults/skip_read_to_accumulator.patch``) is
       aimed at the logic bench, which runs in about 80 CPU seconds.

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
     - The loop run tracks at 1 LSB and then 1/4 LSB a decision until cycle
       56, and ``locked`` needs the decisions to have changed sign before the
       lock window.
     - Loop bench (``first_sign_change``).
   * - L2
     - Sampling P1 against P2 one stage delay before the pulse end puts the
       latch clock at the pulse start, so the pulse corrupts the decision.
     - serious
     - The latch compares P2 against P1, whose crossing comes earlier in the
       cycle, and its margin before the pulse is a row of its own (at least
       5 ps at the null code, N = 18).
     - Inject bench at every corner (``latch_margin_ps``, row
       ``latch_margin``).
   * - L3
     - The band search with the DAC at its low code can leave the DAC near its
       bottom rail, with no room for drift or the 0.5% step.
     - serious
     - The band search runs with the DAC at code 96 (``msc_sequencer``).
     - Logic bench cases ``boundary_low`` and ``boundary_high``, which print
       the DAC's room on both sides. The model's step_hold row at a band
       boundary is not built yet.
   * - L4
     - One wrong early decision in the FREQ search cannot be undone, leaving
       up to 1.3% of detuning at N = 14.
     - serious
     - The DAC search takes overlapping steps (128, 80, 48, 24 and 12 codes),
       so a later step undoes a wrong early one, with 64-cycle windows and a
       last window of 128 cycles.
     - Logic bench cases ``freq_count_up`` and ``freq_count_down`` (one count
       forced off in the first window) and every N over 8 starting phases of
       the divider.
   * - L5
     - Mismatch in the latch clock's replica path is neither calibrated nor
       counted in the static phase figure.
     - serious
     - The null is calibrated on the running loop by skipped pulses, so the
       replica's mismatch is taken up with the rest of the detector offset.
     - Inject bench null codes over 8 seeds of every device
       (``null_sigma_codes``) and the span margin row; the loop bench's skew
       servo at every corner. The residual over seeds inside the loop bench
       is not run yet (``static_phase_latch_residual``).
   * - L6
     - Lock range is measured at N = 16, although N = 18 is the worst case.
     - serious
     - The inject bench runs N = 16 at 6.4 GHz and N = 18 at 7.2 GHz and
       reports the smaller range.
     - Inject bench at every corner (``lock_range_16_pct``,
       ``lock_range_18_pct``, ``lock_range_pct``).

Review of the detector null calibration
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 11
     - A skip read pushes the detector offset away from twice the drift
       while tracking holds it, so a SKEW servo faster than tracking runs to
       a rail (a 7-bit successive approximation on a 1 ps offset at tt).
     - serious
     - SKEW moves one code a skip read at most, with a skip every 2, 4, 16
       or 128 cycles by gear and a vote of 1, 2, 4 or 8 reads a step, so its
       slew stays below the tracking slew of every gear.
     - Logic bench case ``skip_fastest`` and every start-up case; the
       servo's own testbench (``make rtl-test-servo``); the loop bench's
       skew servo on transistors at every corner (``skip_first_sign_change``,
       ``skew_code_moved``). On transistors the skip reads lean
       LATE at every corner even after their turn, and a servo kept at its
       fast gear for 72 cycles walked SKEW past the dither point and lost
       lock at tt; that is open (``lock_corners``).
   * - 12
     - NULL cannot remove the 12.3 ps offset of ff_cold in 160 cycles, and
       INJECT cannot carry the accumulator 54 LSB at 1/4 LSB.
     - serious
     - INJECT tracks at 1 LSB, NULL starts at 1 LSB with a skip every 2
       cycles and stretches while SKEW still slews, then shifts to 1/4 and
       1/32 LSB.
     - Logic bench cases ``null_ffcold`` and ``null_mismatch_plus`` and
       ``_minus`` (15 ps), worst lock time ``lock_time_worst_us``. The
       model's lock_time row over corners is not built yet.
   * - 13
     - The loop run cannot show the skew servo settling at lock gain in 30
       minutes, and a two-run fallback holds at most one skip read.
     - medium
     - The loop run settles the skew servo at the fast gears (a skip every 2
       cycles at 1 LSB, then every 4 at 1/4 LSB) and holds SKEW for the lock
       window at lock gain.
     - Loop bench at every corner, CPU time recorded in ``doc/cost.rst``.
   * - 14
     - Once calibrated, LCLK sits on the sampled crossing, so SKEW cannot buy
       latch margin. P1 and P3 leave about 2 ps at the slowest corner with
       N = 18.
     - medium
     - The latch compares P2 with P1, and the margin is measured at the
       null code at N = 18.
     - Inject bench row ``latch_margin`` at every corner.
   * - 15
     - With the background servo on, a 0.5% frequency step makes every skip
       read take the step's sign, so SKEW walks off the null.
     - medium
     - A background skip read is taken only while the last 64 normal
       decisions sum to within 8, and eight net reads make one step.
     - Logic bench cases ``step_up`` and ``step_down`` with the background
       servo on (SKEW within 2 codes of the null).
   * - 16
     - FREQ at 64-cycle windows resolves 0.69% a count at N = 18, more than
       half of the 1% lock range.
     - minor
     - The last DAC step is counted over 128 cycles, and the residual is
       held to half the measured lock range.
     - ``tests/rtl/test_freq_search.py`` and the logic bench; the inject
       bench's lock range at N = 18.
   * - 17
     - The constant-gm bias current grows as 1/(µR²), so at ff, 0.665 V,
       125 °C with passives at 0.85 the lowest band starts at 6.93 GHz, and
       at ss, 0.665 V, -40 °C the ring bench stops at its operating point.
     - serious
     - A threshold-referenced bias whose current goes as 1/R and rises at
       ss, and a latch start state (with reruns from other starts) for the
       operating point at ss cold.
     - Ring bench at the three corners in CI and at the four crossings by
       ``make crossings`` (``doc/crossings.rst``, all met).
   * - 18
     - The skip read measures the free-running drift, while the pulse's
       VTOP dip stretches the periods after it, which sets a spur floor.
     - serious (raised from minor by the loop runs)
     - Most of the stretch came from the replica rails, fed from VTOP
       through 300 ohm, not from the pulse. The rails are now driven by
       source followers that track the mean of VTOP without drawing on it,
       a charge-return device in the injector gives back the charge of the
       third stage's fight, and Clead went to 2 fF to keep the nulls in the
       bank. VTOP decoupling made the spur worse (``doc/failures/loop.rst``).
       The spur went from about -23 dBc to -46.7, -47.1 and -39.4 dBc at
       tt, ss_hot and ff_cold. The vclk follower raised the SKEW step at
       ss_hot (finding 19).
     - ``spur`` at every corner in the loop bench.
   * - 19
     - With the latch clock's replica rail on a follower, the rail sits up
       to 41 mV under VTOP at ss_hot and recovers over several pulses after
       a jump of SKEW, so the bank's step grows.
     - serious
     - Not fixed. The SKEW table holds eight pulses a code and reads the
       last two (0.238 ps at tt). At ss_hot the settled step still read
       0.348 ps against 0.25 ps in a run of the table alone, and a stronger
       pull-up (0.294 ps) shrank the bank's span from 55 to 36 ps. Stepping
       one code at a time, as the loop does, showed an overshoot of 1.3 to
       2.5 ps at a major carry that decays over about five pulses and a
       settled step near 0.31 ps from code 63 to 64, a difference of the
       bank's bits (``doc/failures/inject_bench.rst``).
     - ``skew_step`` at every corner in the inject bench (open in
       ``signoff/pending``).
   * - 20
     - With 10 mV on every device whatever its size, the bias's single
       mirror devices and the ring's single main source moved the free
       ring from 1.58 to 14 GHz over 20 dies at tt, and eight dies could
       not cover 5.6 to 7.2 GHz.
     - serious
     - Npg, Nload, Nout, Nmn1, Nmn2, Nmp1 and Nref split into single-fin
       instances and the main source into 20 instances of 90 fins, same
       totals (``doc/failures/buffer.rst``). Every die at tt now covers the
       range. One die at ss_hot tops out at 6.96 GHz, and at ff_cold seven
       dies stay above 5.6 GHz at the bottom setting.
     - Buffer bench at every corner (the frequency of each die at both
       settings); ``bias_mismatch`` on the open list.
   * - 21
     - With the ring held still, the buffer's mismatch can leave TAP high,
       and with TAP and RST high the divider's precharge node has no DC
       path, so Q1 fought its reset device (about 100 uA at ff_cold) and
       seven dies at ff_cold found no operating point.
     - serious
     - The divider holds Y1 high through reset (Nyr1 from an inverted RST).
     - Buffer bench at ff_cold (every die on its first start).
   * - 22
     - The inject bench's mismatch seeds kept the nominal band and moved
       only the DAC, so four of the eight dies at tt ran on the DAC's rails
       up to 6.97 GHz, and their nulls were taken where the chip would
       never run.
     - serious
     - Each seed runs the bench's own band and code search before its null
       sweep (``doc/failures/inject_bench.rst``).
     - ``null_sigma_codes`` and ``skew_span_margin_pct`` in the inject
       bench at every corner.

Review of the landed loop, logic and model
------------------------------------------

Once the null-calibrated loop, the logic and the first model had landed, the
landed files were read again in three areas (the transistor benches and their
cost, the logic and its bench, the model), and the repaired plan was then read
once more. Those findings are numbered 23 to 44 here in the review's order,
because 19 to 22 already hold cases of the loop runs, and the review's lesser
points follow as 45 to 49. The loop and inject figures come from schematic
runs in CI, named where the review named them. The others were worked out from
the model code and the RTL and were not rerun. Where a row is not covered yet,
its fix column gives the plan's repair, and the open list holds it as
``review_not_covered``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - The inject bench's lock range gives each detuning of its chirp one
       pulse and accepts a quarter of the drift plus 3 ps, so at N = 18 a
       pulse that holds only 0.67% passes the 1.03% step.
     - serious
     - The plan holds each detuning for several pulses, judges the last one
       and prints the first lost detuning beside the range.
     - Not covered yet.
   * - 24
     - The lock rule needed 6 of the first 8 decisions to oppose the DAC
       preset, and at ss_hot (clean-clone CI run of e0b89ba) a loop holding
       16 cycles a period at -46.86 dBc had only 5, because the SKEW preset
       moves the turn.
     - serious
     - Every decision before the first sign change must oppose the combined
       preset error and the DAC must move towards its settled code
       (``turn_opposed``, ``dac_towards_settled`` in ``msc/lock_rule.py``).
     - ``tests/test_lock_rule.py`` on the recorded ss_hot case
       (``tests/cases/loop_ss_hot_today.txt``) and on a sequence that never
       turns; the loop bench at every corner in CI.
   * - 25
     - Spur and static phase were printed whenever the window held N cycles,
       so at ff_cold (e0b89ba) a run with ``locked`` 0 showed -39.76 dBc and
       2.479 ps as met.
     - serious
     - Both come from a locked run only, and an unlocked run prints neither,
       so its rows fail.
     - ``tests/test_lock_rule.py`` (``locked`` 0 gives no spur); the loop
       bench at every corner in CI.
   * - 26
     - Static phase left out the latch's offset. Each seed's residual was
       read at the ring's P2 - P1 crossing at 0 V, and the three sigma was
       taken about the seeds' own mean, which dropped the mean.
     - serious
     - ``msc/residual.py`` reads each seed's residual 2 d_s - d_p from that
       seed's own latch decisions around its own null, with mismatch on
       every device of pulsegen, inject, ring and latch, and static phase
       adds the mean and the three sigma. A seed whose turn is coarse or a
       bound, or whose free period has not settled, leaves static phase
       without a figure, so the row fails rather than reading low.
     - ``tests/test_residual.py``; the loop bench's residual figures in CI.
   * - 27
     - The latch margin is printed as a value when the null check did not
       turn (ff_cold), and decisions within 1 ps of the flip are left out,
       although in lock the latch works right there.
     - medium
     - The plan takes the margin at the decision nearest the flip and prints
       a sweep that did not turn as a bound.
     - Not covered yet.
   * - 28
     - EARLY was captured on the rising edge that launches it, so with a
       clock-tree insertion above about 30 ps the short paths took the
       current edge's decision and every read moved one edge earlier.
     - serious
     - One flop on the falling CLK_REF edge feeds every consumer
       (``rtl/msc_latch_port.sv``). EARLY's input delay is -min 30 ps and
       -max 400 ps, and the Gray bus from CLK_DIV is bounded at 500 ps.
     - ``tests/rtl/tb_msc_early_timing.sv`` by ``make rtl-test-early``
       (part of ``make rtl-test`` in CI), and the flow bench's hold and setup
       slack at the slow and fast libraries on the routed logic (flow_hold,
       flow_setup, in CI).
   * - 29
     - SKEW changed on the rising edge while the LCLK edge that it tunes
       passes about 40 ps later, so at a carry (127 to 128) the bank could
       hold any subset of its capacitors for that edge, up to 32 ps either
       way.
     - serious
     - SKEW and INJ_EN are launched on the falling CLK_REF edge.
     - ``tests/rtl/tb_msc_early_timing.sv`` by ``make rtl-test-early``
       (part of ``make rtl-test`` in CI).
   * - 30
     - Lock time and step hold at ss_hot and ff_cold run on tt-era
       parameters (a SKEW step of 0.2 ps, nulls of 12.3 ps, full
       realignment), which puts lock at ff_cold near 2.73 µs against 2.633
       printed.
     - serious
     - The plan takes the corner's own SKEW step, nulls with their
       three-sigma spread and correction table from that corner's inject
       circuit.
     - Not covered yet.
   * - 31
     - The ring and VTOP noise fit (white plus 1/f) misses the 0.1 to
       30 MHz points by about 6 in power, so the ring share reads 0.82 ps
       against an estimated 1.1 to 1.5 ps.
     - serious
     - The plan integrates the tabulated spectra averaged over the cycle's
       phases and drops the two-term fit.
     - Not covered yet.
   * - 32
     - The tracking source leaves out the DAC's one-code toggling in lock
       (0.64 ps of drift a code at tt), so its share reads 0.012 ps against
       an estimated 0.1 to 0.2 ps.
     - medium
     - The plan counts the toggling as a jitter source of its own.
     - Not covered yet.
   * - 33
     - The agreement row cannot fail on a tracking error. After a 20 ps
       reference step, removing the trim path moves the response by 0.02%
       of the step.
     - serious
     - The plan adds a frequency step (a forced DAC step of a few codes at
       gear 1) in the transistor loop and in the model.
     - Not covered yet.
   * - 34
     - The skip read carries the pulse's after-effect. At ff_cold the
       skip-read null lay more than 16 codes from the swept null, and the
       servo walked 16 codes without a turn.
     - serious
     - The charge return balances the fight at every corner and acts only
       with a pulse: a capacitor precharged to VDD between pulses and
       emptied into VTOP during the pulse, beside a smaller Ncomp, both
       gated with the forcing devices (``spice/msc_inject.sp``). A VTOP
       capacitor was tried and made the after-effect worse
       (doc/failures/skip.rst).
     - The inject bench's ``skip_residual`` row at every corner (at most
       0.5 ps) and ``tests/test_skip_residual.py``.
   * - 35
     - CI took 95 to 101 minutes on 8 cores against the 120 minutes past
       which a submission does not land, with the inject bench near 70 CPU
       minutes a corner.
     - serious
     - ``.ci/run`` prints the CI wall time and the sum of every bench's and
       fault's ``cpu_seconds``. The CI time is still above its aim.
     - Open, listed as ``ci_time``.
   * - 36
     - The lock window caught the tracking loop slewing. In the clean-clone
       CI run of bfc7bc1, 30 of 32 window decisions read EARLY at tt and
       ss_hot once skipping stopped, and the rule took that as dither.
     - serious
     - The window is settled only with an early share of 0.3 to 0.7 and the
       accumulator's whole value moving by less than 1/32 LSB across it
       (``window_settled``), so such a run now reads unlocked.
     - ``tests/test_lock_rule.py`` (the 30-of-32 EARLY window is not
       settled); the loop bench at every corner in CI.
   * - 37
     - The frequency-step agreement cannot see either tracking path, since
       reversing one moves the figure by under 0.5% or about 2.4% against
       a 20% limit.
     - serious
     - The plan compares the correction as a share of the model's, with the
       step at gear 1, and checks the trim path's sign and gain from the two
       pumped trim runs.
     - Not covered yet.
   * - 38
     - The proportional path moves the ring by 7.27 kHz a decision against a
       1.64 MHz DAC step at tt (model bench, clean-clone CI run of bfc7bc1),
       so in lock the dithered DAC parks half a code off and the 1/256 LSB
       integral walks there after a gear change.
     - medium
     - The lock gear takes over half-way between the codes that the last
       eight decisions drove (``rtl/msc_accumulator.sv``), the lock rule
       reads a window still walking as not settled, and static phase counts
       the half code. The proportional step's authority is not printed yet.
     - The takeover cases of ``tests/rtl/tb_msc_accumulator.sv`` (``make
       rtl-test``); ``tests/test_lock_rule.py``; the loop bench in CI.
   * - 39
     - Firing the pulse generator into a dummy on a skip acts on nothing,
       because its replicas run whatever INJ_EN is, so the after-effect
       stays at 1.6 to 4 ps at ff_cold.
     - serious
     - No dummy is driven from the pulse generator. A skipped edge leaves
       VTOP alone because both parts of the charge return are gated with
       the forcing devices (row 34).
     - As row 34.
   * - 40
     - The two-run fallback can never print spur or static phase, since ten
       cycles started in lock have no 32-cycle window and no preset to
       oppose.
     - serious
     - Spur and static phase come only from a locked run of the whole loop,
       which the loop bench runs at every corner. No rule for a run started
       in lock is written.
     - ``tests/test_lock_rule.py``; the loop bench at every corner in CI.
   * - 41
     - The turn criterion rejects a working loop. At ss_hot a SKEW preset of
       5 codes (1.75 ps) outweighs 2 LSB of DAC (1.22 ps), so a start 2 LSB
       low reads EARLY first and reports ``locked`` 0.
     - medium
     - The first decisions are judged against the combined preset error,
       the DAC's drift less the SKEW offset times its step.
     - ``tests/test_lock_rule.py`` (a start 2 LSB low with SKEW 5 codes
       high); the loop bench at every corner in CI.
   * - 42
     - The settled test was vacuous, since 32 decisions at 1/256 LSB move
       the value by at most exactly 1/8 LSB, and unreadable, with the
       fraction left out of the co-simulation.
     - medium
     - The fraction comes out of the co-simulation, and the whole value
       must move by less than 1/32 LSB across the window.
     - ``tests/test_lock_rule.py``; the loop bench at every corner in CI.
   * - 43
     - The static phase budget read 1.5 ps although its terms add to
       1.58 ps, which puts the spur budget near -40 dBc, or -38.3 dBc with
       the half code.
     - medium
     - The plan budgets the after-effect at 0.5 ps and counts the half code
       (0.34 ps), for 1.42 ps and a spur near -41 dBc.
     - Not covered yet.
   * - 44
     - Constraining SKEW and INJ_EN against the falling edge would check a
       falling-edge launch against a point 2.5 ns out, so an arrival 150 ps
       after a rising edge would pass.
     - minor
     - Their output delays stay against the rising edge
       (``rtl/msc_logic.sdc``), which gives them the 1.25 ns of the half
       period.
     - ``make rtl-test-early`` (part of ``make rtl-test`` in CI), and the
       flow bench's timing of the routed logic against ``rtl/msc_logic.sdc``
       (flow_setup, flow_hold, in CI).
   * - 45
     - The FREQ wrong-decision cases check only that the harness armed the
       extra edge.
     - minor
     - The plan asks the logic bench to show a wrong early decision undone.
     - Not covered yet.
   * - 46
     - The logic bench's step cases pass by construction on the stand-in
       injection table.
     - minor
     - The plan's repair of finding 30.
     - Not covered yet.
   * - 47
     - Gear 3's skip and vote parameters are never used, and the gear table
       in the logic's document differs from what runs.
     - minor
     - The plan names none.
     - Not covered yet.
   * - 48
     - FRACTION reads 0 in reset against 128 in the register map.
     - minor
     - The plan names none.
     - Not covered yet.
   * - 49
     - The missing-reference flag reaches LOCKED through logic across clock
       domains.
     - minor
     - The plan names none.
     - Not covered yet.

Doubled wire loads and the routed logic
---------------------------------------

The study of doubled wire loads (``doc/wire_load.rst``, every bench at every corner with
wire_scale = 2, runs of 2026-12-24) and the first routed layout of the logic (``doc/flow.rst``) gave
these findings. They are numbered on from row 49. None is mended yet, and the
open list holds the study's findings as ``wire_load_findings``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 50
     - With doubled wire loads the closed loop at ss_hot is not locked by the
       rule: the first decisions turn and the skip reads dither, but 31 of the
       window's 32 decisions read LATE and the accumulator moves by 0.117 LSB
       across it, so the integral path is still walking the DAC.
     - serious
     - Not mended, and no run has looked for the cause yet. The held drift
       there was -0.59 ps against -0.80 ps at wire_scale = 1.
     - ``make wire-load`` (loop bench at ss_hot, wire_scale = 2), outside CI.
   * - 51
     - With doubled wire loads the SKEW step grows at the carries (63 to 64,
       127 to 128, 191 to 192) to 0.62, 0.83 and 0.48 ps at tt, ss_hot and
       ff_cold, against 0.25 ps.
     - serious
     - Not mended. skew_step is open at wire_scale = 1 already. A fixed wire
       estimate on every bit's node, whatever its weight, is a likely cause
       that no run has checked yet.
     - Inject bench's skew_step (CI, wire_scale = 1); ``make wire-load``.
   * - 52
     - With doubled wire loads the skip part of the inject bench at ss_hot
       counts 17 ring cycles after the skipped edge, so skip_residual has no
       figure there.
     - serious
     - Not mended.
     - ``make wire-load`` (inject bench at ss_hot, wire_scale = 2).
   * - 53
     - With doubled wire loads the latch margin at ss_hot falls from 15.66 ps
       to 7.38 ps, still above the 5 ps row but with a quarter of its room.
     - medium
     - Not mended; the row is met.
     - Inject bench's latch_margin (CI); ``make wire-load``.
   * - 54
     - In the routed logic the worst setup path at the slow library runs from
       the CLK_DIV count through the missing-reference timeout to ``locked``
       and ``rdata[4]`` with no register between, and it is timed only by the
       500 ps crossing bound (51 ps to spare).
     - minor
     - Not changed. It keeps LOCKED falling while CLK_REF is stopped, the
       case that finding 49 questions.
     - Flow bench's setup slack (CI).

Review of the landed design
---------------------------

The design as landed at 40e2c3d was read again through a clean-clone CI run of it and loop runs outside
CI, then through its netlists for the population of dies, and the repaired plan was then worked through
by hand. Those findings are numbered 55 to 71 here in the review's order. The figures of rows 55, 56, 59
and 60 come from schematic runs in CI (the clean-clone run of 40e2c3d, 2026-12-24), those of rows 57, 58
and 61 and the single-block offsets of row 56 from schematic runs outside CI on the same day, and rows
62 to 71 rest on the netlists, a few short schematic decks and hand arithmetic, with 10 mV sigma of
threshold offset on every device wherever a figure covers dies. Where a row is not covered yet, its fix
column gives the plan's repair, and the open list holds it as ``review_not_covered``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Finding and failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 55
     - The block-run store was a cache shared between benches and between
       runs. The inject and loop benches printed the same mismatch nulls to
       the last digit (206.1, 114.9 and 148.3 codes for the first dies at
       tt) because one took the other's runs. The release run of f7e8049
       reused a store carried over from earlier runs, so it simulated only
       the decks missing from it.
     - serious
     - There is no store. Every bench simulates its own decks in its own
       run folder. The population of dies (searches, null sweeps, residual
       reads) belongs to the loop bench alone, which prints static phase,
       the SKEW span margin and the population's null spread. The inject
       bench keeps the lock range, the SKEW table and the skip residual.
     - The loop bench's nulls and population and the inject bench, both in
       CI. No test checks for sharing beyond the store being gone. In the
       clean-clone CI run of 738da72 the decks of the five simulating
       benches at tt were compared with their run folders' paths taken out,
       and no two benches held the same deck. The release run of 36012de
       ran from a fresh clone with nothing carried over (README).
   * - 56
     - The population's nulls lie on one side of the nominal die's. All 24
       nulls at N = 16 (eight dies at each corner) lay above the nominal
       null, by 79, 78 and 102 codes on average at tt, ss_hot and ff_cold,
       against one-sigma spreads of 54, 38 and 60 codes. With every offset
       at zero the seeded path gives the nominal null exactly, and offsets
       on the pulse generator alone moved it by +64 and +36 codes (tt,
       seeds 1 and 2).
     - serious
     - The plan finds the device groups with a one-sided response (offsets
       of each sign on one group at a time), makes the null independent of
       band and code by taking the latch clock and the pulse from one
       replica path, and centres the bank on the population.
     - Not covered yet.
   * - 57
     - The turn criterion followed the acquisition, not the preset. Loop
       runs started with the preset error of the other sign held N cycles a
       period with a settled window and dithering skip reads, yet the first
       judged decision read EARLY against a late combined preset error
       (+2.26 ps at tt, N = 16, and +1.34 ps at ff_cold, N = 18), so they
       reported ``locked`` 0.
     - medium
     - The direction of the first gear is judged after the acquisition's
       after-effect, from the DAC's side of its loaded value at the settled
       turn (``settled_turn`` and ``turned_on_preset_side`` in
       ``msc/lock_rule.py``).
     - ``tests/test_lock_rule.py`` on recorded loop runs at tt with the
       presets above and below their settled values, which pass, and with
       the tracking sign reversed, which must fail; the loop bench at every
       corner in CI.
   * - 58
     - The proportional path's sign is not held at every corner. A loop run
       at ff_cold, N = 18, stopped on its trim runs, because with the pump
       held LATE the trim gate still sat 44.7 uV above VMID (74.8 uV held
       EARLY), so the pump's own offset outweighs its signal.
     - serious
     - The plan balances the pump's up and down charges at every corner,
       sizes the proportional step against the DAC step within the
       tracking-bandwidth row, and prints the trim gain with its sign at
       every corner. A wrong sign is then a failed figure, not a crash.
     - Not covered yet.
   * - 59
     - A die whose null lay beyond the bank was counted as calibrated. At
       tt and ss_hot seed 8's null lay beyond code 255, yet its residual,
       read at code 255, entered static phase (1.198 ps at tt). On a chip
       its skew servo rails.
     - medium
     - Such a die enters static phase with the drift that its steady reads
       hold at the rail code, marked as a bound (``rail_drift`` in
       ``msc/residual.py``).
     - ``tests/test_residual.py`` (dies beyond the bank, static phase with
       a railed die); the loop bench's residual in CI.
   * - 60
     - CI took 98.5 minutes of wall time and 10.1 CPU-hours against the 120
       minutes past which nothing lands. The loop bench at ss_hot (5936 CPU
       s) set the length of the spec group, because its residual dies ran
       22 free reference periods while the ring's open bank plates floated
       and VBP and fg settled over 4 to 15 ns.
     - serious
     - In part. Every deck starts VTOP at its running mean from a short
       run of the same deck, and VBP and fg at that deck's operating point
       with VTOP held (``settled_start`` in ``msc/injected.py``,
       ``running_mean`` in ``msc/sim.py``), and the residual's dies then
       read after 11 free reference periods. A PMOS hold on each open
       bank plate was tried in the ring and in the pulse generator's
       replicas and not kept: in the ring it raised the skip's after-effect
       at ff_cold to 0.72 ps, in the replicas it put the null beyond the
       bank (``doc/failures/skip.rst``, ``doc/failures/inject_bench.rst``).
       The ring's open plates are now tied to their own nodes by a PMOS on
       the bit's BAND line, which settles the free period within 0.05% from
       the first nanosecond after a band change at every corner, and the
       dies read after 5 free reference periods with the reads moved off
       the INJ_EN edge (``doc/failures/ring.rst``, "Open bank plates tied
       to their nodes", ``make plate-drift``; ``doc/failures/residual.rst``).
       From the settled start the loop at ss_hot no longer locks within
       its run (``doc/failures/loop.rst``, row 61). The replica stages'
       open band plates are tied the same way, which stops them being
       pumped below VSS (``doc/failures/inject_bench.rst``, "Holds on the
       replicas' bank plates"); the SKEW bank's plates still float. CI
       wall time and CPU are still above 45 minutes and 14,400 s.
     - Open, listed as ``ci_time``, ``skew_bank_plates`` and
       ``lock_corners``. ``.ci/run`` prints the CI wall time and CPU, and
       ``doc/cost.rst`` holds the budget.
   * - 61
     - The lock gear can take over far from where the loop settles. In a
       loop run at ss_hot with N = 14 the first gear overshot, the skew
       servo held SKEW 5 codes above the swept null, and the lock gear
       started about 2.5 LSB from the settled code, so all 32 window
       decisions read LATE (3.37 MHz of held detuning) and the run was not
       locked. Gears change at fixed cycles whatever the decisions show.
     - serious
     - The plan changes gear once the present gear's decisions have
       balanced over a window, in the logic as the chip does it, and has
       the model reproduce the run at that corner and ratio.
     - Not covered yet. The loop bench at ss_hot, N = 16, is such a run:
       with the ring's plates tied its window balanced (early share
       0.531), but the four skip reads of the fine gear all read one way
       before SKEW was held (clean-clone CI run of 0f2e52c), and it stands
       on the open list as ``lock_corners``. Longer fixed schedules of the
       fine gears (122 and 146 cycles) locked ss_hot only at the cost of
       ff_cold, because the fine gears' skip reads carry the DAC's drift
       (``doc/failures/loop.rst``, "Longer fine gears at ss_hot").
   * - 62
     - The null's spread comes from the replica chains and their two supply
       followers, not the latch. At tt six devices give 7.9 ps (38 codes)
       one sigma, the vrep follower alone 5.43 ps for 10 mV, and the
       latch's input pair about 0.5 ps. About 17% of dies at ff_cold,
       N = 16, then fall below code 0 and about 6% at ss_hot, N = 14, above
       code 255, where the skew servo rails and the sequencer ends in FAIL.
     - serious
     - The plan feeds both chains from one follower split into instances,
       makes the stages before the lead common to both (row 66), draws the
       other replica devices as eight or more instances, and adds a coarse
       lead step for a die beyond the bank (row 69).
     - Not covered yet.
   * - 63
     - The fine DAC's carries open gaps under mismatch. D5 to D8 switch
       binary groups of single-instance 24-fin cells, and one cell moves by
       6.2 LSB for 10 mV, so the steps at 63 to 64, 127 to 128 and 255 to
       256 spread by about 11, 17 and 25 LSB one sigma, and nearly half come
       out negative. A Monte Carlo of the measured terms puts static phase
       over 3 ps for 7 to 8% of settings of die and N.
     - serious
     - The plan decodes D5 to D8 into 15 thermometer units, builds each
       unit and bits 2 to 4 from single-fin instances, puts offsets on every
       device of the netlist in the population runs, and gives the model
       the measured DAC (row 71 refines the decoding).
     - Not covered yet.
   * - 64
     - The SKEW bank's steps grow with the wire on its switch nodes. The
       0.15 fF wire is most of a small bit's switch-node capacitance, so
       doubled wire takes about 19% off bits 0 to 6 but 0.35% off bit 7,
       and 127 to 128 grows to about 2.8 LSB (0.59 ps computed at tt against
       the 0.62 ps of row 51). A carry through every bit also overshoots
       by 1.3 to 2.5 ps for about five reference periods.
     - serious
     - The plan builds the bank of four binary LSBs and 15 equal
       thermometer cells, so that wire and junction scale every weight
       alike, holds the off plates with a weak device, and gives the vclk
       follower headroom (row 68 revises the weights).
     - Not covered yet.
   * - 65
     - The ring current still spreads by 17.9% one sigma after the bias
       split, about 11 to 13.5% in frequency. N = 14 then fails for about a
       quarter of dies at ff_cold and N = 18 for 5 to 8% at ss_hot, and at
       the crossings close to 30% of dies would miss an end of the range.
       The sequencer ends such a die in FAIL with cause 1.
     - serious
     - The plan mirrors the main source and the DAC straight from the
       core's PMOS diode, runs the rest in strong inversion or degenerates
       it, and adds a small range step of the main source before FAIL
       (row 70 revises both).
     - Not covered yet.
   * - 66
     - A latch clock tapped after r1 cannot lead the pulse. The latch needs
       about 73.6 ps of lead at tt, N = 16, but after r1 the pulse has only
       r2 and r3 left (52 ps), and the LCLK branch still carries its SKEW
       stage, restorer and driver, so the latch would sample the pulse with
       a margin near -60 ps.
     - serious
     - The plan shares everything before the lead and builds the lead from
       normal-load replica stages drawn as eight or more instances, never
       from one slow stage like r1. The latch margin is measured at N = 18
       at ss_hot with wire_scale 1 and 2.
     - Not covered yet.
   * - 67
     - The CI budget could not serve a 2-core machine. The plan's figures
       added to 17,850 CPU s, 149 minutes on 2 cores against 120, and
       splitting the replica, DAC and SKEW devices into instances would take
       the top from about 455 to about 1100 devices, at 20 to 27 s a
       reference cycle.
     - serious
     - A group of k equal parallel instances is simulated as one device of
       the same total fins, with its offset drawn with 10 mV/√k
       (``msc/mismatch.py``, ``doc/mismatch_groups.rst``). The populations
       in CI hold eight dies, and twenty-die populations run as make targets
       outside CI (``make duty-population`` for the buffer). The jitter
       estimate stays in the model bench at tt, because the jitter limits
       name their figure ``model.jitter_ps``. CI CPU is still above the
       14,400 s cap.
     - ``tests/test_mismatch.py``; ``make mismatch-groups`` (grouped
       against split netlist at tt, outside CI). ``.ci/run`` prints the CI
       time and CPU, still open as ``ci_time``.
   * - 68
     - Fifteen SKEW cells and four LSBs miss the reach. With 0.25 ps steps
       the nominal nulls alone span 81 to 185 codes at tt, 147 to 246 at
       ss_hot and 21 to 110 at ff_cold, so the span margin reads about 13%
       with no mismatch. Doubled wire takes 21 to 6% off bits 0 to 3 but 3%
       off a cell, so the carry from 15 to 16 becomes 0.47 ps.
     - serious
     - The plan takes N and band out of the fine bank with a coarse lead
       bank preset from a table indexed by N and the band found, builds
       every fine weight from equal unit nets, and counts the span margin
       on the spread left after the coarse preset, with 30% to spare.
     - Not covered yet.
   * - 69
     - A coarse lead step taken at a rail breaks lock time. Gear 0 walks
       SKEW 254 cycles to a rail, and after a coarse step the skip reads
       keep their sign for about 25 cycles, so a rule that fails at a rail
       fails the die and one that steps again hunts. Handled correctly it
       still takes about 1323 cycles (3.31 µs) against 1200.
     - serious
     - The plan presets SKEW and the coarse lead from the table before
       NULL, loads SKEW on a coarse step with the code that keeps the total
       lead, ignores the rail until the skip reads change sign, and adds
       logic bench cases with a null beyond each end of the fine bank.
     - Not covered yet.
   * - 70
     - The main source's range step costs a second band search, and strong
       inversion does not fit (pmos_lvt at 125 °C needs 0.17 V to saturate,
       and the source has 0.247 V at ss_hot). About 4 to 7% of dies at
       ff_cold, N = 14, and 8 to 13% at ss_hot, N = 18, would need the step,
       and a second search takes lock to 1224 cycles (3.06 µs), 1628 in the
       landed RTL.
     - serious
     - The plan decides the range before the band search as its top bit (36
       to 68 cycles), draws Npg as 32 single-fin instances (4.3%), and takes
       the model's lock time over the population's frequency spread.
     - Not covered yet.
   * - 71
     - A fine DAC of thermometer units still has carries of about 1.75 LSB
       one sigma, so over twenty dies the largest step almost never stays
       under 2 LSB, and a die parked on a one-sigma carry holds 0.88 ps of
       half-code drift against 0.34 ps budgeted.
     - medium
     - The plan adds a unary fine segment of equal one-LSB cells spanning
       about 1.5 units, moves the units with hysteresis so that in lock the
       DAC toggles only between adjacent fine cells, and sets the row on the
       largest step that the loop can toggle across.
     - Not covered yet.
   * - 72
     - A pulse pins P1 and P3 both near VSS, and their difference can touch
       0 V again within a few mV, so the zero crossing of P1 - P3 counted
       one more ring edge. Mismatch seed 8 at tt (clean-clone CI run of
       738da72) and at ff_cold (development run of the loop bench with the
       plates tied) was marked unread for a ring slip that did not happen,
       and static phase had no figure there.
     - serious
     - Ring edges are falls of P1 - P3 from above 10% of VDD to below
       -10% (``measure.falls_with_hysteresis``), used by every injected
       deck and the searches (``doc/failures/residual.rst``).
     - ``tests/test_measure.py`` (a touch near 0 V on a sine, rises and
       falls, garbled input); the loop bench's population in CI.
   * - 73
     - INJ_EN rises inside the last free reference period of a residual
       read, and its edge kicks the ring's phase, so the free period and the
       settled check read 0.04 to 0.12 ps of drift that the ring did not
       have. Five of eight dies at ss_hot ran the retry and one stayed
       unread once the plates were tied.
     - medium
     - The free period and its settling are read over the two reference
       periods before the last free one (``residual.free_drift``).
     - ``tests/test_residual.py`` (a kick planted in the last free period
       leaves both alone, one in the period read moves the offset); the
       loop bench's population in CI.
   * - 74
     - EARLY was documented and constrained as settling 30 to 100 ps after
       CLK_REF, but it follows LCLK and settles later at the slow corner.
     - minor
     - Pin table, logic description and SDC corrected (-max 400 ps).
     - Not covered yet, no bench measures it.
