# HOOP: build the leaf-cell netlists, run the tests and the sign-off.
#   make            netlists of the four leaf cells into build/xschem
#   make schematics pictures of the leaf schematics into doc/schematics
#   make test       pytest cases of the measurement code
#   make convgain   conversion-gain bench at the typical corner
#   make signoff    every check of signoff/hoop.toml
#   make layout     GDS of the drawn cells into build/layout
#   make crossings  shortest benches and the supply bench at the corners of crossings/crossings.toml,
#                   then doc/crossings.md
#   make offset     offset over 50 mismatch draws by sweeps/offset.toml at tt and ss_hot, then doc/offset.md
#   make datasheet  tables and plots of doc/datasheet.md from the sign-off runs in build/signoff

CELLS := lna mixer bbamp bias
PYTHON := .venv/bin/python
VENV := .venv/installed
PACKAGES := numpy scipy scikit-rf matplotlib pytest
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SCHEMATICS := $(CELLS:%=doc/schematics/%.svg)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all schematics layout test convgain signoff crossings crossing-runs offset offset-runs datasheet clean
all: $(NETLISTS) $(VENV)

# the post scripts and tests run in this venv
$(VENV):
	python3 -m venv .venv
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q $(PACKAGES)
	touch $@

build/xschem/%.spice: design/%.sch
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f $(XSCHEMRC) || { echo "$(XSCHEMRC) not found" >&2; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@grep -qiE '^\**\.subckt $* ' $@ || { echo "$@: no .subckt $* in the netlist" >&2; rm -f $@; exit 1; }

# doc/schematics/CELL.svg is generated from design/CELL.sch by `make schematics` and committed
# for the datasheet. The light colour scheme prints on white.
schematics: $(SCHEMATICS)

doc/schematics/%.svg: design/%.sch
	@test -f $(XSCHEMRC) || { echo "$(XSCHEMRC) not found" >&2; exit 1; }
	@mkdir -p doc/schematics $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --svg --plotfile $@ $<
	@test -s $@ || { echo "xschem wrote no $@" >&2; exit 1; }
	sed -i '1a <!-- generated from design/$*.sch by make schematics -->' $@

# Magic reads .mag files left in its folder, so every cell is drawn in an empty folder of its own.
LAYOUT_CELLS := rf_core bbamp bias
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@test -f $(MAGICRC) || { echo "$(MAGICRC) not found" >&2; exit 1; }
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null
	@test -s build/layout/$*/$*.gds || { echo "Magic wrote no GDS, see build/layout/$*/magic.log" >&2; exit 1; }
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/$*/$*.gds
	mv build/layout/$*/$*.gds $@

test: $(VENV)
	$(PYTHON) -m pytest -q tests

convgain: all layout
	signoff sim signoff/hoop.toml convgain --corner tt

signoff: all layout
	signoff run signoff/hoop.toml

# Crossings of the supply and temperature ranges, outside CI. Each run has its own --out
# folder and log, since two signoff sim calls on one folder refuse each other.
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p;}' $(CROSSING_CONFIG))
CROSSING_BENCHES := match noise stability convgain startup supply
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(CROSSING_BENCHES:%=build/crossings/$(corner)/%.log))

crossings: all layout
	rm -rf build/crossings
	mkdir -p build/crossings
	{ git rev-parse --short HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } | paste -sd ' ' > build/crossings/commit
	$(MAKE) -j2 crossing-runs
	$(PYTHON) tools/crossings_table.py build/crossings --config $(CROSSING_CONFIG) --benches $(CROSSING_BENCHES) --out doc/crossings.md

crossing-runs: $(CROSSING_LOGS)

# A missed row or a failed simulation is a result: the exit status goes into the log, and the
# table records it. Each signoff sim takes one core (numpy in the post scripts too), and -j2
# above runs two at once. --samples 0 runs each crossing once, without mismatch draws.
build/crossings/%.log:
	@mkdir -p $(@D)
	OMP_NUM_THREADS=1 signoff sim $(CROSSING_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@

# Offset over mismatch draws, outside CI, since no row judges it: one signoff sim run a corner
# with the LO at 4 GHz, each with its own --out folder and log, two at once. A failed run is a
# result: the exit status goes into the log, and doc/offset.md records it.
OFFSET_CONFIG := sweeps/offset.toml
OFFSET_CORNERS := tt ss_hot
OFFSET_LO := 4e9

offset: all layout
	rm -rf build/offset
	mkdir -p build/offset
	{ git rev-parse --short HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } | paste -sd ' ' > build/offset/commit
	$(MAKE) -j2 offset-runs
	$(PYTHON) tools/offset_table.py build/offset --config $(OFFSET_CONFIG) --corners $(OFFSET_CORNERS) --lo $(OFFSET_LO) --out doc/offset.md

offset-runs: $(OFFSET_CORNERS:%=build/offset/%.log)

build/offset/%.log:
	@mkdir -p $(@D)
	OMP_NUM_THREADS=1 signoff sim $(OFFSET_CONFIG) offset --corner $* --at flo=$(OFFSET_LO) -j 1 --out build/offset/$* > $@.part 2>&1; echo "exit $$?" >> $@.part
	@mv $@.part $@

# Datasheet tables and plots from the runs of `signoff run` on signoff/hoop.toml and
# signoff/rf_core.toml, outside CI. RUN names those runs in the captions, and SIGNOFF_OUT
# may point at another clone's build/signoff.
SIGNOFF_OUT ?= build/signoff

# RUN is read from the environment, since its words may hold backquotes.
datasheet: $(VENV)
	@test -n "$$RUN" || { echo "name the sign-off run, e.g. make datasheet RUN='the CI run of commit 10fa168'" >&2; exit 1; }
	$(PYTHON) tools/datasheet.py $(SIGNOFF_OUT)/hoop --core $(SIGNOFF_OUT)/rf_core --run "$$RUN"
	OMP_NUM_THREADS=1 $(PYTHON) tools/plots.py $(SIGNOFF_OUT)/hoop --run "$$RUN"

clean:
	rm -rf build
