Model and logic bench failures
==============================

These are the problems met while the loop model and the logic bench were built, with the cause and the
fix. Figures come from the logic bench (``build/venv/bin/python -m msc.bench logic``), that is from the
model around the RTL, not from the schematic.

Register writes lost after reset
--------------------------------

The first bench wrote DIVIDE in the same cycle in which it released ``rst_n``. The logic releases its
reset through two flops on CLK_REF, so the write reached registers that were still held, and the case
for N = 18 ran at N = 16. Its ring was 3% too slow for N = 18 and should have ended in FAIL, but it
locked at N = 16 instead. The bench now waits four reference cycles after the release before its first
write, as software would wait for the reset to finish.

Forced FREQ count that changed nothing
--------------------------------------

The case with one wrong early FREQ decision first put the target 12 codes above the first trial code
of the band that the presets choose. The band search keeps the fastest band that is not fast at DAC 96,
and that band's neighbour ran only 0.4 of a count above the target at DAC 96, so the search took the
neighbour and the forced count fell on a code far from the target, where one count did not change the
decision. The case now picks a divide ratio and band where the band search has at least 1.5 counts
of margin on both sides (N = 18 and band 4 with the tt ring table), and it prints the true count error
at the first trial and the path of the DAC search. In the run of the bench at commit f7dc716 the first
trial sat 0.43 of a count slow, so the right first decision was a hold or a step up, and the forced
count turned it into a step down to 128. The search came back through 208 and 256 to 280, with the
target at 269.

Loss read too early
-------------------

After the reference came back the bench read STATUS at once and found no loss. The CLK_REF watchdog
runs on CLK_DIV and its flag crosses back into the reference domain through two flops, so the sticky
bit is set a few cycles after the first edge. The bench now waits until the sequencer restarts (at
most eight cycles) and reads STATUS then.

Two runs in one folder
----------------------

Two logic benches started in the same work tree at the same time both worked in ``build/run/logic``.
Each deleted the other's case records at its start, and one run reported 57 cases that left no
record, while its simulators had passed them. The bench now takes a lock on a file in its folder and
stops with that cause when another run holds it. A second run must be given a folder of its own
through ``SIGNOFF_DIR``.

Detector gain without the accumulator's dither
----------------------------------------------

The first model bench (``python -m msc.bench model --corner C``, 2026-12-22) took the bang-bang
detector's gain from the latch's measured noise alone (0.112 ps rms at tt). Its transfer function gave a
tracking bandwidth of 1.146, 0.663 and 1.56 MHz at tt, ss_hot and ff_cold, while a small step of the
model read 0.507, 0.297 and 0.511 MHz. In lock the accumulator toggles the DAC by one code, 1.64 MHz at
tt or 0.64 ps of drift a period, so the latch reads a drift that spreads over half a code's drift each
way, well beyond its own noise (0.31 ps rms of drift before the step at tt). The detector gain now
takes that spread as uniform, K_d = erf(a / (σ √2)) / a, with a half a code's drift. The transfer
function then gives 0.497 MHz at tt and 0.497 MHz at ff_cold against the step's 0.507 and 0.511 MHz,
but 0.450 MHz at ss_hot against 0.297 MHz (-34%, beyond the bench's 25% check). The ss_hot miss is
listed (tracking_bw_step_check), and the row takes the wider of the two figures.

Step check fitted against a ceiling
-----------------------------------

The step check was measured wrongly in two ways, and once both were mended the dither formula itself
turned out wrong. The bench fitted a factor on σ, and with the dither term K_d cannot rise
above 1 / a however small σ gets. At tt and ff_cold the misfit fell up to that ceiling and stayed
flat beyond it, so the fit returned the ceiling (factors 3.16 and 2.51 on σ) and the step bandwidth
came out equal to the transfer function's. That agreement was not a measurement. The fit now scales
K_d itself (``gain_factor`` in ``model/tracking.py``).

The second was the shape of the dither. The accumulator's dither toggles the DAC between two
codes, so the drift that the latch reads sits on two levels one code's drift apart (-0.38 and
+0.26 ps in a tt case), not on a uniform spread. The decisions respond to a small step only where a
level lies within a few σ of the latch's threshold, and that depends on the target's place within a
DAC code and on the SKEW code that the background servo holds. In one tt case the threshold sat
between the levels and the decisions alternated without fail. In another, SKEW one code lower put the
threshold 0.06 ps under the upper level, and the decisions at that level followed the noise. All 64
tracking cases of a corner had the same target, so the bench saw a single place in the code. With the
parameters of the ss_hot and tt runs, moving the target by quarters of a code gave these factors on
K_d (model, 64 cases each):

