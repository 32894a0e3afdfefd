SHELL := /bin/bash
.DELETE_ON_ERROR:

CELLS := xor2_1 xnor2_1
BUILD := build
TOOLS := $(BUILD)/tools
WHORL := $(TOOLS)/whorl
RULES := rules/sky130_hs.rules
JOBS ?= $(shell nproc)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS := $(foreach cell,$(CELLS),$(BUILD)/views/$(cell)/$(cell).lef)

.PHONY: all setup tools test layouts lefs views-built views signoff clean

# the whole job: tools, every view under build/, then the sign-off run
all:
	$(MAKE) tools
	$(MAKE) views-built
	signoff run signoff/whorlgen.toml

# Debian's GoogleTest and the klayout module of python3, where either is missing
setup:
	@dpkg -s libgtest-dev >/dev/null 2>&1 || { apt-get update && apt-get install -y googletest libgtest-dev; }
	@python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install klayout

tools: setup
	cmake -S . -B $(TOOLS) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(TOOLS) -j$(JOBS)

$(WHORL):
	$(MAKE) tools

# listed misses run first and are printed without failing; every other test must pass
test: tools
	-ctest --test-dir $(TOOLS) -L miss --output-on-failure
	ctest --test-dir $(TOOLS) -LE miss --output-on-failure -j$(JOBS)

# per cell: compaction and writing alone make the GDS, the build of every layout fault
define cell_views
$(BUILD)/gds/$(1).gds: cells/$(1)/$(1).stick $(RULES) $(WHORL)
	@mkdir -p $$(@D) $(BUILD)/views/$(1) $(BUILD)/compact
	$(WHORL) compact --rules $(RULES) --stick $$< --gds $$@ \
	  --mag $(BUILD)/views/$(1)/$(1).mag --report $(BUILD)/compact/$(1).rpt

$(BUILD)/views/$(1)/$(1).lef: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).stick $(RULES) $(WHORL)
	@mkdir -p $$(@D)
	$(WHORL) lef --rules $(RULES) --stick cells/$(1)/$(1).stick --gds $$< --out $$@
endef
$(foreach cell,$(CELLS),$(eval $(call cell_views,$(cell))))

layouts: $(GDS)
lefs: $(LEFS)
views-built: layouts lefs

# copies the built views into their committed places; run before a commit,
# never in CI, so that [[rebuilt]] compares what was committed
views: views-built
	@for cell in $(CELLS); do \
	  for view in mag lef; do \
	    cp $(BUILD)/views/$$cell/$$cell.$$view cells/$$cell/$$cell.$$view; \
	  done; \
	done

signoff:
	signoff run signoff/whorlgen.toml

clean:
	rm -rf $(BUILD)/gds $(BUILD)/views $(BUILD)/compact $(BUILD)/signoff
