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

Every figure below is from the transistor schematics (no layout exists for an ASAP7 analog block), simulated
in ngspice 45 by `signoff run signoff/msc.toml` on 2026-12-22, and read from its `spec/table.md`. The ring
figures come from the ring bench (16 bands at DAC codes 0 and 511), the others from the loop bench (the closed
loop on transistors with the accumulator in Icarus). No figure here comes from a model yet, and none is a
random-jitter figure: ngspice's transient is noiseless.

| Row | Bench | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band (GHz) | ring | at most 5.6 | 4.236 | 4.148 | 4.660 | met |
| Highest frequency of the highest band (GHz) | ring | at least 7.2 | 9.930 | 9.602 | 10.434 | met |
| Least overlap of adjacent bands (band steps) | ring | at least 0.2 | 0.963 | 0.577 | 1.316 | met |
| Least DAC span (band steps) | ring | at least 1.2 | 1.963 | 1.577 | 2.316 | met |
| Closed loop locked at typical (1 is locked) | loop | at least 1 | 1 | | | met |
| Closed loop locked at every corner | loop | at least 1 | 1 | 0 | 0 | missed, open |
| Reference spur at CLK_ADC (dBc) | loop | at most -35 | -38.6 | -31.3 | -33.5 | missed at ss_hot and ff_cold, open |
| Static phase error (ps), latch residual not yet included | loop | at most 3 | 0.54 | 6.35 | 12.3 | missed at ss_hot and ff_cold, open |
| Analog supply power in lock (mW) | loop | at most 11 | 1.855 | | | met |
| CPU time of the 102-cycle loop run (s, one thread) | loop | | 764 | 714 | 791 | recorded |
| Injection lock range, duty cycle, jitter, lock time, step hold, tracking bandwidth, model agreement, logic and flow rows | | | | | | not built yet, open |

The loop run at tt started with the ring 39.3 ps (a quarter period) early at the first pulse and the DAC
2 LSB above the settled code. It held exactly 16 ring cycles in each of the 32 reference periods of its lock
window, the correction per pulse changed by 0.18 ps between their halves, the first 8 decisions all read EARLY
against the preset, and the decisions changed sign at cycle 15 and dithered half and half in the lock window.
The duty cycle at CLK_ADC was 49.8%. At ss_hot and ff_cold the loop keeps 16 cycles a period but is still
walking at the end of its high-gain window, because the latch clock's lead does not follow those corners
(`signoff/pending` gives the figures). The CPU time of the 102-cycle run at tt is 764 s on one thread
(`doc/cost.rst`).

![Lock transient at tt](doc/plots/lock_tt.png)

![Ring tuning at tt](doc/plots/tuning_tt.png)

## Using it

Two commands on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lock` | Builds the logic, runs the closed loop on transistors at the typical corner (about 17 minutes on one core), prints its lock figures and writes the lock transient to `doc/plots/lock_tt.png` (`CORNER=ss_hot` for another corner). |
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