=================  ======  ======  ======  ======
Place in the code  0       1/4     1/2     3/4
=================  ======  ======  ======  ======
ss_hot             0.66    0.57    0.88    0.74
tt                 1.02    2.51    0.68    0.88
=================  ======  ======  ======  ======

The tracking cases now put the target at eighths of a code, and there are 128 seeds (256 cases)
instead of 32, because resampling the 64 cases of one run moved the fitted factor by about ±35%.
The bench then gives these figures (model, with parameters from the bench's own schematic runs,
development runs of 2026-12-23 on 8b3d241 with these changes):

==================================  ========  ========  ========
Figure                              tt        ss_hot    ff_cold
==================================  ========  ========  ========
Factor on K_d fitted to the step    1.55      0.827     2.00
Bandwidth, transfer function (MHz)  0.497     0.450     0.497
Bandwidth, simulated step (MHz)     0.773     0.372     0.994
Difference                          +55.5%    -17.3%    +99.9%
==================================  ========  ========  ========

The step puts K_d σ at 0.54, 0.45 and 0.51 at tt, ss_hot and ff_cold, about 0.6 of the noise-only
gain sqrt(2/π), and the dither formula gives none of these. It assumes a uniform spread of the drift
over ±a, which a two-level dither is not. A formula for the two levels, with the threshold that the
SKEW servo settles on, is still to be found, so tracking_bw_step_check stays on the open list. The
row keeps the wider of the two bandwidths, now the step's at tt and ff_cold.

Gen-Adler function from the PPV misses the lock range
-----------------------------------------------------

The Gen-Adler function from the ring's PPV and the measured pulse current (``python -m msc.ppv --corner
C``, 2026-12-22) gives a lock range of 1.88% on the fast side at tt and none on the slow side at every
corner, against 2.0 to 2.7% on each side from the inject bench's transients. The injector draws 80 to
180 fC from P2 and P3 in each pulse, more than one node's whole swing (about 65 fC), and the transient
correction equals the phase error over almost the whole period. That is a reset of the ring's state,
which a linear PPV cannot describe. At zero drift the PPV model also gives +37 ps of correction where
the transient gives about 0, because the net charge drawn from the ring nodes returns through VTOP, which
the PPV does not cover. So the loop model keeps the inject bench's measured table of correction against
phase error, the PPV is used only for small device-noise perturbations in the jitter estimate, and the
lock-range comparison stays on the open list (lock_range_model).

PPV bench runs that failed
--------------------------

Three development runs of ``python -m msc.ppv`` on 2026-12-22 stopped before a figure. At tt, N = 18,
the kicked run held one ring edge more than the reference run, because the kicks advanced the ring by
about 25 ps in all, so pairing edges by time paired the wrong ones. Edges now pair by count from the
start, with a check on the jump per period and a check before the first kick. The run at twice the
charge (4 fC) then failed a guard on the total delay (57 ps against a quarter period), which the
per-period jump check replaced. After the charge-return device went into msc_inject, the netlist copy
with sense sources failed at ss_hot and ff_cold, because it also tried to sense Ncomp on VTOP; only
drains on ring nodes are sensed now.

Time-out of the model bench at tt in CI
---------------------------------------

In the clean-clone CI run of e0b89ba (2026-12-23) the model bench at tt had printed its lock time
(2.638 us), step hold (1) and tracking bandwidth (0.826 MHz) and was in its jitter estimate when signoff's
30-minute time-out for the bench stopped it, with the load on the 8 cores above 12. The jitter estimate
had grown by the VTOP kicks and the realignment run, the tracking cases went from 64 to 256, and the split
bias made every deck about 25% slower; alone the bench took 1527 CPU s (25 minutes). The bench's time-out
in ``signoff/msc.toml`` is now 60 minutes, as the inject and loop benches have 90.
In the same run the fault fdac_unit_half made step_hold fail at ss_hot (step_held 0), but signoff did not
count it, because without the fault step_hold had no value at tt after the time-out.
