# Finstep: build the views that the benches and sign-off read.
# make netlists      xschem leaf cells -> build/xschem/CELL.spice
# make logic-netlist Yosys synthesis of rtl/ -> build/netlist/finstep_logic.spice
# make logic-tb      the RTL testbench (Icarus); prints failures = N
# make stimulus      the committed wideband stimulus, from finstep.codes
# make test          pytest, then the sign-off run (the README's test command)
# make wideband      the main job: the wideband characterisation at tt

CELLS := latch_driver sw_pair cs_array bias_mirror rload
NETLISTS := $(CELLS:%=build/xschem/%.spice)
export PDK := ihp-sg13g2

.PHONY: all netlists logic-netlist logic-tb stimulus test wideband signoff clean
all: netlists logic-netlist

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch scripts/xschem_netlist.py
	python3 scripts/xschem_netlist.py $< build/xschem

logic-tb:
	bash scripts/logic_tb.sh

logic-netlist: build/netlist/finstep_logic.spice
build/netlist/finstep_logic.spice: rtl/finstep_logic.sv rtl/thermo_decoder.sv scripts/synth.ys scripts/logic_netlist.py
	TMPDIR=/tmp yosys -q -c scripts/synth.ys
	python3 scripts/logic_netlist.py

clean:
	rm -rf build
