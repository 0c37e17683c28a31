# Aalsig

CELLS := lna_rf bias injector detector ls1 ld1 ld2
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/aalsig.toml
COILS_CONFIG := signoff/aalsig_coils.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2
SHELL := /bin/bash

CORNER ?= tt
FREQ ?= 4e9
TONE ?= -25

# corner names of the configuration, and the conditions that move them
corner_name = $(or $(filter $(1),tt ss_hot ss_cold ff_cold),$(if $(filter ss,$(1)),ss_hot,$(if $(filter ff,$(1)),ff_cold,$(1))))
conditions = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
simulate = signoff sim $(CONFIG) $(1) --corner $(call corner_name,$(CORNER)) --samples 0 $(conditions) $(2)

# A measurement target succeeds when its runs gave figures, and reports a missed row; `make check` signs off.
measure = $(call simulate,$(1),$(2)) || python3 -m aalsig.measured build/signoff/aalsig.sim.$(1)/spec/table.md
latest = $$(ls -t build/signoff/aalsig.sim.$(1)/spec/$(1)/*/$(2) | head -n 1)

.PHONY: all netlist layout em em-fine coilfit fingers extract sparams nf p1db iip3 testmode startup power package model modelbench calibrate tonesweep datasheet crossings test check clean

all: netlist

netlist: $(NETLISTS) build/netlist/aalsig_core.spice

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@

# core for LVS: the two leaf cells with their .subckt lines restored, then the core's own level
build/netlist/aalsig_core.spice: build/netlist/lna_rf.spice build/netlist/bias.spice spice/aalsig_core.spice
	{ echo "* Aalsig core, for LVS"; \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(filter build/%,$^); \
	  sed -e '1d' spice/aalsig_core.spice; } > $@

# drawn blocks, each with its LEF
BLOCKS := aalsig_core injector detector
COILS := ls1 ld1 ld2
VIEW ?= core
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
magic = magic -dnull -noconsole -rcfile $(MAGICRC) $(1) < /dev/null

layout: $(BLOCKS:%=build/layout/%.gds) $(BLOCKS:%=build/layout/%.lef) $(COILS:%=build/layout/%.gds) $(COILS:%=build/layout/%.lef)

# Magic ends with status 0 after a script error, so the old file goes first and its absence fails the rule
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	$(call magic,$<)
	@test -s $@

# coils from the kit's inductor2, each with its substrate tie, through the klayout module
$(COILS:%=build/layout/%.gds) &: layout/coils.py
	@mkdir -p $(@D)
	@rm -f $(COILS:%=build/layout/%.gds)
	$(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with the klayout module)) layout/coils.py
	@for coil in $(COILS); do test -s build/layout/$$coil.gds; done

build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	@rm -f $@
	CELL=$* $(call magic,layout/lef.tcl)
	@test -s $@

# EM runs of the coils with gds2palace and Palace, outside CI, one at a time on 4 cores.
# EMVENV can name an existing venv with the same pinned versions.
EMVENV ?= build/emvenv
EM_NP ?= 4
EM_TIMEOUT ?= 7200
em_run = $(EMVENV)/bin/python layout/em_coils.py $(1) --np $(EM_NP) --timeout $(EM_TIMEOUT) $(2)

$(EMVENV)/bin/palace:
	python3 -m venv $(EMVENV)
	$(EMVENV)/bin/pip install gds2palace==0.9.2 palace-solver==0.18.1.post5
	@test -x $@

em: $(COILS:%=build/em/%.s2p)

# Ld1 again at a 3 um mesh
em-fine: build/em/ld1_fine.s2p

.NOTPARALLEL: em em-fine

build/em/ld1_fine.s2p: build/layout/ld1.gds layout/em_coils.py | $(EMVENV)/bin/palace
	$(call em_run,ld1,--cellsize 3 --suffix _fine)

build/em/%.s2p: build/layout/%.gds layout/em_coils.py | $(EMVENV)/bin/palace
	$(call em_run,$*)

# Coil models fitted to the EM runs already in build/em, which this rule never starts.
# EM_RUN names those runs in the first line of each model, and EM_RUN_COIL one coil's run.
EM_RUN ?= make em at commit $(shell git log -1 --format=%h -- layout/coils.py layout/em_coils.py)
coilfit: $(COILS:%=build/layout/%.gds)
	OMP_NUM_THREADS=1 python3 -m aalsig.coilfit --em-run "$(EM_RUN)" \
	  $(foreach coil,$(COILS),$(if $(EM_RUN_$(coil)),--em-run-of "$(coil)=$(EM_RUN_$(coil))"))

extract: layout netlist
	signoff extract signoff/$(VIEW).toml

# every simulation takes the netlists, the drawn blocks and the detector's merged extraction
DRAWN := netlist layout fingers

# The detector's hundreds of single-finger units are simulated as the schematic's devices,
# with the extracted capacitances kept, so that a test-mode transient takes minutes, not tens.
fingers: build/extracted/detector_fingers.spice

build/extracted/detector_fingers.spice: build/layout/detector.gds build/netlist/detector.spice aalsig/fingers.py
	signoff extract signoff/detector.toml -D extracted=
	python3 -m aalsig.fingers build/extracted/detector.spice $@

sparams: $(DRAWN)
	@$(call measure,sparams)
	@cp "$(call latest,sparams,aalsig.s2p)" build/aalsig_$(CORNER).s2p
	@echo "wrote build/aalsig_$(CORNER).s2p"

nf: $(DRAWN)
	@$(call measure,nf)
	@echo "NF at each frequency of the sweep:"
	@awk -F, 'NR > 1 { printf "  %5.2f GHz  %6.3f dB\n", $$1 / 1e9, $$2 }' "$(call latest,nf,nf.csv)"

p1db: $(DRAWN)
	@$(call measure,p1db,--at freq=$(FREQ))

iip3: $(DRAWN)
	@$(call measure,iip3)

testmode: $(DRAWN)
	@$(call measure,testmode,--at tone=$(TONE))

startup: $(DRAWN)
	@$(call measure,startup)

power: $(DRAWN)
	@$(call measure,power)

package: $(DRAWN)
	@$(call measure,package)

# model parameters at every corner of the configuration, or at none
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold

model: $(DRAWN)
	@# a missed row leaves its runs in place; the fit itself fails on any run without output
	-signoff sim $(CONFIG) sparams nf iip3 p1db --corner $(MODEL_CORNERS) --samples 0 --out build/model/runs
	python3 -m aalsig.fitmodel --runs build/model/runs/spec --corners $(MODEL_CORNERS) --out model/aalsig_corners.spice
	-signoff sim $(COILS_CONFIG) sparams nf iip3 p1db --corner $(MODEL_CORNERS) --samples 0 --out build/model/runs_coils
	python3 -m aalsig.fitmodel --runs build/model/runs_coils/spec --corners $(MODEL_CORNERS) --out model/aalsig_coils_corners.spice

modelbench: $(DRAWN)
	@$(call measure,model)

calibrate: $(DRAWN)
	@# the post fails here while there is no calibration yet, so its status is ignored
	-signoff sim $(CONFIG) testmode --corner tt --samples 0
	python3 -m aalsig.calibrate --dir build/signoff/aalsig.sim.testmode/spec/testmode/tt --out data/testmode_calibration.toml

# tone levels at tt, outside CI
# Rows miss at the quietest tones, so the status of the simulation is ignored and
# the collector fails on any tone without its figures. Two runs at a time, each about 100 s.
TONES := -35,-33,-31,-29,-27,-25,-23,-21,-19,-17,-15,-13,-11,-10
tonesweep: $(DRAWN)
	@commit=$$(git rev-parse HEAD); \
	signoff sim $(CONFIG) testmode --corner tt --samples 0 --at tone=$(TONES) -j 2 --out build/tonesweep; \
	python3 -m aalsig.tonesweep --dir build/tonesweep --tones=$(TONES) --commit $$commit

# datasheet from the last whole run of make check, which it does not start
datasheet:
	python3 -m aalsig.datasheet

# crossings of process, passives, supply and temperature, outside CI
CROSSINGS := tt_lv_cold,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ff_lv_hot,ff_bcs_hot
BENCHES ?= sparams nf testmode package startup
crossings: $(DRAWN)
	signoff sim signoff/crossings/crossings.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings
	signoff sim signoff/crossings/crossings_coils.toml $(BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings_coils

test:
	python3 -m pytest -v tests

# The drawn coils' configuration runs beside the others on half the cores, and its report follows theirs.
check: $(DRAWN) test
	@status=0; mkdir -p build; \
	signoff run -j 4 $(COILS_CONFIG) > build/check_coils.log 2>&1 & coils=$$!; \
	for config in $(filter-out $(COILS_CONFIG),$(CONFIGS)); do signoff run -j 4 $$config || status=1; done; \
	wait $$coils || status=1; cat build/check_coils.log; exit $$status

clean:
	rm -rf build
