PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

CELLS := fesk_bootstrap fesk_samplecap fesk_plate_switch fesk_ssf fesk_trimdac \
         fesk_strongarm fesk_clockgen fesk_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists clean

all: netlists build/lvs/fesk_core.spice

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist itself is checked.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; rm -f $@; exit 1; }

clean:
	rm -rf build

# CORE SCHEMATIC FOR LVS
# The four drawn leaves and fesk_core in one file. xschem comments out a top cell's subckt lines.
CORE_LEAVES := fesk_bootstrap fesk_samplecap fesk_plate_switch fesk_ssf

build/lvs/fesk_core.spice: $(CORE_LEAVES:%=build/netlist/%.spice) spice/fesk_core.spice
	@mkdir -p build/lvs
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    $(CORE_LEAVES:%=build/netlist/%.spice) > $@.tmp
	cat spice/fesk_core.spice >> $@.tmp
	mv $@.tmp $@

# LAYOUT
# Magic exits 0 when the script stops early, so the GDS itself is checked.
.PHONY: layout
all: layout
layout: build/layout/fesk_core.gds build/extracted_merged/fesk_core.spice

build/layout/fesk_core.gds: layout/fesk_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) \
	    layout/fesk_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { tail -n 20 build/layout/magic.log; exit 1; }

# COSIM
# vlnggen names the library after its first .v argument and trips over stray headers, so it runs in an
# emptied folder. ngspice exits 0 when the build fails, so the library itself is checked.
.PHONY: cosim
all: cosim
cosim: build/cosim/fesk_cal_cosim.so

build/cosim/fesk_cal_cosim.so: rtl/fesk_cal_cosim.v rtl/fesk_cal.sv
	rm -rf build/cosim
	@mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/fesk_cal_cosim.v ../../rtl/fesk_cal.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# CALIBRATION LOGIC FLOW
# The stock OpenROAD flow on sky130_fd_sc_hd, into build/flow.
.PHONY: flow
flow:
	python3 flow/cal_flow.py

# TESTS
BENCHES := function sfdr settling offset wakeup power pdcurrent noise stability window stress model

.PHONY: test typical
test: all
	python3 -m pytest -q
	signoff run signoff/fesk_core.toml
	signoff run signoff/fesk.toml
	python3 benches/run_time.py build/signoff/fesk/spec build/signoff/fesk_core/spec \
	    build/signoff/fesk/faults/*/run/spec

typical: all
	@for bench in $(BENCHES); do signoff sim signoff/fesk.toml $$bench --corner tt || exit 1; done

# CROSSED CORNERS
# Outside CI: the table is written whatever the verdict, and the target fails when a crossing does.
.PHONY: crossed
crossed: all
	@mkdir -p build
	signoff run sweeps/crossed.toml > build/crossed.log 2>&1; status=$$?; \
	python3 sweeps/crossed_table.py sweeps/crossed.toml build/signoff/crossed/spec/values.csv \
	    --run "\`\`make crossed\`\` at commit $$(git describe --always --dirty), $$(date -u +%Y-%m-%d)" \
	    --output doc/crossed_corners.rst || exit 1; \
	tail -n 3 build/crossed.log; exit $$status

# EXTRACTION
# Magic extracts every finger as a device of its own, which multiplies the simulated device count,
# so the fingers are joined again into devices with nf as the schematics have them.
build/extracted_merged/%.spice: build/layout/%.gds build/lvs/%.spice layout/extract.toml layout/merge_fingers.py
	@mkdir -p build/extracted_merged
	signoff extract layout/extract.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# REVIEW RUNS
# Outside CI: the runs that answer the design review, each bench at the corners it names. The table
# is written whatever the runs show, and the target fails when one of them could not run. A subset
# can be rerun with REVIEW_RUNS; each section of the table names the commit of its own run.
.PHONY: review
REVIEW_RUNS := hold_common_mode:tt,ss_cold,fs_cold,ff_hot vcmi_high:ss_cold vcmi_low:ss_cold \
               forced_offset:tt code_sweep:tt,ss_cold,fs_cold,ss_hot,ff_hot
review: all
	@mkdir -p build/review
	status=0; for run in $(REVIEW_RUNS); do \
	    bench=$${run%%:*}; corners=$${run#*:}; \
	    echo "$$(git describe --always --dirty), $$(date -u +%Y-%m-%d)" > build/review/$$bench.run; \
	    signoff sim sweeps/review.toml $$bench --corner $$corners -j 3 --out build/review/$$bench \
	        > build/review/$$bench.log 2>&1 || status=1; \
	    tail -n 2 build/review/$$bench.log; \
	done; \
	python3 sweeps/review_table.py build/review --output doc/review_runs.rst || exit 1; \
	exit $$status
