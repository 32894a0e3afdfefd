SHELL := /bin/bash
.DELETE_ON_ERROR:

CELLS := xor2_1 xnor2_1 xor3_1 eq2_1
CORNERS := tt_025C_1v80 ss_100C_1v60
BUILD := build
TOOLS := $(BUILD)/tools
WHORL := $(TOOLS)/whorl
RULES := rules/sky130_hs.rules
KIT_LIB := $(FLOW_HOME)/platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
KIT_LEF := $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef
KIT_GDS := $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
JOBS ?= $(shell nproc)
BLOCK := $(BUILD)/block/proof
BLOCK_RESULTS := $(BLOCK)/results/sky130hs/proof/base

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
CHECKS := $(CELLS:%=$(BUILD)/check/%.rpt) $(CELLS:%=$(BUILD)/extract/%.rpt)
LIBS := $(CORNERS:%=$(BUILD)/views/whorlgen__%.lib)
CELL_VIEWS := $(foreach cell,$(CELLS),$(foreach view,lef v rst,$(BUILD)/views/$(cell)/$(cell).$(view)))
COMPARES := $(foreach corner,$(CORNERS),$(CELLS:%=$(BUILD)/compare/$(corner)/%.cmp))

# the nearest kit cell of each drawn cell, the one that its width row names
nearest_kit_cell = $(shell sed -n '/^name = "$(1)_width"$$/,/^about = /s/^about = "no wider than \(sky130_fd_sc_hs__[a-z0-9_]*\):.*/\1/p' signoff/whorlgen.limits.toml)
$(foreach cell,$(CELLS),$(eval KIT_CELL_$(cell) := $(call nearest_kit_cell,$(cell))))

# the Liberty files that give the datasheet's entry at each corner; ss takes its target load from tt
ENTRY_LIBS_tt_025C_1v80 := $(BUILD)/views/whorlgen__tt_025C_1v80.lib
ENTRY_LIBS_ss_100C_1v60 := $(BUILD)/views/whorlgen__tt_025C_1v80.lib $(BUILD)/views/whorlgen__ss_100C_1v60.lib
ENTRY_OPTIONS_tt_025C_1v80 := --lib-tt $(BUILD)/views/whorlgen__tt_025C_1v80.lib
ENTRY_OPTIONS_ss_100C_1v60 := --lib-tt $(BUILD)/views/whorlgen__tt_025C_1v80.lib --lib-ss $(BUILD)/views/whorlgen__ss_100C_1v60.lib

.PHONY: all setup tools test layouts check compare views-built views block signoff clean kit kit-pairs kit-compare

# the whole job: tools, the precheck and comparison of every cell, every view
# under build/, then the sign-off run; each stage prints its time for doc/ci.rst
all:
	@start=$$(date +%s); $(MAKE) tools && echo "time: tools $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) -j$(JOBS) check && echo "time: check $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) -j$(JOBS) views-built && echo "time: views-built $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) block && echo "time: block $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); signoff run signoff/whorlgen.toml && echo "time: signoff $$(( $$(date +%s) - start )) s"

# Debian's GoogleTest and the klayout module of $PYTHON_EXE, the Python that the tests
# run, each installed only where it is missing and announced first
setup:
	@test -n "$(PYTHON_EXE)" || { echo "setup: PYTHON_EXE is not set; the tests run Python from it" >&2; exit 1; }
	@dpkg -s libgtest-dev >/dev/null 2>&1 || { \
	  echo "setup: GoogleTest is missing (the unit tests need it); installing googletest and libgtest-dev with apt-get"; \
	  apt-get update && apt-get install -y googletest libgtest-dev; }
	@"$(PYTHON_EXE)" -c "import klayout.db" 2>/dev/null || { \
	  echo "setup: $(PYTHON_EXE) has no klayout module (the read-back tests need it); installing klayout with pip"; \
	  "$(PYTHON_EXE)" -m pip install klayout; }

tools: setup
	cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(TOOLS) -j$(JOBS)

