Logic failures
==============

Figures in these notes come from the accumulator's Icarus testbench and its ngspice demo deck.

Accumulator step in always_comb
-------------------------------

The first accumulator computed the saturated next value in an ``always_comb``
block that selected the carry bit of an 18-bit sum. Icarus 13 reported
"constant selects in always_* processes are not fully supported" for it. The
selection is now made by a continuous assignment, which Icarus and Yosys both
read without a warning.

Unknown-output check on a concatenation
---------------------------------------

The testbench checked ``$isunknown({code, at_rail})`` after every edge, and in
Icarus 13 it returned 1 for outputs that were fully known, so every check
failed. Each output is now checked with its own ``$isunknown`` call.

Expected codes after a load
---------------------------

The first directed checks expected the code to rise after four high-gain
steps. A load sets the fraction to one half (128), so the first code change
comes after two steps of 64 and every further one after four. The checks were
corrected, and the random part of the testbench compares every cycle with an
integer model anyway.

Digital nodes named like analog nodes
-------------------------------------

In the first co-simulation deck the adc_bridge outputs were called
``acc_reset`` and so on, next to analog inputs called ``ACC_RESET``. ngspice
ignores case, so each pair became one node joined by an automatic bridge. The
logic saw every input that was high from the start as unknown, its state went
to X, and the DAC pins never moved. Without d_cosim in the deck the operating
point did not converge at all. Every digital node now carries a ``dig_`` prefix.

d_cosim delay shorter than the time step
----------------------------------------

With a d_cosim delay of 1 ps and a 10 ps step, the demo stopped at 72 ns with
"Timestep too small" (a step of 1.25e-23 s), and ngspice still exited with 0.
With a 20 ps step it stopped at a CLK_REF edge for delays of 5 ps and 10 ps.
With both the delay and the step at 5 ps, one run aborted at 53.9 ns and
another reached its end with the code stuck at 511. d_cosim truncates the step
when Icarus produces an output more than the delay in the past, and that
recovery fails when the step is longer than the delay. The delay is now 10 ps
and every deck caps the step at 5 ps. The demo checks that it reached its end
time and exits with 1 when it did not.

Threshold vector in the control script
--------------------------------------

The demo's control script computed the logic threshold as ``vdd / 2``. In a
control section ``vdd`` is the transient vector of node ``vdd``, so the
threshold and every bit derived from it were whole vectors, and ``echo``
failed with "too many args". The threshold is now taken from the first point,
``v(vdd)[0] / 2``. The interpolated code is also not an exact integer
(5.7e-14 off), so codes are compared with a margin of one half.

The notes below come from the logic's own testbenches (``make rtl-test``), its
synthesis (``make rtl-synth``) and the logic bench (``make logic``) run on copies
of the tree.

Constant selects in the sequencer and the counter
-------------------------------------------------

Icarus 13 gave the same "constant selects in always_* processes" message for
the clamped DAC search step of ``msc_sequencer`` and for the Gray decode loop of
``msc_freq_counter``. The step is now a continuous assignment and the decode a
generate loop of assignments (each bit the XOR of the Gray bits above it).

Skip pipeline cleared with the servo
------------------------------------

The first ``msc_skew_servo`` cleared its three-stage skip pipeline whenever
``run`` was low. A skip launched in the last cycles of NULL then lost its hold,
and its read stepped the accumulator in LOCK. The pipeline now shifts whatever
``run`` does, and only new skips need ``run``. The tracking testbench stops the
servo two cycles after a skip to cover it.

Flops and cells in synthesis
----------------------------

Three things stopped the first synthesis script. ``dfflibmap`` left every
flop with an asynchronous reset unmapped, because the kit's only such cell has
both set and reset, so ``dfflegalize`` now converts them to that cell first. The
default ``abc`` mapping with ``&nf`` aborted on the ASAP7 libraries with "ABC
failed with status B", so ``abc`` runs a classic ``strash; dch; map; topo``
script. ``check -assert`` then reported every output as undriven, since the cells
were unknown modules, and the Liberty files are now read with ``read_liberty
-lib`` before the design.

Unknown check on a concatenation, again
---------------------------------------

