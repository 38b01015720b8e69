# Ufrez: `make` builds every cell's GDS and LEF and characterises the logic
# cells, `make test` runs the unit tests and then the whole sign-off.

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# every cell of release 1, and those drawn so far
PLANNED := cml_bias cml_load_term cml_latch amux2 rzgen rzsum rzmux2
CELLS ?= cml_bias cml_load_term cml_latch
KIT := $(PDK_ROOT)/ihp-sg13g2

# every goal but clean needs the kit and a list of drawn cells
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc),)
$(error PDK_ROOT=$(PDK_ROOT) holds no ihp-sg13g2 kit)
endif
ifeq ($(strip $(CELLS)),)
$(error CELLS is empty: name at least one of $(PLANNED))
endif
unknown := $(filter-out $(PLANNED),$(CELLS))
ifneq ($(unknown),)
$(error unknown cell: $(unknown) (release 1 has $(PLANNED)))
endif
unsourced := $(strip $(foreach cell,$(CELLS),$(if $(wildcard cells/$(cell)/$(cell).tcl),,$(cell))))
ifneq ($(unsourced),)
$(error no layout source cells/CELL/CELL.tcl for cell: $(unsourced))
endif
endif

MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
NX := 1 2 3 4

# The kit's PCell library writes and deletes a fixed $TMPDIR/via_stack_code_pre.py
# whenever KLayout starts, so every recipe gets a temporary folder of its own.
TMP := $(abspath build/tmp)

DEVICES := $(foreach n,$(NX),build/devices/npn13G2_Nx$(n).gds)
LAYOUT_TCL := $(wildcard tcl/ufrez/template.tcl tcl/ufrez/devices.tcl tcl/ufrez/wiring.tcl tcl/ufrez/build.tcl)
CELL_GDS := $(CELLS:%=build/gds/%.gds)
CELL_LEF := $(CELLS:%=build/lef/%.lef)

# Logic cells get delay arcs and a generated Verilog model, the others only
# their area and pins in the Liberty. cml_bias drives VB in every fixture.
LOGIC := $(filter cml_latch amux2 rzmux2,$(CELLS))
PLAIN := $(filter-out $(LOGIC),$(CELLS))
CORNERS := tt ss
EXTRACTED := $(if $(LOGIC),$(foreach cell,$(sort cml_bias $(CELLS)),build/extracted/$(cell).spice))
LIBERTY := $(if $(LOGIC),$(CORNERS:%=build/lib/ufrez_%.lib))
RATES := $(if $(filter cml_latch,$(CELLS)),$(CORNERS:%=build/report/cml_latch_rate_%.txt))
SIMULATION_TCL := $(wildcard tcl/ufrez/spice.tcl tcl/ufrez/characterise.tcl tcl/ufrez/liberty.tcl)

.PHONY: all devices cells liberty verilog test unit signoff views clean

all: build/gds/ufrez.gds $(CELL_LEF) $(LIBERTY) $(RATES)

devices: $(DEVICES)

cells: $(CELL_GDS) $(CELL_LEF)

$(DEVICES) &: klayout/npn13g2.py
	@echo "devices: npn13G2 Nx $(NX) from the kit's PCell"
	@mkdir -p build/devices $(TMP)/devices
	TMPDIR=$(TMP)/devices $(KLAYOUT) -rd out=build/devices -rd nx="$(NX)" -r klayout/npn13g2.py

# each cell's source is cells/CELL/CELL.tcl
.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(LAYOUT_TCL) $(DEVICES)
	@echo "$$(date +%T) $*: start"
	@mkdir -p build/gds build/lef build/log $(TMP)/$*
	TMPDIR=$(TMP)/$* $(MAGIC) tcl/ufrez/build.tcl $* build/devices build/gds/$*.magic.gds build/lef/$*.lef \
		> build/log/$*.magic.log 2>&1 || { tail -n 20 build/log/$*.magic.log; exit 1; }
	TMPDIR=$(TMP)/$* $(KLAYOUT) -rd src=build/gds/$*.magic.gds -rd dst=build/gds/$*.gds -r klayout/extblock.py
	@rm -f build/gds/$*.magic.gds
	@echo "$$(date +%T) $*: done"

build/gds/ufrez.gds: $(CELL_GDS) klayout/merge.py
	@echo "$$(date +%T) ufrez.gds: $(CELLS)"
	@mkdir -p $(TMP)/merge
	TMPDIR=$(TMP)/merge $(KLAYOUT) -rd out=$@ -rd cells="$(CELLS)" -rd folder=build/gds -r klayout/merge.py

# the netlists signoff simulates, extracted by signoff itself
$(EXTRACTED) &: build/gds/ufrez.gds $(foreach cell,$(sort cml_bias $(CELLS)),cells/$(cell)/$(cell).spice) signoff/ufrez.toml
	@echo "$$(date +%T) extract: $(sort cml_bias $(CELLS))"
	@mkdir -p $(TMP)/extract
	TMPDIR=$(TMP)/extract signoff extract signoff/ufrez.toml $(sort cml_bias $(CELLS)) > build/log/extract.log 2>&1 \
		|| { tail -n 20 build/log/extract.log; exit 1; }

liberty: $(LIBERTY)

# one corner at a time, each with every core
build/lib/ufrez_%.lib: $(EXTRACTED) $(CELL_LEF) $(SIMULATION_TCL)
	@echo "$$(date +%T) characterise: $* ($(LOGIC))"
	@mkdir -p build/lib $(TMP)/characterise-$*
	@rm -rf build/characterise/$*
	TMPDIR=$(TMP)/characterise-$* tclsh tcl/ufrez/characterise.tcl $* $@ build/characterise/$* build/lef $(EXTRACTED) \
		-plain $(PLAIN)
	@echo "$$(date +%T) characterise: $* done"

# cml_latch's highest rate as a flip-flop, for its datasheet
build/report/cml_latch_rate_%.txt: build/extracted/cml_latch.spice build/extracted/cml_bias.spice \
		tcl/ufrez/ffrate.tcl tcl/ufrez/spice.tcl
	@echo "$$(date +%T) flip-flop rate: $*"
	@mkdir -p build/report $(TMP)/rate-$*
	cat $(filter %.spice,$^) > build/report/cml_latch_rate_$*.spice
	TMPDIR=$(TMP)/rate-$* tclsh tcl/ufrez/ffrate.tcl $* build/report/cml_latch_rate_$*.spice $@ \
		$$(nproc) > build/log/cml_latch_rate_$*.log 2>&1 || { tail -n 20 build/log/cml_latch_rate_$*.log; exit 1; }

# Verilog models come from the committed typical Liberty, so they change
# only with it
verilog: $(foreach cell,$(LOGIC),cells/$(cell)/$(cell).v)

cells/%.v: cells/%.vt lib/ufrez_tt.lib tcl/ufrez/verilog.tcl
	tclsh tcl/ufrez/verilog.tcl lib/ufrez_tt.lib $(notdir $*) $< $@

# copy rebuilt views over the committed ones after a deliberate change
views: $(CELL_LEF) $(LIBERTY)
	cp $(CELL_LEF) lef/
	$(if $(LIBERTY),mkdir -p lib && cp $(LIBERTY) lib/)
	$(MAKE) verilog

# both halves run, and either failing fails the target
test: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/ufrez.toml || status=1; \
	exit $$status

unit:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/ufrez.toml

clean:
	rm -rf build
