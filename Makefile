# Finstep: build the views that the benches and sign-off read.
# make netlists      xschem leaf cells -> build/xschem/CELL.spice
# make logic-netlist Yosys synthesis of rtl/ -> build/netlist/finstep_logic.spice
# make logic-tb      the RTL testbench (Icarus); prints failures = N
# make latch-bench   the latch driver's own bench at tt
# make core-check    the switch_node bench of dac_core at tt, every bit toggling
# make deps          the Python packages (pip, requirements.txt)
# make stimulus      the committed wideband stimulus, from finstep.codes
# make test          pytest, then the sign-off run (the README's test command)
# make wideband      the main job: the wideband characterisation at tt
# make crossings     the crossed corners (sf, fs, ff at 1.08 V, passives against transistors), outside CI
# make flow          the logic through the stock OpenROAD flow: slack at the slow and fast corners, DRC
# make model         the behavioural model bench at ss_cold and ss_hot
# make model-sine    a transistor sine near fs/3 against the model (SINE_CORNER, default ss_hot)
# make logic-record  sequence A with and without the logic at tt and ss_hot, outside CI

CELLS := latch_driver sw_pair cs_array bias_mirror rload vddl_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
export PDK := ihp-sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# ngspice processes within the cores: a command bench (wideband, model) runs at most SPICE_JOBS decks at
# once, and signoff runs at most SIGNOFF_JOBS commands, SPICE_JOBS x SIGNOFF_JOBS <= the cores
CORES := $(shell nproc)
SPICE_JOBS := $(if $(filter 1,$(CORES)),1,2)
SIGNOFF_JOBS := $(shell echo $$(( $(CORES) / $(SPICE_JOBS) )))
export FINSTEP_SPICE_JOBS := $(SPICE_JOBS)

.PHONY: all deps netlists logic-netlist logic-tb latch-bench core-check stimulus test wideband clean
all: netlists logic-netlist

# Python packages the project imports, and its test runner
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch scripts/xschem_netlist.py
	python3 scripts/xschem_netlist.py $< build/xschem

logic-tb:
	bash scripts/logic_tb.sh | tee /dev/stderr | grep -qx 'failures = 0'

logic-netlist: build/netlist/finstep_logic.spice
	python3 scripts/check_cells.py
build/netlist/finstep_logic.spice: rtl/finstep_logic.sv rtl/thermo_decoder.sv scripts/synth.ys scripts/logic_netlist.py
	TMPDIR=/tmp yosys -q -c scripts/synth.ys
	python3 scripts/logic_netlist.py

stimulus:
	python3 -m finstep.codes --write stimulus

# The latch driver's own bench at tt on vddl_gen (crossing, both switches off, VDDL against the floor, charge per event)
latch-bench: netlists
	signoff sim --out build/latch_bench signoff/finstep.toml latch_driver --corner tt

# The switch_node bench of dac_core at tt (every bit toggling): common-source node, skew, gate delay
core-check: netlists
	signoff sim --out build/core_check signoff/finstep.toml switch_node --corner tt

# The main job: the wideband characterisation at tt (A and B on dac_core, D of the whole finstep, fitted)
wideband: deps netlists logic-netlist extract
	signoff sim signoff/finstep.toml wideband --corner tt

# The tests: the estimator's cases, then the sign-off run; the list of what is still unmet is printed
test: deps netlists logic-netlist extract
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	python3 scripts/check_extracted.py build/signoff/finstep/spec || status=1; \
	echo "== signoff/pending: what is not met yet, and why"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Numerics ladder of the wideband bench at tt and ss_hot: the bench's own run at each corner (its header and
# cells), then a 60-symbol slice of sequence A on dac_core at three rungs of reltol and max step, the bench's
# rung with the other sampler and a converged reference (at most the cores' count of ngspice at once)
.PHONY: numerics
numerics: deps netlists logic-netlist extract
	signoff sim -j $(SIGNOFF_JOBS) --out build/numerics/signoff signoff/finstep.toml wideband --corner tt,ss_hot
	python3 -m finstep.ladder --signoff-out build/numerics/signoff --corner tt,ss_hot --jobs $(CORES)