$(WHORL):
	$(MAKE) tools

# listed misses (tests labelled miss) run first and are printed without failing; every
# other test must pass
test: tools
	@misses=$$(ctest --test-dir $(TOOLS) -N -L miss | sed -n 's/^Total Tests: //p'); \
	if [ "$${misses:-0}" -gt 0 ]; then \
	  echo "test: $$misses listed misses, run without failing make test"; \
	  ctest --test-dir $(TOOLS) -L miss --output-on-failure || true; \
	else \
	  echo "test: no listed misses"; \
	fi
	ctest --test-dir $(TOOLS) -LE miss --output-on-failure -j$(JOBS)

define cell_rules
# compaction and writing alone make the GDS, the build of every layout fault; the GDS
# and the .mag are one grouped target, so that a failed run deletes both
$(BUILD)/gds/$(1).gds $(BUILD)/views/$(1)/$(1).mag &: cells/$(1)/$(1).stick $(RULES) $(WHORL)
	@mkdir -p $(BUILD)/gds $(BUILD)/views/$(1) $(BUILD)/compact
	$(WHORL) compact --rules $(RULES) --stick $$< --gds $(BUILD)/gds/$(1).gds \
	  --mag $(BUILD)/views/$(1)/$(1).mag --report $(BUILD)/compact/$(1).rpt

$(BUILD)/check/$(1).rpt: $(BUILD)/gds/$(1).gds $(RULES) $(WHORL)
	@mkdir -p $$(@D)
	$(WHORL) check --rules $(RULES) --gds $$< --report $$@

$(BUILD)/extract/$(1).rpt: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).cdl cells/$(1)/$(1).stick $(RULES) $(WHORL)
	@mkdir -p $$(@D)
	$(WHORL) extract --rules $(RULES) --gds $$< --cdl cells/$(1)/$(1).cdl --stick cells/$(1)/$(1).stick \
	  --spice $(BUILD)/extract/$(1).spice --report $$@

$(BUILD)/views/$(1)/$(1).lef: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).stick $(RULES) $(WHORL)
	@mkdir -p $$(@D)
	$(WHORL) lef --rules $(RULES) --stick cells/$(1)/$(1).stick --gds $$< --out $$@

$(BUILD)/views/$(1)/$(1).v: $(BUILD)/views/whorlgen__tt_025C_1v80.lib cells/$(1)/$(1).stick $(WHORL)
	$(WHORL) verilog --lib $$< --stick cells/$(1)/$(1).stick --out $$@

$(BUILD)/views/$(1)/$(1).rst: $(LIBS) $(BUILD)/views/$(1)/$(1).lef cells/$(1)/$(1).stick cells/$(1)/$(1).cdl \
                             cells/$(1)/$(1).topology.rst $(CORNERS:%=$(BUILD)/compare/%/$(1).cmp) $(WHORL)
	$(WHORL) datasheet --stick cells/$(1)/$(1).stick --cdl cells/$(1)/$(1).cdl \
	  --lef $(BUILD)/views/$(1)/$(1).lef --topology cells/$(1)/$(1).topology.rst \
	  --lib-tt $(BUILD)/views/whorlgen__tt_025C_1v80.lib \
	  --lib-ss $(BUILD)/views/whorlgen__ss_100C_1v60.lib --kit-lib $(KIT_LIB) --kit-lef $(KIT_LEF) \
	  --compare-tt $(BUILD)/compare/tt_025C_1v80/$(1).cmp --compare-ss $(BUILD)/compare/ss_100C_1v60/$(1).cmp --out $$@
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# the sign-off's extraction is the netlist that characterisation simulates; one
# run extracts every cell
$(BUILD)/extracted/cells.stamp: $(GDS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
	signoff extract signoff/whorlgen.toml $(CELLS)
	@touch $@

# one characterisation run for each cell and corner, side by side under make -j
define corner_rules
$(BUILD)/char/$(1)/$(2)/$(2).char: $(BUILD)/extracted/cells.stamp cells/$(2)/$(2).stick $(WHORL)
	$(WHORL) char --cell $(2) --corner $(1) --netlist $(BUILD)/extracted/$(2).spice \
	  --stick cells/$(2)/$(2).stick --out $(BUILD)/char/$(1)/$(2)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call corner_rules,$(corner),$(cell)))))

