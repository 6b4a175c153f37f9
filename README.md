# managed-sampling-clock

Managed-sampling-clock is a 6.4 GHz injection-locked ring PLL that clocks a 6.4 GS/s ADC. It is analog IP on
ASAP7 FinFETs at 0.7 V ±5% from -40 to 125 °C, written as hand-made SPICE subcircuits for ngspice 45 and
synthesisable SystemVerilog. Every rising edge of a 400 MHz reference becomes a short pulse that forces a
three-stage ring into one state, so one ring edge in N is realigned each reference period and the ring's own
noise builds up over one period at most. What is left for a loop is the ring's free-running frequency: a
strong-arm latch reads the ring just before each pulse, and its decision drives a small charge pump into the
ring's trim device (proportional path) and an accumulator that sets a 9-bit current DAC (integral path).
The latch's null is found on the running loop: the logic skips one pulse, reads the latch at the next edge
and steps the 8-bit SKEW code of the latch clock, so no corner needs a hand-set delay. Divide ratios of 14
to 18 give 5.6 to 7.2 GHz.

```
 REF_IN ─► refbuf ─► pulsegen ─INJ─► inject ══╗ forces P1,P2,P3     ┌──► outbuf ─► CLK_ADC (20 fF)
                        │ LCLK (replica)      ▼                     │       │ TAP
                        ▼            ring (3 stages, 4-bit bank) ═══╡       ▼
     SKEW[7:0] ───► latch ◄════ P2,P1 ═══╝  ▲ VTOP                │     tspc ÷8 ─► CLK_DIV
                        │ EARLY/LATE          ├── main source ◄── bias
            ┌───────────┴──────────┐          ├── fdac (9 bit) ◄── DAC[8:0] ┐
            ▼                      ▼          │                             │
        chargepump ─► RC ─► trim ──┘          │                             │
   logic (rtl/): sequencer, counter, accumulator, skew servo, lock detect, registers ◄── EARLY, CLK_REF, CLK_DIV
```

## Results

