# Conversion control, trim tester and the standard-cell netlist

PDK_ROOT      ?= /opt/pdk
IVERILOG      ?= iverilog
YOSYS         ?= yosys
PYTHON        ?= python3

LOGIC_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SPICE   := $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice
LOGIC_FLOPS   := 30
LOGIC_RTL     := rtl/sar_ctrl.sv rtl/clock_gate.sv

.PHONY: rtl netlist test

rtl: build/rtl/sar_ctrl.vvp build/rtl/trim_tester.vvp build/rtl/trim_station.vvp build/rtl/trim_station_midconversion.vvp

build/rtl/sar_ctrl.vvp: $(LOGIC_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sar_ctrl -o $@ $(LOGIC_RTL)

build/rtl/trim_tester.vvp: tb/trim_tester.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s trim_tester -o $@ tb/trim_tester.sv

build/rtl/trim_station.vvp: tb/trim_tester.sv $(LOGIC_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s trim_station -o $@ tb/trim_tester.sv $(LOGIC_RTL)

# TEST rises at clock 20 (1187.5 ns), at the start of cycle 7 of the first
# conversion after an EN at 100 ns. The harness clock's edge at 0 ns is clock 1.
build/rtl/trim_station_midconversion.vvp: tb/trim_tester.sv $(LOGIC_RTL) rtl/Makefile
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s trim_station -Ptrim_station.EnterAfter=20 -Ptrim_station.StartWait=8 -Ptrim_station.Settle=2 -o $@ tb/trim_tester.sv $(LOGIC_RTL)

netlist: build/synth/sar_ctrl.spice

# abc hangs with a long TMPDIR or a dumb terminal, so both are set here.
build/synth/sar_ctrl.v: $(LOGIC_RTL) scripts/synth_sar_ctrl.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp TERM=xterm LIBERTY=$(LOGIC_LIBERTY) SYNTH_DIR=$(@D) \
		$(YOSYS) -q -l $(@D)/yosys.log -c scripts/synth_sar_ctrl.tcl
	@flops=$$(grep -cE '^ *sg13g2_s?df' $@); \
	latches=$$(grep -cE '^ *sg13g2_(dl|lgcp|slgcp)' $@); \
	echo "sar_ctrl: $$flops flip-flops (limit $(LOGIC_FLOPS)), $$latches clock-gate or latch cells"; \
	if [ "$$flops" -gt $(LOGIC_FLOPS) ] || [ "$$flops" -eq 0 ]; then rm -f $@; exit 1; fi

build/synth/sar_ctrl.spice: build/synth/sar_ctrl.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(LOGIC_SPICE) $@

test:
	bash tests/test_logic.sh
