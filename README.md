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

Every figure below is from the transistor schematics (no layout exists for an ASAP7 analog block),
simulated in ngspice 45 by `signoff run signoff/msc.toml` in the clean-clone CI run of commit c50040b on
2026-12-22 (`bash .ci/run`, 3513 s, SIGNOFF OPEN), read from its build/signoff/msc report and each bench's
printed lines. The development runs of the same day gave the same figures but for the SKEW span margin,
whose seeds were then swept in finer steps, and the latch margin at ff_cold, then taken from the check
run alone (25.28 ps). No figure here comes from the phase-domain model's noise part,
and none is a random-jitter figure: ngspice's transient is noiseless.

| Row | Bench | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band (GHz) | ring | at most 5.6 | 3.847 | 3.179 | 4.990 | met |
| Highest frequency of the highest band (GHz) | ring | at least 7.2 | 9.183 | 7.796 | 11.135 | met |
| Least overlap of adjacent bands (band steps) | ring | at least 0.2 | 0.927 | 0.636 | 1.033 | met |
| Least DAC span (band steps) | ring | at least 1.2 | 1.927 | 1.636 | 1.853 | met |
| Injection lock range, smaller side of N = 16 and 18 (%) | inject | at least 1 | 2.389 | 2.389 | 2.25 | met |
| Largest SKEW step (ps) | inject | at most 0.25 | 0.205 | 0.240 | 0.172 | met |
| SKEW span margin over the nulls (%) | inject | at least 30 | -40.1 (bound) | -41.4 | -72.0 (bound) | missed, open |
| Latch margin before the pulse, N = 18 (ps) | inject | at least 5 | 15.95 | 14.92 | 24.76 | met |
| Skipped pulse clean (1 is clean) | inject | at least 1 | 1 | 1 | 1 | met |
| Closed loop locked at typical (1 is locked) | loop | at least 1 | 1 | | | met |
| Closed loop locked at every corner | loop | at least 1 | 1 | 0 | 0 | missed, open |
| Reference spur at CLK_ADC (dBc) | loop | at most -35 | -23.04 | -22.16 | -23.52 | missed, open |
| Static phase error (ps), latch residual not yet included | loop | at most 3 | 0.34 | 0.56 | 32.2 | missed at ff_cold, open |
| Analog supply power in lock (mW) | loop | at most 11 | 1.667 | 1.395 | 2.047 | met |
| Logic bench failures, lock cases, FAIL flagged, outputs unknown after reset | logic | 0, 5, 1, 0 | 0, 5, 1, 0 | | | met |
| Duty cycle, jitter, lock time, step hold, tracking bandwidth, model agreement, flow rows | | | | | | not built yet, open |

The loop run at tt started with the ring 38.2 ps (a quarter period) early at the first pulse, the DAC preset
2 LSB above the settled code and SKEW 5 codes above the swept null. It held exactly 16 ring cycles in each reference period
of its 32-period lock window, its skip reads changed sign at cycle 21 with SKEW 12 codes below its preset,
and the decisions dithered in the lock window. The spur is far over its limit at every corner: the pulse makes
up the dip that it and the replica stages put on VTOP, 8.7 ps a period at tt (doc/failures/loop.rst). At
ss_hot and ff_cold every skip read came out LATE and the skew servo was still slewing when SKEW was held, so
neither locked. The zero-drift SKEW sweep that sets the presets and the span margin is biased, and at ff_cold
the null at N = 14 lies beyond the bank (doc/failures/inject_bench.rst). The CPU time of the 102-cycle run is
808 to 920 s on one thread in that CI run (`doc/cost.rst`). "(bound)" marks a margin taken with a null
that lies beyond the bank, which is further out than taken. `signoff/pending` lists every open row with its figure.

![Lock transient at tt](doc/plots/lock_tt.png)

![Ring tuning at tt](doc/plots/tuning_tt.png)

## Using it

Two commands on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lock` | Builds the logic, runs the closed loop on transistors at the typical corner (about 20 minutes on one core), prints its lock figures and writes the lock transient to `doc/plots/lock_tt.png` (`CORNER=ss_hot` for another corner). |
| `make test` | Runs the unit tests (pytest), the Icarus testbenches of the logic (RTL and gate level), the synthesis check, and `signoff run signoff/msc.toml` whole. |

`bash .ci/run` does what CI does: it installs what is missing, builds everything from source and calls
`make test`. `make ring` runs the ring bench at one corner, `make crossings` the ring bench at the
crossings of `bench/crossings.toml` (`doc/crossings.rst`), `make logic` the logic bench, and `make bringup`
the closed loop on the behavioural stand-ins of `bench/bringup/`.

The project needs these tools on the machine: ngspice 45 with XSPICE and its Icarus bridge (`ivlng`),
Icarus Verilog 13, Yosys with read_slang, Python 3.11 (the venv in `build/venv` gets NumPy, SciPy,
Matplotlib, pytest and cocotb from `requirements.txt`), the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command.
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. While rows of the
specification are still open, the run ends SIGNOFF OPEN, and every open item is listed with its reason in
`signoff/pending`, which CI prints.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block, with the reason for each size beside the device; `msc_top.sp` connects them. |
| `rtl/` | The logic (`msc_logic` and its modules, register map in `doc/registers.rst`) and the co-simulation wrappers. |
| `msc/` | Waveform measurements, one module a bench (ring, inject, loop, logic) behind `msc/bench.py`, the mismatch draw and the bring-up runner. |
| `model/` | The loop model, one step a reference period, and its data tables with the runs that made them. |
| `bench/` | The co-simulation lines for ngspice and the behavioural stand-ins used for bring-up. |
| `signoff/` | The configuration, the locked limits (a copy, never edited) and the open items. |
| `tests/` | Unit tests of the measurements and the model, the Icarus and cocotb testbenches, the planted faults (`tests/faults/`) and the small inputs they use (`tests/cases/`). |
| `doc/` | The design review table, the logic and its bench, the model, the crossings, the run cost, and a note for every design failure met (`doc/failures/`). |