Every transistor figure below is from the schematics (no layout exists for an ASAP7 analog block),
simulated in ngspice 45 by `signoff run signoff/msc.toml` in the clean-clone CI run of commit 574751e on
2026-12-25 (`bash .ci/run`), read from each bench's printed lines. Model figures come from the
phase-domain model with parameters that the model bench measures on the schematic at the same corner.
Random jitter is an estimate from simulated sensitivities (the ring's PPV) and device noise (.noise),
never a measured jitter, because ngspice's transient is noiseless. Static phase depends on the
mismatch of 10 mV sigma of threshold on every device of pulsegen, inject, ring and latch over eight
seeds of the sign-off run, and so do the SKEW span margin's seeds, the population's null spread and the
duty cycle over the buffer's eight seeds.

| Row | Bench | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band (GHz) | ring | at most 5.6 | 3.920 | 3.260 | 5.056 | met |
| Highest frequency of the highest band (GHz) | ring | at least 7.2 | 9.219 | 7.856 | 11.169 | met |
| Least overlap of adjacent bands (band steps) | ring | at least 0.2 | 0.951 | 0.672 | 1.300 | met |
| Least DAC span (band steps) | ring | at least 1.2 | 1.951 | 1.672 | 2.300 | met |
| Injection lock range, smaller side of N = 16 and 18 (%) | inject | at least 1 | 2.389 | 2.389 | 2.389 | met |
| Largest SKEW step (ps) | inject | at most 0.25 | 0.210 | 0.310 | 0.154 | missed at ss_hot, open |
| Skip's after-effect, pulsed against skipped period (ps) | inject | at most 0.5 | 0.038 | 0.038 | 0.012 | met |
| SKEW span margin over the nulls (%) | loop | at least 30 | -53.84 (bound) | -43.98 (bound) | -66 (bound) | missed, open |
| Latch margin before the pulse, N = 18 (ps) | loop | at least 5 | 31.12 | 14.40 | 35.37 | met |
| Skipped pulse clean (1 is clean) | loop | at least 1 | 1 | 1 | 1 | met |
| Closed loop locked at typical and at every corner (1 is locked) | loop | at least 1 | 1 | 0 | 1 | missed at ss_hot, open |
| Reference spur at CLK_ADC (dBc) | loop | at most -35 | -45.3 | no figure (not locked) | -42.06 | open |
| Static phase error, held drift plus mean and 3 sigma of the residual over 8 seeds (ps) | loop | at most 3 | 1.048 (bound) | no figure (not locked) | 3.051 (bound) | missed at ss_hot and ff_cold, open |
| Model against transistors on a 20 ps reference step (%) | loop | at most 20 | 5.345 | 5.045 | 5.607 | met |
| Analog supply power in lock (mW) | loop | at most 11 | 1.777 | 1.481 | 2.198 | met |
| Duty cycle at the ADC load over 8 seeds, least and greatest (%) | buffer | 45 to 55 | 47.74, 50.38 | 46.84, 49.36 | 48.16, 50.84 | met |
| Random jitter, 10 kHz to 200 MHz, servo off and on (ps, model estimate) | model | at most 3, stretch 2.5 | 0.904, 0.907 | | | understated, because the estimate's white-plus-1/f fit misses VTOP's bias noise between about 0.1 and 30 MHz, so the stretch row is not shown to be met |
| Lock time from reset, worst of N = 14, 16, 18 (us, model) | model | at most 3 | 2.643 | 2.647 | 2.638 | met |
| Lock held through a 0.5% step, both signs (model) | model | 1 | 1 | 1 | 1 | met |
| Tracking bandwidth (MHz, model) | model | at most 4 | 0.662 | 0.450 | 1.173 | met |
| Logic bench failures, lock cases, FAIL flagged, outputs unknown after reset | logic | 0, 5, 1, 0 | 0, 5, 1, 0 | | | met |
| Violations of the routed logic | flow | at most 0 | 0 | | | met |
| Worst setup slack at the slow and fast libraries, 5% derate (ns) | flow | at least 0 | 0.0659 | | | met |
| Worst hold slack at the slow and fast libraries, 5% derate (ns) | flow | at least 0 | 0.0218 | | | met |
| Derate applied by the flow, early and late (%) | flow | at least 5 | 5 | | | met |
| Power of the routed logic at the typical library (mW, stretch) | flow | no limit | 0.817 | | | printed |
| Total power, analog at tt and the logic (mW, goal) | loop, flow | at most 11 | 2.594 | | | met |

The loop runs are judged by the lock rule of `msc/lock_rule.py`: exactly 16 ring cycles in every period
of the 32-cycle window, a steady correction, decisions alternating with the accumulator's whole value
still, the first gear turning on the preset's side after the acquisition's after-effect, and skip reads
that changed sign before SKEW was held. Every injected-ring deck now starts VTOP at its running mean from
a short run of the same deck, so that the operating point puts the slow bias and filter nodes near their
running values (`settled_start` in `msc/injected.py`; the ring's free period after a band change is in
doc/failures/ring.rst). From that start the loop locks at tt and ff_cold (skip reads changing sign at the
29th and 17th read, SKEW 6 and 0 codes from its preset). At ss_hot every part of the lock rule holds but
the last: the skip reads changed sign at the 29th read and SKEW came to 0.4 codes from the swept null,
but the last four skip reads before SKEW was held all read one way, so the servo was still walking and
the run is not locked and gives no spur or static phase there. Two longer schedules of the fine gears
each lost another corner, because the fine gears' skip reads follow the DAC's drift (doc/failures/loop.rst). The ring's open
bank plates are tied to their own nodes by a PMOS on the bit's BAND line, so its free period settles
within 0.05% from the first nanosecond after a band change at every corner (doc/failures/ring.rst), and
the pulse generator's replica stages have the same ties, which keep their open plates from being pumped
below VSS (doc/failures/inject_bench.rst). The SKEW bank's plates still float. The
loop bench alone simulates the population of eight mismatch dies (searches, null sweeps and residual
reads), and every die now reads after five free reference periods. Every die was read at every corner,
but seed 4's null lies beyond code 255 at every corner, so its servo would rail, and static phase,
counted with the drift that die holds there, is a bound: 1.048 ps at tt and 3.051 ps at ff_cold, past
the limit (doc/failures/residual.rst). Until 574751e sign-off runs drew every group of parallel
instances with the full 10 mV, because the netlist that sign-off hands a bench carries no comments
(doc/mismatch_groups.rst), so every population figure of an earlier CI run overstates the mismatch of
those devices. Twenty
dies at tt (`make population`, a development run of 0f2e52c, before the replica ties) put the nulls of two dies below code
0, and their railed servos would take static phase to about 3.18 ps, so the bank's reach stays open
(doc/failures/residual.rst, "Twenty dies at tt"). Ring
edges are counted with hysteresis, because a pulse pins P1 and P3 near VSS where their difference
touched 0 V again and counted as a slip that the ring never made (doc/failures/residual.rst).
The charge return balances the stage 3 fight at every corner and acts only with a pulse, so a skipped
edge leaves the ring's period as a pulsed one does (doc/failures/skip.rst). The logic
goes through the kit's stock OpenROAD flow (doc/flow.rst), and the C bring-up code runs register by
register against the logic's RTL and the model (doc/bringup_code.rst). With doubled wire loads the loop
at ss_hot does not settle and the SKEW step grows at the carries (doc/wire_load.rst), which stays open.
The Gen-Adler function from the ring's PPV does
not reproduce the transient lock range (doc/genadler.rst, `make genadler`). `signoff/pending` lists every
open item with its figure, and "(bound)" marks a margin taken with a null beyond the bank. CPU times are
in `doc/cost.rst`.

`signoff run signoff/msc.toml --release` ran on commit c9a9413 on 2026-12-25 in a fresh clone after
`make all`, with nothing carried over: 56.4 minutes of wall time and 379 CPU-minutes. It ended SIGNOFF
FAIL, not signed off. The lock check, the power goal (2.591 mW) and the four faults passed, and the spec
group passed 25 of its 30 items. lock_corners, spur, static_phase, skew_step and skew_span_margin failed,
with every row's value at every corner the same as in the clean-clone CI run of 0f2e52c above (the
commits between change only the README, doc/ and the open list's reasons), and all five are open items,
which a release does not allow. That run predates the replica stages' plate ties and the groups' draws
in sign-off runs, and the release has not been run again since.

![Lock transient at tt](doc/plots/lock_tt.png)

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

## Using it

Two commands on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lock` | Builds the logic, runs the loop bench at the typical corner (the closed loop on transistors with the detector residual over eight mismatch seeds beside it, about 35 minutes with four ngspice runs at a time), prints its figures and writes the lock transient to `doc/plots/lock_tt.png` (`CORNER=ss_hot` for another corner). |
| `make test` | Runs the unit tests (pytest), the Icarus testbenches of the logic (RTL and gate level), the synthesis check, the C bring-up code against the logic's RTL and the model, and `signoff run signoff/msc.toml` whole. |

`bash .ci/run` does what CI does: it installs what is missing, builds everything from source and calls
`make test`. `make ring` runs the ring bench at one corner, `make crossings` the ring bench at the
crossings of `bench/crossings.toml` (`doc/crossings.rst`), `make logic` the logic bench, and `make bringup`
the closed loop on the behavioural stand-ins of `bench/bringup/`. `make model-bench`, `make duty`,
`make jitter`, `make ppv` and `make genadler` run the model bench, the buffer bench, the jitter estimate,
the PPV and the Gen-Adler lock range beside the transient's (outside CI) at one corner (`CORNER=tt` by default).
`make flow` runs the logic through the kit's stock OpenROAD flow (`doc/flow.rst`) and `make flow-plot`
also draws its layout, `make bringup-code-test` runs the C bring-up code (`doc/bringup_code.rst`),
`make wire-load` runs every bench at every corner with doubled wire loads (`doc/wire_load.rst`),
`make population` the loop bench's population of twenty mismatch dies alone and `make duty-population`
the buffer's, `make plate-drift` the study of the ring's free period after a band change
(`doc/failures/ring.rst`), and
`make datasheet VALUES=... RUN="..."` writes the datasheet's figure table from a sign-off run's values.

The project needs these tools on the machine: ngspice 45 with XSPICE and its Icarus bridge (`ivlng`),
Icarus Verilog 13, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's
Python module (`$PYTHON_EXE`, for the layout plot only), gcc, Python 3.11 (the venv in `build/venv` gets NumPy, SciPy,
Matplotlib, pytest and cocotb from `requirements.txt`), the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While rows of the
specification are still open, the run ends SIGNOFF OPEN, and every open item is listed with its reason in
`signoff/pending`, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, with the reason for each size beside the device; `msc_top.sp` connects them. |
| `rtl/` | The logic (`msc_logic` and its modules, register map in `doc/registers.rst`) and the co-simulation wrappers. |
| `msc/` | One module a bench (ring, inject, loop, buffer, model, logic, flow) behind `msc/bench.py`, none importing another, on a shared layer of run folders and decks (`sim`), waveform measurements (`measure`), the inject circuit's runs (`injected`), block runs (`blocks`), the PPV, the residual over mismatch seeds (`residual`), the lock rule (`lock_rule`) and the cocotb shards (`cocotb_runs`); also the jitter estimate, the mismatch draw and the bring-up runner. |
| `model/` | The loop model, one step a reference period, the tracking loop's transfer functions, the Gen-Adler function, the phase-noise equations, and data tables with the runs that made them. |
| `flow/` | The ORFS configuration of the logic, the script that runs the flow and times the routed logic, and the layout plot. |
| `sw/` | The C bring-up code (`msc_bringup.c`, `msc_bringup.h`) and its ctypes shim. |
| `bench/` | The co-simulation lines for ngspice and the behavioural stand-ins used for bring-up. |
| `signoff/` | The configuration, the locked limits (a copy, never edited) and the open items. |
| `tests/` | Unit tests of the measurements and the model, the Icarus and cocotb testbenches, the planted faults (`tests/faults/`) and the small inputs they use (`tests/cases/`). |
| `doc/` | The datasheet (`doc/datasheet.rst`), the design review table, the logic and its bench, the model, the crossings, the run cost, and a note for every design failure met (`doc/failures/`). |
