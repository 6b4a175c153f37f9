Logic flow
==========

The logic (``msc_logic``, the modules ``rtl/msc_*.sv``) is placed and routed by the kit's stock
OpenROAD flow (ORFS, platform asap7) and nothing else. ``flow/config.mk`` is the design's ORFS
configuration, and ``flow/run.sh WORK`` runs ORFS up to its ``finish`` step in ``WORK/orfs``:
Yosys synthesis, floorplan with the power grid and tap cells, global placement, resizing, detailed
placement, clock tree, global routing, detailed routing, fill and the final report with OpenRCX
extraction. The script then opens the routed database three times in OpenROAD, each time with
one library set alone, reads ``rtl/msc_logic.sdc`` and the flow's extracted SPEF, propagates the
clocks and reports timing and power (``flow/sta.tcl``). Nothing of ORFS or the PDK is copied into the
repository. The flow reads the RTL and the SDC in place.

The flow bench (``msc.flow``) runs that script and reads its reports. In sign-off it works in
``$SIGNOFF_DIR``, otherwise in ``build/run/flow_tt``. Every run starts from an empty ``orfs``
folder, because ORFS would otherwise keep steps made with older settings (its steps do not depend
on ``flow/config.mk``). The bench is run with ``make flow`` or inside sign-off as the ``flow`` bench.

Settings
--------

========================================  ========================  ===================================================
Setting                                 Value                     Why
========================================  ========================  ===================================================
``SYNTH_HDL_FRONTEND``                  slang                     the RTL is SystemVerilog, as for ``make rtl-synth``
``CORNER``                              WC                        synthesis maps onto the slow library, because the
                                                                  platform's default is the fast one
``CORNERS``                             slow fast                 placement and clock tree repair both ends
``SLOW_LIB_FILES``                      ``$(WC_NLDM_LIB_FILES)``  SS, 0.63 V, 100 °C libraries of the platform
``FAST_LIB_FILES``                      ``$(BC_NLDM_LIB_FILES)``  FF, 0.77 V, 25 °C libraries of the platform
``HOLD_SLACK_MARGIN``                   20 (ps)                   hold is repaired with room for the step from the
                                                                  flow's estimate to the extracted layout
``SETUP_SLACK_MARGIN``                  0                         setup closes without a margin
``CORE_UTILIZATION``                    40 %                      the first value tried, kept because 30% and 50%
                                                                  left the router's first pass just as costly
``PLACE_DENSITY``                       0.55                      the least that global placement accepts with the
                                                                  padding, so the cells spread evenly
``MAX_ROUTING_LAYER``                   M5                        the block uses nothing above M5, and without M6
                                                                  and M7 each routing pass searches a smaller grid
``CELL_PAD_IN_SITES_*``                 1 (global and detailed)   a free site beside every cell, so that pin access
                                                                  is worked out per cell (see below)
``NUM_CORES``                           2                         the flow shares the machine with other benches
========================================  ========================  ===================================================

Detailed routing takes most of the flow's CPU. Without padding, ORFS's pin access (run once in global
routing and once in detailed routing) took 49 to 68 CPU s each time, because abutting cells are
analysed together, and three of four such runs needed the router's last pass for one or two
violations. With one free site beside every cell, pin access took 11 to 16 s and the router reached 0
violations after its fourth pass. In runs of ``python -m msc.bench flow`` on 2026-12-24, made side by
side on a shared machine, the flow took 687 CPU s with the padding against 854 s without, and its peak
memory fell from 3.2 to 1.9 GB. Each of the router's first two passes costs 140 to 210 CPU s whatever
the placement, and no setting that we tried (lower or higher utilisation, a lower density, routing
up to M5 only, more of M2 held back in global routing) brought its first-pass count of 740 to 974
violations down. Nearly all of them are on M2 (end-of-line keep-out, then spacing and shorts), spread
evenly over the die on the short pieces between neighbouring pins of multi-input cells such as AO221x1
(about one violation per instance) and OA211x2, so they come from pin access inside the cells rather
than from crowding. Density 0.55 with routing up to M5 took 568 CPU s in a series of runs on
2026-12-25 in which the old settings took 670 s, but the same layout took 585 and 705 s in two more
runs of that series on the shared machine, so the saving is within the noise there. The clean-clone
CI run gives the flow's cost (``doc/cost.rst``).

