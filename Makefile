PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB   := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(HD)/spice/sky130_fd_sc_hd.spice
CONFIG   := signoff/channel.toml
CORE_CONFIG := signoff/core.toml
CORNER   ?= tt

export TMPDIR := /tmp

.PHONY: all rtl layout reduced layout-plot function bench unit records cm-mismatch trim-law crossings bias-grid test signoff plots clean

all: function

rtl: build/rtl/channel_ctrl.spice build/rtl/channel_ctrl.vvp

# drawn blocks, each from its Magic script on the kit's device generators
LAYOUTS := cmfb gm_cell replica_bias
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/gds/%.gds)

# magic exits 0 whatever its script did, so the GDS is removed first and must come back
build/gds/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@; see build/gds/$*.log" >&2; exit 1; }

# Magic's flat netlist of each drawn block, every unit and dummy its own device, and the same netlist with
# its parallel units merged, which the configurations simulate
reduced: $(LAYOUTS:%=build/flat/%.spice) $(LAYOUTS:%=build/reduced/%.spice)

build/flat/%.spice: build/gds/%.gds spice/%.spice layout/extract.toml
	@mkdir -p $(@D)
	rm -f $@ build/extracted/$*.spice
	signoff extract layout/extract.toml $*
	grep -q "extracted by Magic" build/extracted/$*.spice
	cp build/extracted/$*.spice $@

build/reduced/%.spice: build/flat/%.spice spice/%.spice ossicle/reduce.py
	$(PYTHON) -m ossicle.reduce $< $@ --schematic spice/$*.spice

# pictures of the drawn blocks for the documents, with a Python that has the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout-plot: layout
	for cell in $(LAYOUTS); do \
	  PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/plot.py build/gds/$$cell.gds $$cell doc/$${cell}_layout.png || exit 1; \
	done

build/rtl/channel_ctrl.json: rtl/channel_ctrl.sv
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -p "read_slang $<; hierarchy -top channel_ctrl; \
	  synth -top channel_ctrl -flatten; \
	  dfflibmap -liberty $(HD_LIB) -dont_use *lpflow*; \
	  abc -liberty $(HD_LIB) -dont_use *lpflow* -dont_use *probe*; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; stat; write_json $@"

build/rtl/channel_ctrl.spice: build/rtl/channel_ctrl.json ossicle/netlist.py
	$(PYTHON) -m ossicle.netlist $< $(HD_SPICE) $@ --top channel_ctrl

build/rtl/channel_ctrl_gates.v: build/rtl/channel_ctrl.json
	yosys -q -p "read_json $<; write_verilog -noattr $@"

# gate netlist on the kit's functional models, for d_cosim in the function bench
build/rtl/channel_ctrl.vvp: build/rtl/channel_ctrl_gates.v benches/channel_ctrl_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s channel_ctrl_cosim -o $@ \
	  $(HD)/verilog/primitives.v $(HD)/verilog/sky130_fd_sc_hd.v $^

# whole channel at one corner, with its figures
function: rtl
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner: make bench BENCH=cmstep CORNER=slow_cold
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

# benches that no row of the limits reads, kept as records of the design review at every corner;
# their results are copied into the README, failures too
RECORDS := gatebias gm_op gm_noise nmos_noise phases trim_law twotone steps ripple

records: rtl
	@mkdir -p build/records
	@status=0; for bench in $(RECORDS); do \
	  ( signoff sim $(CONFIG) $$bench --out build/records/$$bench > build/records/$$bench.log 2>&1; \
	    echo $$? > build/records/$$bench.status ) & \
	done; wait; \
	for bench in $(RECORDS); do \
	  grep -E "^$$bench (tt|slow_cold|fast_hot):" build/records/$$bench.log; \
	  good=$$(grep -E "^$$bench (tt|slow_cold|fast_hot): [a-z0-9_]+=" build/records/$$bench.log | grep -vcE "ngspice: |exited with|gave no value|no line"); \
	  [ "$$good" = 3 ] && [ "$$(cat build/records/$$bench.status)" = 0 ] || { echo "record $$bench failed"; status=1; }; \
	done; exit $$status