The reset test's ring model checked ``$isunknown({band, dac})`` before
running CLK_DIV. Icarus 13 returned 1 although both were known, as in the
accumulator testbench, so CLK_DIV never toggled, the band search ran to band 0
and the sequence ended in FAIL. Each signal is now checked with its own call.

Bus write lost after reset
--------------------------

The first start-up testbench wrote DIVIDE on the first cycle after ``rst_n``
rose. The registers leave reset two edges later, so the write was lost, the
logic ran at N = 16 against a ring at N = 14, and the count sum flagged a loss
and restarted every 1040 cycles. The testbench now waits two cycles, and the
register map states the rule.

CLK_DIV period rounded by the timescale
---------------------------------------

With a timescale of 1 ps / 1 ps the testbench's CLK_DIV half period at N = 18
was 556 ps instead of 555.6 ps, a ring 0.08% slow although injection held it.
The count sum left ±2 about 1000 cycles after lock and the sequencer restarted,
which shows the detector working but was not the case meant. The testbenches of
``msc_logic`` now use 1 ps / 1 fs.

Unsigned SKEW in the testbench latch
------------------------------------

The start-up testbench computed the detector offset from ``skew - 128`` with
an 8-bit SKEW, which wraps below code 128. Every negative null left SKEW stuck at
127 with an offset near -1e9 ps. The code is now cast to ``int`` first.

First band window during divider start
--------------------------------------

The divider was released at the first cycle of BAND, and the CLK_DIV domain
leaves reset two CLK_DIV edges after it starts. At N = 15 with the ring scaled by
0.9 the first 32-cycle window read 60 counts against a true 61.3, so band 7 was
kept where band 8 was needed, FREQ ended at DAC 0 with the count on target, and
the accumulator rested on its rail in NULL until FAIL with cause 2. The divider
now starts 8 cycles before the end of RESET (DividerLead).

Reach of the null calibration
-----------------------------

The first gear schedule allowed at most 70 SKEW steps in NULL (60 at one skip in
2 cycles, 8 at one in 4, 2 at one in 32). The logic bench's mismatch cases need
75 steps (15 ps of 0.2 ps) and locked 5 codes short. A first fix failed the
sequence when the last 16 skip reads of NULL carried one sign, which turned those
cases into FAIL and ended the skew_rail case in FAIL with SKEW at 197 rather than
on its rail. NULL stage 0 now runs on while its last 16 skip reads carry one
sign, so a reachable null is reached (1074 cycles for 15 ps) and an unreachable
one ends on the SKEW rail with cause 3.

LOCKED back for one cycle after a reference stop
------------------------------------------------

LOCKED was masked by the CLK_DIV-domain flag of the reference watchdog. When
CLK_REF came back that flag cleared two CLK_DIV cycles after the first edge,
while the synchronised loss reached the sequencer two CLK_REF edges later, so
LOCKED rose for one cycle before the restart (reference_stop case). LOCKED is now
masked by the flag and both stages of its synchroniser until the sequencer has
acted.

Skip reads aligned with the DAC limit cycle
-------------------------------------------

With one skip in 2 cycles at gear 0, tracking toggles the DAC by one code every
cycle, and the skip reads fell on the same phase of that toggle. In a trace of
the logic bench's n16_spread1 case SKEW walked from 131 to 125 in 6 reads while
the null was at 128. The last gear also took only two reads in NULL, and nine
cases missed the 2-step check at the first run of the bench. Stage 2 now skips once in 16 cycles
for 112 cycles. Six misses remain, all SKEW 3 to 4 codes from the null, which
"Logic" puts down to the DAC step of 0.55 to 1.35 ps of drift being coarser than
the SKEW step.

Inverters lost in technology mapping
------------------------------------

