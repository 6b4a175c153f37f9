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