# output CM error of 30 whole-filter mismatch samples at tt, against the cm_error limit with the worst corner
# figure added: CM_CORNER_MV (with CM_CORNER_SOURCE) when given, or else the worst corner's passband cm_error
# in the report of the last sign-off run; with neither, the target fails before it simulates
CM_CORNER_MV     ?=
CM_CORNER_SOURCE ?= given on the make command line
CM_REPORT        ?= build/signoff/channel/report.json
CM_CORNER         = $(if $(strip $(CM_CORNER_MV)),--corner-mv $(CM_CORNER_MV) --corner-source "$(CM_CORNER_SOURCE)",--report $(CM_REPORT))
JOBS             ?= 2

cm-mismatch:
	@mkdir -p build/records
	@$(PYTHON) -m ossicle.cm_mismatch --corner-only $(CM_CORNER) || exit 1; \
	  status=0; signoff sim $(CONFIG) cm_mismatch --corner tt --samples 30 -j $(JOBS) --out build/records/cm_mismatch \
	    > build/records/cm_mismatch.log 2>&1 || status=1; \
	  grep -E "^cm_mismatch tt" build/records/cm_mismatch.log; \
	  $(PYTHON) -m ossicle.cm_mismatch build/records/cm_mismatch --samples 30 $(CM_CORNER) \
	    > build/records/cm_mismatch.txt || status=1; \
	  cat build/records/cm_mismatch.txt; exit $$status

# trim law over all codes at 27 C and 1.8 V of tt, ss, ff, sf and fs
trim-law:
	@mkdir -p build/records
	@status=0; signoff sim corners/trim_law.toml trim_law -j $(JOBS) --out build/records/trim_law_process \
	    > build/records/trim_law_process.log 2>&1 || status=1; \
	  for corner in tt ss ff sf fs; do \
	    log=build/records/trim_law_process/spec/trim_law/$$corner/run.log; \
	    echo "trim_law $$corner: $$(grep -hE '^trim_(span_low_db|span_high_db|step_max_db|monotonic) = ' $$log 2>/dev/null | tr '\n' ' ')"; \
	    [ $$(grep -cE '^trim_(span_low_db|span_high_db|step_max_db|monotonic) = ' $$log 2>/dev/null) = 4 ] || status=1; \
	    grep -qE '^trim_monotonic = 1$$' $$log 2>/dev/null || status=1; \
	  done; exit $$status

# each block's shortest bench and the passband at the crossed corners, a record kept in the README; one
# call, so that the short benches fill the cores beside the long passband runs
CROSSINGS := passband cmstep offset reference phases
CROSSINGS_ALT := $(shell echo $(CROSSINGS) | tr ' ' '|')

crossings: rtl layout reduced
	@mkdir -p build/crossings
	@status=0; signoff sim corners/crossings.toml $(CROSSINGS) -j $(JOBS) --out build/crossings/run \
	    > build/crossings/run.log 2>&1 || status=1; \
	  grep -E "^(($(CROSSINGS_ALT)) [a-z_]+|row )" build/crossings/run.log; exit $$status

# the reference bench from en over the supply and temperature ranges at each process, a record kept in the
# README
bias-grid:
	@mkdir -p build/records
	@status=0; signoff sim corners/bias_grid.toml reference -j $(JOBS) --out build/records/bias_grid \
	    > build/records/bias_grid.log 2>&1 || status=1; \
	  grep -E "^(reference [a-z_]+|row )" build/records/bias_grid.log; \
	  ! grep -qE "^row .*(missed|not measured)" build/records/bias_grid.log && exit $$status

# At most four simulations at once: with 8 to 12 sharing 8 cores, a filter transient took about half
# as much CPU again as on a machine running four.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); [ $$cores -gt 4 ] && cores=4; echo $$cores)

# the pending list is printed whatever the verdict; records are not part of the test
test: rtl layout reduced unit
	@status=0; signoff run -j $(SIGNOFF_JOBS) $(CONFIG) || status=$$?; \
	  signoff run -j $(SIGNOFF_JOBS) $(CORE_CONFIG) || status=$$?; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) -m ossicle.plots
