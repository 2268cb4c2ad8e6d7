# Sequencer RTL, its d_cosim image, its Icarus testbench and reset test

IVERILOG ?= iverilog
VVP ?= vvp

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/sequencer.sv
RTL_FLAGS := -g2012 -Wall
RTL_TESTS := sequencer_tb sequencer_reset_tb

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/sequencer.vvp

# ngspice loads this image through d_cosim, so its only root is the cosim top.
$(RTL_BUILD)/sequencer.vvp: $(RTL_SOURCES) rtl/sequencer_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s sequencer_cosim -o $@ $^

$(RTL_BUILD)/%_tb.vvp: $(RTL_SOURCES) tests/%_tb.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) $(RTL_FLAGS) -s $*_tb -o $@ $^

# Each testbench ends with $finish even when cases fail, so a non-zero exit
# means it stopped early. The summary line must also read clean.
rtl-test: $(RTL_TESTS:%=$(RTL_BUILD)/%.vvp)
	$(VVP) -n $(RTL_BUILD)/sequencer_tb.vvp > $(RTL_BUILD)/sequencer_tb.log; status=$$?; \
	cat $(RTL_BUILD)/sequencer_tb.log; \
	test $$status -eq 0 && grep -Eq '^sequencer_tb: [0-9]+ passed, 0 failed$$' $(RTL_BUILD)/sequencer_tb.log
	$(VVP) -n $(RTL_BUILD)/sequencer_reset_tb.vvp > $(RTL_BUILD)/sequencer_reset_tb.log; status=$$?; \
	cat $(RTL_BUILD)/sequencer_reset_tb.log; \
	test $$status -eq 0 && grep -Eq '^sequencer_reset_tb: 0 unknown output bits over [0-9]+ clock edges$$' $(RTL_BUILD)/sequencer_reset_tb.log
