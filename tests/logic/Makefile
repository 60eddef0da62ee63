# brr_cal tests in Icarus, the calibration bench and the Yosys check for latches
ROOT  := ../..
BUILD := $(ROOT)/build/logic
RTL   := $(ROOT)/rtl/brr_cal.sv

.PHONY: all bench reset calbench synth

all: bench reset calbench synth

bench: $(BUILD)/tb_brr_cal.vvp
	vvp -n $<

reset: $(BUILD)/tb_brr_cal_reset.vvp
	vvp -n $<

# one compile and run for each case of the case file
calbench:
	python3 calbench.py $(ROOT)/tests/cases/calbench.txt $(BUILD)/calbench

$(BUILD)/%.vvp: %.sv $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL) $<

# slang turns a latch in always_comb into a loop, so loops are checked as well
synth:
	yosys -q -p "read_slang $(RTL); synth -top brr_cal; check -assert; select -assert-none t:*latch* t:*LATCH*"
	@echo "latches = 0"