# each cell beside its nearest kit cell in one deck for each corner, at the datasheet's
# entry, from the netlists that the project's own Magic script extracts into build/kit/CELL
define compare_rules
$(BUILD)/compare/$(1)/$(2).cmp: $(BUILD)/kit/$(2)/$(2).spice $(BUILD)/kit/$(2)/$(KIT_CELL_$(2)).spice cells/$(2)/$(2).stick \
                               $(ENTRY_LIBS_$(1)) $(WHORL)
	$(WHORL) compare --cell $(2) --corner $(1) --stick cells/$(2)/$(2).stick --netlist $(BUILD)/kit/$(2)/$(2).spice \
	  --kit-netlist $(BUILD)/kit/$(2)/$(KIT_CELL_$(2)).spice $(ENTRY_OPTIONS_$(1)) --out $$@
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call compare_rules,$(corner),$(cell)))))

$(BUILD)/views/whorlgen__%.lib: $(foreach cell,$(CELLS),$(BUILD)/char/%/$(cell)/$(cell).char) \
                                 $(foreach cell,$(CELLS),$(BUILD)/views/$(cell)/$(cell).lef)
	$(WHORL) liberty --corner $* --out $@ $(CELLS:%=$(BUILD)/char/$*/%)

$(BUILD)/views/library.rst: $(LIBS) $(CELL_VIEWS) $(COMPARES)
	$(WHORL) library --lib-tt $(BUILD)/views/whorlgen__tt_025C_1v80.lib \
	  --lib-ss $(BUILD)/views/whorlgen__ss_100C_1v60.lib --kit-lib $(KIT_LIB) --kit-lef $(KIT_LEF) \
	  $(foreach cell,$(CELLS),--stick cells/$(cell)/$(cell).stick --cdl cells/$(cell)/$(cell).cdl --lef $(BUILD)/views/$(cell)/$(cell).lef \
	    --compare-tt $(BUILD)/compare/tt_025C_1v80/$(cell).cmp --compare-ss $(BUILD)/compare/ss_100C_1v60/$(cell).cmp) \
	  --out $@

# the kit's nearest cell of each drawn cell is cut from the platform GDS and extracted
# beside ours by one Magic script; nothing of it leaves build/kit
KIT_NETLISTS :=

# magic gets no terminal, so that a script error ends the run instead of waiting at a prompt
define kit_extract
	@mkdir -p $$(@D)
	KIT_GDS=$(1) KIT_CELL=$(2) KIT_LEF=$(3) KIT_SPICE=$$@ timeout 600 magic -dnull -noconsole -rcfile $(MAGICRC) \
	  kit/extract.tcl </dev/null >$$(@:.spice=.log) 2>&1 || { cat $$(@:.spice=.log); exit 2; }
	@grep '^extract.tcl: ' $$(@:.spice=.log)
endef

define kit_rules
$(BUILD)/kit/$(2).gds: $(KIT_GDS) kit/cut.py
	"$(PYTHON_EXE)" kit/cut.py --gds $(KIT_GDS) --cell $(2) --out $$@

$(BUILD)/kit/$(1)/$(2).spice: $(BUILD)/kit/$(2).gds $(KIT_LEF) kit/extract.tcl
$(call kit_extract,$(BUILD)/kit/$(2).gds,$(2),$(KIT_LEF))

$(BUILD)/kit/$(1)/$(1).spice: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).lef kit/extract.tcl
$(call kit_extract,$(BUILD)/gds/$(1).gds,$(1),cells/$(1)/$(1).lef)

