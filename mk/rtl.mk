# Icarus builds of the logic, its d_cosim images and testbenches, and its synthesis

IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice
PYTHON ?= python3
RTL_BUILD ?= build/rtl
IVERILOG_FLAGS := -g2012 -Wall

ACCUMULATOR_SOURCES := rtl/msc_latch_port.sv rtl/msc_accumulator.sv rtl/msc_accumulator_cosim.v
TRACKING_SOURCES := rtl/msc_latch_port.sv rtl/msc_accumulator.sv rtl/msc_skew_servo.sv rtl/msc_tracking_cosim.v
LOGIC_SOURCES := $(sort $(wildcard rtl/msc_*.sv))
COSIM_RUN := $(RTL_BUILD)/cosim

.PHONY: rtl-cosim rtl-test rtl-test-accumulator rtl-test-counter rtl-test-servo rtl-test-tracking rtl-test-reset rtl-test-sequence rtl-test-early rtl-cosim-demo rtl-cosim-tracking-demo

rtl-cosim: $(RTL_BUILD)/msc_accumulator.vvp $(RTL_BUILD)/msc_tracking.vvp

# d_cosim takes the first top module it finds, so the wrapper is the only top
$(RTL_BUILD)/msc_accumulator.vvp: $(ACCUMULATOR_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s msc_accumulator_cosim -o $@ $^

$(RTL_BUILD)/msc_tracking.vvp: $(TRACKING_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s msc_tracking_cosim -o $@ $^

$(RTL_BUILD)/tb_msc_tracking_cosim.vvp: $(TRACKING_SOURCES) tests/rtl/tb_msc_tracking_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_msc_tracking_cosim -o $@ $^

$(RTL_BUILD)/tb_msc_accumulator.vvp: rtl/msc_accumulator.sv tests/rtl/tb_msc_accumulator.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_msc_accumulator -o $@ $^

$(RTL_BUILD)/tb_msc_logic_reset.vvp: $(LOGIC_SOURCES) tests/rtl/tb_msc_logic_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_msc_logic_reset -o $@ $^

# A run that stops before its summary line fails as well as one that reports failures.
rtl-test: rtl-test-accumulator rtl-test-counter rtl-test-servo rtl-test-tracking rtl-test-reset rtl-test-sequence rtl-test-early

rtl-test-accumulator: $(RTL_BUILD)/tb_msc_accumulator.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_msc_accumulator.log || { cat $(RTL_BUILD)/tb_msc_accumulator.log; exit 1; }
	@cat $(RTL_BUILD)/tb_msc_accumulator.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_accumulator.log

$(RTL_BUILD)/tb_msc_freq_counter.vvp: rtl/msc_freq_counter.sv tests/rtl/tb_msc_freq_counter.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_msc_freq_counter -o $@ $^

rtl-test-counter: $(RTL_BUILD)/tb_msc_freq_counter.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_msc_freq_counter.log || { cat $(RTL_BUILD)/tb_msc_freq_counter.log; exit 1; }
	@cat $(RTL_BUILD)/tb_msc_freq_counter.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_freq_counter.log

$(RTL_BUILD)/tb_msc_skew_servo.vvp: rtl/msc_skew_servo.sv tests/rtl/tb_msc_skew_servo.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_msc_skew_servo -o $@ $^

rtl-test-servo: $(RTL_BUILD)/tb_msc_skew_servo.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_msc_skew_servo.log || { cat $(RTL_BUILD)/tb_msc_skew_servo.log; exit 1; }
	@cat $(RTL_BUILD)/tb_msc_skew_servo.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_skew_servo.log

rtl-test-tracking: $(RTL_BUILD)/tb_msc_tracking_cosim.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_msc_tracking_cosim.log || { cat $(RTL_BUILD)/tb_msc_tracking_cosim.log; exit 1; }
	@cat $(RTL_BUILD)/tb_msc_tracking_cosim.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_tracking_cosim.log

$(RTL_BUILD)/tb_msc_logic_sequence.vvp: $(LOGIC_SOURCES) tests/rtl/tb_msc_logic_sequence.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_msc_logic_sequence -o $@ $^

rtl-test-sequence: $(RTL_BUILD)/tb_msc_logic_sequence.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_msc_logic_sequence.log || { cat $(RTL_BUILD)/tb_msc_logic_sequence.log; exit 1; }
	@cat $(RTL_BUILD)/tb_msc_logic_sequence.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_logic_sequence.log

# msc_logic and the tracking wrapper with EARLY moving within 30 to 100 ps of the edge
$(RTL_BUILD)/tb_msc_early_timing.vvp: $(LOGIC_SOURCES) rtl/msc_tracking_cosim.v tests/rtl/tb_msc_early_timing.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s tb_msc_early_timing -o $@ $^

rtl-test-early: $(RTL_BUILD)/tb_msc_early_timing.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_msc_early_timing.log || { cat $(RTL_BUILD)/tb_msc_early_timing.log; exit 1; }
	@cat $(RTL_BUILD)/tb_msc_early_timing.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_early_timing.log

rtl-test-reset: $(RTL_BUILD)/tb_msc_logic_reset.vvp
	$(VVP) -n $< > $(RTL_BUILD)/tb_msc_logic_reset.log || { cat $(RTL_BUILD)/tb_msc_logic_reset.log; exit 1; }
	@grep -E '^(FAIL|x_outputs|[0-9]+ passed)' $(RTL_BUILD)/tb_msc_logic_reset.log
	@grep -q '^x_outputs = 0$$' $(RTL_BUILD)/tb_msc_logic_reset.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_logic_reset.log

# ngspice lowers the case of sim_args, so the deck reaches the image through a
# lower-case link in its own folder.
rtl-cosim-demo: $(RTL_BUILD)/msc_accumulator.vvp
	$(PYTHON) -m msc.corner tt $(COSIM_RUN)
	ln -sfn ../msc_accumulator.vvp $(COSIM_RUN)/msc_accumulator.vvp
	cp bench/cosim/accumulator_demo.sp bench/cosim/msc_accumulator_cosim.sp $(COSIM_RUN)/
	cd $(COSIM_RUN) && $(NGSPICE) -b accumulator_demo.sp > accumulator_demo.log 2>&1 || { cat accumulator_demo.log; exit 1; }
	@grep -v -E '^(code_now|rail_now|gain_now|early_now) ' $(COSIM_RUN)/accumulator_demo.log | sed -n '/^transient reached/,$$p'

rtl-cosim-tracking-demo: $(RTL_BUILD)/msc_tracking.vvp
	$(PYTHON) -m msc.corner tt $(COSIM_RUN)
	ln -sfn ../msc_tracking.vvp $(COSIM_RUN)/msc_tracking.vvp
	cp bench/cosim/tracking_demo.sp bench/cosim/msc_tracking_cosim.sp $(COSIM_RUN)/
	cd $(COSIM_RUN) && $(NGSPICE) -b tracking_demo.sp > tracking_demo.log 2>&1 || { cat tracking_demo.log; exit 1; }
	@grep -v -E '^(code_now|fraction_now|skew_now|injection_now) ' $(COSIM_RUN)/tracking_demo.log | sed -n '/^transient reached/,$$p'

# synthesis onto the typical RVT cells of the kit
YOSYS ?= yosys
ASAP7_LIB_DIR ?= $(FLOW_HOME)/platforms/asap7/lib/NLDM
SEQ_LIB := $(ASAP7_LIB_DIR)/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
LOGIC_LIBS := $(ASAP7_LIB_DIR)/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz \
	$(ASAP7_LIB_DIR)/asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz \
	$(ASAP7_LIB_DIR)/asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz \
	$(ASAP7_LIB_DIR)/asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz

COMBINATIONAL_LIB := $(RTL_BUILD)/asap7_rvt_tt_combinational.lib

# dfflibmap takes an asynchronous reset flop only as the set-and-reset cell, so
# dfflegalize converts to that cell first. abc gets the four combinational
# libraries merged into one file, because when they are given separately its
# library loses the inverters and buffers, so &nf aborts and map drops every
# inversion.
RTL_SYNTH_SCRIPT := $(foreach lib,$(SEQ_LIB) $(LOGIC_LIBS),read_liberty -lib $(lib);) \
	read_slang $(LOGIC_SOURCES) --top msc_logic; \
	hierarchy -check -top msc_logic; \
	synth -flatten -top msc_logic; \
	select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH* t:$$_DLATCHSR*; \
	write_verilog -noattr $(RTL_BUILD)/msc_logic_generic.v; \
	dfflegalize -cell $$_DFF_P_ 01 -cell $$_DFF_N_ 01 -cell $$_DFFSR_PNN_ 01; \
	dfflibmap -dont_use SDF* -dont_use ICG* -liberty $(SEQ_LIB); \
	abc -D 500 -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -liberty $(COMBINATIONAL_LIB); \
	hilomap -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L; \
	opt_clean -purge; \
	select -assert-none t:$$* t:$$_*; \
	tee -o $(RTL_BUILD)/msc_logic_cells.txt stat; \
	check -assert; \
	write_verilog -noattr $(RTL_BUILD)/msc_logic_netlist.v

# one library with the header of SIMPLE and the cells of all four
$(COMBINATIONAL_LIB): $(LOGIC_LIBS)
	@mkdir -p $(@D)
	@for lib in $^; do test -f $$lib || { echo "missing Liberty file $$lib"; exit 1; }; done
	{ zcat $(filter %SIMPLE_RVT_TT_nldm_211120.lib.gz,$^) | awk '/^  cell \(/ {exit} {print}'; \
		for lib in $^; do zcat $$lib | awk 'found || /^  cell \(/ {found = 1; print}' | head -n -1; done; \
		echo "}"; } > $@.tmp
	@test "$$(grep -c '^  cell (' $@.tmp)" -eq 169 || { echo "merged library holds $$(grep -c '^  cell (' $@.tmp) cells, not 169"; exit 1; }
	mv $@.tmp $@

.PHONY: rtl-synth-logic

rtl-synth-logic: $(LOGIC_SOURCES) $(COMBINATIONAL_LIB)
	@mkdir -p $(RTL_BUILD)
	@test -f $(SEQ_LIB) || { echo "missing Liberty file $(SEQ_LIB)"; exit 1; }
	@echo "yosys: msc_logic onto the ASAP7 RVT TT cells, log in $(RTL_BUILD)/msc_logic_synth.log"
	@$(YOSYS) -q -l $(RTL_BUILD)/msc_logic_synth.log -p '$(RTL_SYNTH_SCRIPT)'
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/msc_logic_cells.txt | tail -1 | awk '{print "msc_logic cells:", $$1}'
	@grep -E '^ +[0-9]+ +DFF' $(RTL_BUILD)/msc_logic_cells.txt | awk '{total += $$1} END {print "msc_logic flops:", total}'
	@grep -E '^ +[0-9]+ +D[HL]L' $(RTL_BUILD)/msc_logic_cells.txt | awk '{total += $$1} END {print "msc_logic latches:", total + 0}'

# timing of the synthesised netlist at the slow and fast corners, before placement
STA ?= sta
RTL_STA_CORNERS := SS FF

.PHONY: rtl-sta

rtl-sta: rtl-synth-logic
	@for corner in $(RTL_STA_CORNERS); do \
		{ for lib in $(subst _TT_,_$${corner}_,$(notdir $(SEQ_LIB) $(LOGIC_LIBS))); do \
			echo "read_liberty $(ASAP7_LIB_DIR)/$$lib"; done; \
		echo "read_verilog $(RTL_BUILD)/msc_logic_netlist.v"; \
		echo "link_design msc_logic"; \
		echo "read_sdc rtl/msc_logic.sdc"; \
		echo "report_checks -path_delay min_max -group_path_count 1 -format end"; \
		echo "report_worst_slack -max"; \
		echo "report_worst_slack -min"; } > $(RTL_BUILD)/msc_logic_sta_$$corner.tcl; \
		$(STA) -no_splash -exit $(RTL_BUILD)/msc_logic_sta_$$corner.tcl > $(RTL_BUILD)/msc_logic_sta_$$corner.log 2>&1 \
			|| { tail -20 $(RTL_BUILD)/msc_logic_sta_$$corner.log; exit 1; }; \
		grep -q '^worst slack' $(RTL_BUILD)/msc_logic_sta_$$corner.log \
			|| { tail -20 $(RTL_BUILD)/msc_logic_sta_$$corner.log; exit 1; }; \
		grep '^worst slack' $(RTL_BUILD)/msc_logic_sta_$$corner.log | sed "s/^/$$corner /"; \
		! grep -q '^worst slack -' $(RTL_BUILD)/msc_logic_sta_$$corner.log || exit 1; \
	done

# The reset and start-up testbenches again on the synthesised netlist, with cell
# models that Yosys derives from the Liberty functions.
GATE_NETLIST := $(RTL_BUILD)/msc_logic_gates.v
GATE_SCRIPT := read_liberty -ignore_miss_func $(SEQ_LIB); read_liberty -ignore_miss_func $(COMBINATIONAL_LIB); \
	read_verilog $(RTL_BUILD)/msc_logic_netlist.v; hierarchy -top msc_logic; flatten; opt_clean; \
	write_verilog -noattr $(GATE_NETLIST).body

.PHONY: rtl-test-gates

$(GATE_NETLIST): rtl-synth-logic
	@printf '`timescale 1ps / 1ps\n' > $@.tmp
	$(YOSYS) -q -p '$(GATE_SCRIPT)'
	cat $@.body >> $@.tmp
	rm $@.body
	mv $@.tmp $@

rtl-test-gates: $(GATE_NETLIST)
	@for bench in reset sequence; do \
		$(IVERILOG) -g2012 -s tb_msc_logic_$$bench -o $(RTL_BUILD)/tb_msc_logic_$${bench}_gates.vvp \
			$(GATE_NETLIST) tests/rtl/tb_msc_logic_$$bench.sv || exit 1; \
		$(VVP) -n $(RTL_BUILD)/tb_msc_logic_$${bench}_gates.vvp > $(RTL_BUILD)/tb_msc_logic_$${bench}_gates.log \
			|| { cat $(RTL_BUILD)/tb_msc_logic_$${bench}_gates.log; exit 1; }; \
		grep -E '^(FAIL|x_outputs|[0-9]+ passed)' $(RTL_BUILD)/tb_msc_logic_$${bench}_gates.log | sed "s/^/$$bench gates: /"; \
		grep -q '^[0-9]* passed, 0 failed$$' $(RTL_BUILD)/tb_msc_logic_$${bench}_gates.log || exit 1; \
	done
	@grep -q '^x_outputs = 0$$' $(RTL_BUILD)/tb_msc_logic_reset_gates.log
