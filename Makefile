# Finstep: build the views that the benches and sign-off read.
# make netlists      xschem leaf cells -> build/xschem/CELL.spice
# make logic-netlist Yosys synthesis of rtl/ -> build/netlist/finstep_logic.spice
# make logic-tb      the RTL testbench (Icarus); prints failures = N
# make latch-bench   the latch driver's own bench at tt
# make core-check    a dac_core transient at tt, every bit toggling
# make deps          the Python packages (pip, requirements.txt)
# make stimulus      the committed wideband stimulus, from finstep.codes
# make test          pytest, then the sign-off run (the README's test command)
# make wideband      the main job: the wideband characterisation at tt

CELLS := latch_driver sw_pair cs_array bias_mirror rload
NETLISTS := $(CELLS:%=build/xschem/%.spice)
export PDK := ihp-sg13g2

.PHONY: all deps netlists logic-netlist logic-tb latch-bench core-check stimulus test wideband clean
all: netlists logic-netlist

# Python packages the project imports, and its test runner
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch scripts/xschem_netlist.py
	python3 scripts/xschem_netlist.py $< build/xschem

logic-tb:
	bash scripts/logic_tb.sh

logic-netlist: build/netlist/finstep_logic.spice
build/netlist/finstep_logic.spice: rtl/finstep_logic.sv rtl/thermo_decoder.sv scripts/synth.ys scripts/logic_netlist.py
	TMPDIR=/tmp yosys -q -c scripts/synth.ys
	python3 scripts/logic_netlist.py

stimulus:
	python3 -m finstep.codes --write stimulus

# The latch driver's own bench at tt (crossing, switch node, delay, energy), standalone
latch-bench: netlists
	mkdir -p build/latch_bench
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/latch_bench/
	echo 'set num_threads=1' >> build/latch_bench/.spiceinit
	cd build/latch_bench && ngspice -b ../../benches/latch_driver.sp

# A design check of dac_core at tt (every bit toggling): crossing, skew, switch node, power; standalone
core-check: netlists
	mkdir -p build/core_check
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/core_check/
	echo 'set num_threads=1' >> build/core_check/.spiceinit
	cd build/core_check && ngspice -b ../../benches/core_toggle.sp && python3 ../../benches/core_toggle.py

# The main job: the wideband characterisation of the whole DAC at tt (two transistor transients, fitted)
wideband: deps netlists logic-netlist
	signoff sim signoff/finstep.toml wideband --corner tt

# The tests: the estimator's cases, then the sign-off run; the list of what is still unmet is printed
test: deps netlists logic-netlist
	python3 -m pytest -q tests
	status=0; signoff run signoff/finstep.toml || status=$$?; \
	echo "== signoff/pending: what is not met yet, and why"; cat signoff/pending; exit $$status

clean:
	rm -rf build