The first synthesis gave 1955 cells without a single inverter, and its netlist
was wrong: run on the cell functions, it held the reset synchroniser asserted and
every output at a wrong value. Given the four combinational libraries as separate
``-liberty`` files, Yosys merged them for abc without the INVBUF cells, so abc
had no inverter. The default ``&nf`` mapper then aborted ("ABC failed with
status B"), and the classic ``map`` script that replaced it dropped every
inversion (a two-flop test with ``r <= ~a`` came out as ``D(a)``). The recipe now
merges the four libraries into one file (the header of SIMPLE and the 169 cells
of all four) and checks the cell count, abc runs its default script on it, and
``make rtl-test-gates`` runs the reset and start-up testbenches on the netlist
with cell models taken from the Liberty functions. Both pass.

Carry chain of the CLK_DIV counter
----------------------------------

With the netlist mapped correctly, the 10-bit increment of the CLK_DIV counter
was a ripple of six OR gates and left 32 ps of setup slack at SS against the
0.5 ns period, with ideal clocks and no wires. The counter is now two 5-bit
halves whose carry is registered a cycle ahead, which gives 185 ps.

SKEW spread from the DAC step
-----------------------------

With every skip read stepping SKEW, the logic bench (``make logic``, the model
around the RTL) ended five lock cases with SKEW 3 codes from the model's null, and
step_down_background walked SKEW 4 codes after a -0.5% step. In the model's tt
ring one DAC LSB is about 0.65 ps of drift a period (3.3 SKEW codes). Once tracking
has settled the DAC dithers between two codes, each skip read sees 2d - s with d
at one of them, and SKEW random-walked over a zone about as wide as that bracket.
A trace of n14_spread2 showed SKEW moving between 126 and 130 in NULL stage 2 and
ending at 131, with the null at 128.

The skip reads now pass through a vote counter in ``msc_skew_servo``, and SKEW
steps only after K net reads of one sign, with K of 1, 2, 4 and 8 at gears 0 to 3
and 8 in background mode (parameters VoteLimit0 to 3 and VoteBackground of
``msc_logic``). Gear 0 keeps one step a read, so the slew of a large null offset,
and the lock time, are unchanged. The figures below are from the logic bench on
the RTL of commits 72f319c (before) and 42b9131 (after). The SKEW error is the
final SKEW less the model's null over the 48 spread, boundary, FREQ and null cases.

==================  ==========  =========
Figure              Before      After
==================  ==========  =========
failures            6           1
lock_cases          2           4
cal_fail_flagged    1           1
lock_time_worst_us  2.692       2.692
x_outputs           0           0
SKEW error rms      1.60 codes  1.01 codes
cases 3 codes off   5           1
step SKEW walk      2 and 4     1 and 0
==================  ==========  =========

The remaining miss, n17_spread2, is the quantisation that the votes cannot
average. Its null lies 0.09 ps above the drift of DAC code 159, and with SKEW at
130 or 131 tracking dithers between codes 158 and 159, where the skip reads are
LATE at 158 and EARLY at 159 for any SKEW in that bracket. Those reads look the
same as the reads around the null, so SKEW stays 2.6 codes off. A uniform spread
over a bracket of 3.3 codes is 0.95 codes rms, close to the 1.01 measured, so the
votes have taken out the random part and what is left is the DAC step.

SKEW bracket of two DAC codes
-----------------------------

With the votes, the logic bench (``make logic``, the model around the RTL) still
missed n17_spread2 with SKEW 3 codes from the model's null. In lock the DAC
toggled between codes 158 and 159, whose drifts bracket the null, and the skip
reads were LATE at 158 and EARLY at 159 for any SKEW within that bracket of
3.3 codes, so SKEW stayed where it entered it. The limit was the integer DAC
code, not the servo.

``msc_accumulator`` now adds the carry of a first-order error feedback of its 8
fraction bits to the DAC code from gear 2 up (parameter DitherGear of
``msc_logic``), so the DAC toggles between c and c + 1 with a duty equal to the
fraction. The residue freezes with the value on a held edge, so the DAC still
does not move on a skip read. It is cleared with enable low and at gears 0 and 1,
and the carry is dropped on code 511. The figures below are from the logic bench
on the trees of commits d5b9c23 (before) and 9b1758a (after), which have the same
loop model. The SKEW error is the final SKEW less the
model's null over the 48 spread, boundary, FREQ and null cases.

==================  ==========  =========
Figure              Before      After
==================  ==========  =========
failures            1           0
lock_cases          4           5
cal_fail_flagged    1           1
lock_time_worst_us  2.692       2.692
x_outputs           0           0
SKEW error rms      1.01 codes  1.02 codes
SKEW error worst    3 codes     2 codes
cases 2 codes off   4           5
step SKEW walk      1 and 0     1 and 0
==================  ==========  =========

The miss is gone, but the rms error did not fall. A skip read sums the drift of
two periods at integer codes, so its sum still moves in steps of one LSB, and a
sign read follows the median of those sums rather than their mean. SKEW now rests
where the dither makes the two nearest sums equally likely, at points half an LSB
apart, instead of anywhere in a bracket of one LSB. Two variants on the RTL of
commit 9b1758a with one parameter changed did no better. One skip in 8 cycles at
gear 2 gave 0 failures and 1.07 codes rms, and the dither from gear 1 gave
1.17 codes rms and a miss (n15_spread4, 3 codes), because the four fractions of
gear 1 give dither patterns of up to 4 cycles that lock to its skip period of 4.

Window of the lock gear start in one cycle
------------------------------------------

The first lock gear start kept the last 8 DAC codes and found their lowest and
highest with a chain of compares on the takeover edge, behind the new code of
that edge. On the synthesised netlist the path ran through about 60 cells and
missed setup at SS by 206 ps (``make rtl-sta``). The lowest and highest of the
codes that the last 7 decisions replaced are now registers, updated from codes
that are already in flops, and the takeover edge compares them only with the
code in force and adds. The window is the same 8 codes.

Decision folded into the adders
-------------------------------

With EARLY captured on the falling edge, the accumulator's step has half a
period left. Selecting the stepped value by EARLY and then adding the dither
residue put the decision at the head of two adders and a carry, and the path
missed by 46 ps at SS. Computing both outcomes and selecting at the end did not
help at first, because abc, which sees every flop output arriving at once,
folded the select back into the adders and the path missed by 231 ps. The
stepped values, residues and codes of both outcomes now carry a ``keep``
attribute, the window registers no longer depend on the decision, and the path
meets setup with 192 ps at SS. The decision flop still drives about 40 loads
unbuffered in that netlist, which the placed flow will buffer.

Variable index with a part select
---------------------------------

Icarus 13 refused ``summed[early][7:0]`` in the accumulator's ``always_ff``
("A reference to a net or variable is not allowed in a constant expression"),
and it also refused a function call with ``code_next[early]`` as an argument.
Both selects now index whole elements of packed arrays that continuous
assignments fill (``residue_next[early]``, ``code_next[early]``), which Icarus
and Yosys both read. The min and max over the window first used a loop in
``always_comb`` and drew the "constant selects in always_* processes" message
again, so they are built from functions in continuous assignments.

Crossing bound cut by the clock groups
--------------------------------------

The Gray bus needs a data-path bound of one CLK_DIV period, but the constraints
declared the two clocks asynchronous, which cuts every path between them, and
OpenSTA has no ``set_max_delay -datapath_only``. The clock groups are gone, both
directions get ``set_max_delay 500 -ignore_clock_latency`` and their hold checks
are dropped. The bound also covers the missing-reference flag, which reaches
LOCKED and ``rdata`` through logic from the CLK_DIV domain (141 ps of slack at
SS).

Unknown CLK_DIV domain in the timing test
-----------------------------------------

The first timing testbench declared ``rst_n`` low from time 0. A declaration
initialiser makes no edge, so the CLK_DIV reset flops never saw ``rst_n`` fall,
the counter stayed unknown, the band search read an unknown count and the
sequencer ended in FAIL. The testbench now starts with ``rst_n`` high and pulls
it low at 100 ps, as the other start-up testbenches do. Its outputs also went
unknown when four instances drove one unpacked array of variables through their
ports, so each instance now drives named wires that the array copies.

Tracking demo stops early in the run
------------------------------------

On this machine (ngspice-45 with the installed ``ivlng``) ``make
rtl-cosim-tracking-demo`` stops with "Timestep too small" after "singular
matrix" warnings on a load inverter's thermal node, at 7.6 ns, just after SKEW
moves to its preset on the falling edge. The committed deck and image of the
previous RTL stop the same way at 8.8 ns, just after the DAC's first step.
Neither ``.options minbreak=1e-16`` nor a 1 ps step let the previous deck get
further than 10 ns. With the options of the loop decks (``minbreak=1e-13
rshunt=1e12`` and a 2 ps step) the new deck reached 21 ns and then stopped the
same way. The cause is open, and the demo's expected values were taken from the
same stimulus in Icarus.