KIT_NETLISTS += $(BUILD)/kit/$(1)/$(2).spice $(BUILD)/kit/$(1)/$(1).spice
endef
$(foreach cell,$(CELLS),$(eval $(call kit_rules,$(cell),$(KIT_CELL_$(cell)))))

kit: $(KIT_NETLISTS)

kit-pairs:
	@$(foreach cell,$(CELLS),echo "$(cell) $(KIT_CELL_$(cell))";)

# the script against signoff extract on xor2_1: each net's capacitance and one delay
kit-compare: $(BUILD)/kit/xor2_1/xor2_1.spice $(BUILD)/extracted/cells.stamp
	set -o pipefail; { "$(PYTHON_EXE)" kit/compare.py capacitance --cell xor2_1 $(BUILD)/kit/xor2_1/xor2_1.spice \
	  $(BUILD)/extracted/xor2_1.spice && "$(PYTHON_EXE)" kit/compare.py delay --run $(BUILD)/kit/compare/delay \
	  $(BUILD)/kit/xor2_1/xor2_1.spice $(BUILD)/extracted/xor2_1.spice; } 2>&1 | tee $(BUILD)/kit/compare.rpt

layouts: $(GDS)
check: $(CHECKS)
compare: $(COMPARES)
views-built: layouts $(LIBS) $(CELL_VIEWS) $(BUILD)/views/library.rst

# copies the built views into their committed places; run before a commit,
# never in CI, so that [[rebuilt]] compares what was committed
views:
	$(MAKE) tools
	$(MAKE) -j$(JOBS) views-built
	@mkdir -p lib doc/cells
	@for cell in $(CELLS); do \
	  for view in mag lef v; do cp $(BUILD)/views/$$cell/$$cell.$$view cells/$$cell/; done; \
	  cp $(BUILD)/views/$$cell/$$cell.rst doc/cells/$$cell.rst; \
	done
	@for corner in $(CORNERS); do cp $(BUILD)/views/whorlgen__$$corner.lib lib/; done
	cp $(BUILD)/views/library.rst doc/library.rst

# the proof block: OpenROAD-flow-scripts from the structural netlist to the routed
# database, the check that it holds no kit cell but tap and fill, then its GDS streamed
# again with a tech file that KLayout 0.30 reads, and its shapes counted against the
# database. The flow's own 6_final.gds puts every wire on the wrong layer.
block: $(GDS)
	@mkdir -p $(BLOCK)
	$(MAKE) -C $(BLOCK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/proof/config.mk \
	  WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(shell nproc) finish
	"$(PYTHON_EXE)" block/proof/check_masters.py --odb $(BLOCK_RESULTS)/6_final.odb --cells $(CELLS)
	"$(PYTHON_EXE)" block/stream/tech.py write --platform-lyt $(FLOW_HOME)/platforms/sky130hs/sky130hs.lyt \
	  --lef $(FLOW_HOME)/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef --lef $(KIT_LEF) \
	  $(foreach cell,$(CELLS),--lef cells/$(cell)/$(cell).lef) --reference-dir $(BLOCK_RESULTS) \
	  --out $(BLOCK)/whorlgen.lyt
	"$(PYTHON_EXE)" block/stream/stream.py --tech $(BLOCK)/whorlgen.lyt --def $(BLOCK_RESULTS)/6_final.def \
	  --gds $(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds $(foreach cell,$(CELLS),--gds $(BUILD)/gds/$(cell).gds) \
	  --out $(BLOCK)/proof.gds
	set -o pipefail; "$(PYTHON_EXE)" block/stream/count.py --gds $(BLOCK)/proof.gds \
	  --odb $(BLOCK_RESULTS)/6_final.odb | tee $(BLOCK)/count.rpt

signoff:
	signoff run signoff/whorlgen.toml

clean:
	rm -rf $(BUILD)/gds $(BUILD)/views $(BUILD)/compact $(BUILD)/check $(BUILD)/extract \
	  $(BUILD)/extracted $(BUILD)/char $(BUILD)/compare $(BUILD)/signoff $(BUILD)/block $(BUILD)/kit