The constraints are the project's own SDC in ps, as the ASAP7 libraries are. It ends with
``set_timing_derate -early 0.95`` and ``-late 1.05`` on cell and net delays. ORFS writes the
constraints that it has read into every step's SDC, so the derate is in force during every repair
and in the final timing as well. We checked this in the step files of the run below, where every
SDC from ``1_synth.sdc`` to ``6_final.sdc`` holds both lines. The bench does not assume the 5%. It
writes the constraints back from each timing session (``write_sdc``) and reports the smallest early
or late margin that covers both cell and net delays, and a derate that is missing for either edge
counts as 0.

Figures
-------

The bench prints these figures, all from the routed layout with the flow's OpenRCX parasitics:

=====================  ==============================================================================
Figure                 Meaning
=====================  ==============================================================================
``route_violations``   the detailed router's last violation count (or the entries of its DRC report
                       where those are more), plus the antenna checker's net violations after routing
``setup_slack_ns``     worst setup slack over the SS and FF sessions, in ns
``hold_slack_ns``      worst hold slack over the SS and FF sessions, in ns
``derate_pct``         derate as read back from the timer, in %
``power_mw``           total power at the TT libraries, in mW
``cpu_seconds``        CPU time of the flow's and OpenROAD's processes
=====================  ==============================================================================

Power is taken with 0.1 transitions per clock period at every data input, propagated through the
logic, and the clocks toggle at their own rates (CLK_REF at 2.5 ns, CLK_DIV at 0.5 ns). A report
that is missing or cannot be read makes the bench exit non-zero, and it never reads as a zero.

Results of the last run
-----------------------

The run was made on 2026-12-24 with ``make flow-plot`` (``python -m msc.bench flow --plot
doc/plots/logic_layout.png``) on the working tree with the cell padding (OpenROAD 26Q2, Yosys 0.69),
on a machine shared with three loop benches. It took 727 CPU seconds. The router went from 912
violations after its first pass to 0 after its fourth.

===================  ============  =================================
Figure               Run           Limit
===================  ============  =================================
route_violations     0             at most 0
setup_slack_ns       0.04275       at least 0
hold_slack_ns        0.0225        at least 0
derate_pct           5             at least 5
power_mw             0.8137        none (budget 0.5 mW, stretch row)
===================  ============  =================================

==========  ================  ===============
Library     Setup slack (ns)  Hold slack (ns)
==========  ================  ===============
SS          0.0427            0.0501
FF          0.2842            0.0225
==========  ================  ===============

The worst setup path at SS is still the crossing bound of 500 ps from the CLK_DIV domain to the
``rdata[4]`` output. It starts at ``detector.div_cycles[0]``, the lock detector's CLK_DIV-cycle
counter, whose timeout reaches ``locked`` and the status bit through logic without a register.
Without the padding (run of d646ef4) the worst hold path at FF was the second stage of the Gray
count's synchroniser; we have not read the hold paths of this run one by one.

The design has 3731 cells besides fill and tap cells and 494 µm² of standard-cell area in the same
core as before (41% utilisation, a die of 38.8 µm square). The power at TT splits into 0.31 mW
combinational, 0.26 mW registers and 0.24 mW clock tree.

.. image:: plots/logic_layout.png

The plot shows the metal layers M1 to M6 of the routed GDS of the run above.

Planted fault
-------------

The fault ``sdc_derate_dropped`` deletes the two derate lines from the SDC, as a designer might
while chasing slack. The flow then repairs and the bench times the logic without derate, and the
row ``flow_derate`` must fail. In a run of ``signoff sim signoff/msc.toml flow`` on a patched copy
of the same tree on 2026-12-24 it did, with ``derate_pct = 0``. The other rows passed in that run,
with more slack than the product (0.0683 ns of setup and 0.0264 ns of hold), which is why a
missing derate does not show in the slack rows.

Not run
-------

The project's sign-off configuration (kind models) has no timing, DRC or LVS check of this layout,
so the logic's layout is judged only by the rows above. The flow's own ``drc`` and ``lvs`` targets
are not part of the script and were not run.