# Sequence A through the whole finstep with its logic against the bench's run on dac_core, at tt and ss_hot
# (outside CI): SDR, b and bandwidth of both and their differences, in build/logic_record/CORNER
LOGIC_RECORD := build/logic_record/signoff
.PHONY: logic-record
logic-record: deps netlists logic-netlist extract
	signoff sim -j $(SIGNOFF_JOBS) --out $(LOGIC_RECORD) signoff/finstep.toml wideband --corner tt,ss_hot
	for corner in tt ss_hot; do \
	  run=$(LOGIC_RECORD)/spec/wideband/$$corner; \
	  SPICE_USERINIT_DIR=$(CURDIR)/$(LOGIC_RECORD)/spice python3 -m finstep.wideband --with-logic \
	    --dir build/logic_record/$$corner --header $$run/header.spice --netlist $$run/cells.spice \
	    --against $$run/wave_a.txt > build/logic_record/$$corner.txt || exit 1; \
	  cat build/logic_record/$$corner.txt; \
	done

# The drawn current-source array (layout/cs_array.tcl, Magic in batch): build/layout/cs_array.{mag,gds}
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout extract array-rc
layout: build/layout/cs_array.gds
build/layout/cs_array.gds: layout/cs_array.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cs_array.tcl </dev/null
	test -s build/layout/cs_array.gds

# The array for the whole DAC (design review D1, F9): signoff's flat extraction, each cell's fingers merged
# into the schematic's devices with their junctions summed -> build/extract/cs_array.spice; prints the
# device count and each cell's common-source and drain-bus capacitance
extract: build/extract/cs_array.spice
build/extract/cs_array.spice: build/layout/cs_array.gds build/xschem/cs_array.spice scripts/extract_array.py
	rm -rf build/extract && mkdir -p build/extract
	signoff extract signoff/cs_array.toml cs_array
	python3 scripts/extract_array.py build/extracted/cs_array.spice $@ build/xschem/cs_array.spice

# The drop on VDDA and VBP across the drawn array, once, by an R-and-C extraction of the array bench at tt
# (outside CI; budget 100 uV on any unit's V_SG): build/array_rc
array-rc: build/layout/cs_array.gds netlists
	python3 scripts/array_rc.py

# Crossed corners, outside CI (benches/crossings/crossings.toml): each block's shortest bench once at sf and fs
# (1.08 V, -40 and 105 C), ff at 1.08 V and 105 C, ss with bcs passives at -40 C and ff with wcs passives at
# 105 C, held to the project's limits; table in build/crossings/spec/table.md. Two ngspice at once.
.PHONY: crossings
crossings: netlists logic-netlist build/extract/cs_array.spice
	signoff run -j 2 --only spec --out build/crossings benches/crossings/crossings.toml

# The logic through the stock OpenROAD flow (flow/): slack at the slow and fast corners, route and KLayout DRC
.PHONY: flow
flow:
	python3 scripts/flow.py

# A transistor sine of 256 symbols near fs/3 (bin 83) against the model at a slow corner, outside CI:
# HD2, HD3 and SFDR of both after a per-phase line in the code (three ngspice at once)
.PHONY: model-sine
SINE_CORNER ?= ss_hot
model-sine: deps netlists extract
	signoff sim --out build/model_sine/$(SINE_CORNER) signoff/finstep.toml model_sine --corner $(SINE_CORNER)

# The behavioural model at the slow corners: its own .op, .noise and dac_core transients (three ngspice a corner)
.PHONY: model
model: deps netlists extract
	signoff sim --out build/model/ss_cold signoff/finstep.toml model --corner ss_cold
	signoff sim --out build/model/ss_hot signoff/finstep.toml model --corner ss_hot
