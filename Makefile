ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIZES := design/dcamp.sizes
SIZER := $(wildcard sizer/*.tcl)

.PHONY: all tables estimate forms size update-size netlist update-netlist layout rings node-wiring signoff prediction unit test clean

all: netlist layout signoff

# DEVICE TABLES
# One ngspice run a device and corner, as many at once as there are cores

tables: build/tables/.done

build/tables/.done: sizer/tables.tcl sizer/sizer.tcl
	tclsh sizer/sizer.tcl tables build/tables
	@touch $@

# GAIN FEASIBILITY
# The plain model at 10 fF of wiring a node, and again at 20 fF, near what
# the first slice carries after extraction
estimate: build/tables/.done
	tclsh sizer/sizer.tcl estimate build/tables | tee build/estimate.txt
	tclsh sizer/sizer.tcl estimate -wire 20 build/tables | tee -a build/estimate.txt

# The first slice's chain in the device forms of tables, netlist and layout
forms:
	tclsh benches/table_chain.tcl build/forms

# NETLIST
# The committed netlists are the sign-off schematics, the benches' bias
# cell and the loop-gain probe. CI rebuilds them into build/ and signoff
# holds each pair equal.
NETLISTS := $(foreach cell,dcamp_core dcamp_bias dcamp dcamp_probe,build/netlist/$(cell).spice)

netlist: $(NETLISTS)

$(NETLISTS): build/netlist/%.spice: $(SIZES) $(SIZER)
	@mkdir -p $(@D)
	tclsh sizer/sizer.tcl netlist -cell $* $(SIZES) $@

update-netlist: $(NETLISTS)
	cp $^ netlist/

# LAYOUT
# The core alone, and the block with the core as its subcell. Magic leaves
# two layers out of every rhigh, which rhigh_marks.py adds to the block.
LAYOUT := $(wildcard layout/*.tcl)
PYTHON := "$${PYTHON_EXE:?must name a Python with the klayout module}"

layout: build/gds/dcamp_core.gds build/gds/dcamp.gds

build/gds/dcamp_core.gds: layout/dcamp_core.tcl layout/lib.tcl layout/core.tcl $(SIZES) $(SIZER)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dcamp_core.tcl < /dev/null

build/gds/dcamp.gds: $(LAYOUT) layout/rhigh_marks.py $(SIZES) $(SIZER)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dcamp.tcl < /dev/null > build/gds/dcamp.log 2>&1 \
	    || { tail -n 20 build/gds/dcamp.log; exit 1; }
	$(PYTHON) layout/rhigh_marks.py $@

# Guard rings around every transistor group of the built core and block
rings: layout
	$(PYTHON) layout/guard_rings.py build/gds/dcamp_core.gds --cell dcamp_core
	$(PYTHON) layout/guard_rings.py build/gds/dcamp.gds --cell dcamp

# Wiring of every node of the extracted core and block
node-wiring: layout
	signoff extract signoff/dcamp.toml dcamp_core dcamp
	tclsh sizer/sizer.tcl wiring build/extracted/dcamp_core.spice
	tclsh sizer/sizer.tcl wiring build/extracted/dcamp.spice

# WIRING
# The core drawn and extracted at every scale set of design/wiring/, and
# the wiring of each node kind fitted against the stage scales. The fit is
# written to build/wiring/fit.csv only when every node is within 20 %.
WIRING_POINTS := $(patsubst design/wiring/%.sizes,%,$(wildcard design/wiring/*.sizes))
WIRING_GDS := $(WIRING_POINTS:%=build/wiring/%/dcamp_core.gds)
WIRING_SCHEMATICS := $(WIRING_POINTS:%=build/wiring/%/schematic/dcamp_core.spice)
WIRING_EXTRACTED := $(WIRING_POINTS:%=build/wiring/%/extracted/dcamp_core.spice)

.PHONY: wiring

wiring: $(WIRING_GDS) $(WIRING_SCHEMATICS) $(WIRING_EXTRACTED)
	tclsh sizer/sizer.tcl wiring-fit -like $(SIZES) build/wiring/fit.csv \
	    $(foreach point,$(WIRING_POINTS),design/wiring/$(point).sizes build/wiring/$(point)/extracted/dcamp_core.spice)

build/wiring/%/schematic/dcamp_core.spice: design/wiring/%.sizes $(SIZER)
	@mkdir -p $(@D)
	tclsh sizer/sizer.tcl netlist $< $@

build/wiring/%/dcamp_core.gds: design/wiring/%.sizes layout/dcamp_core.tcl layout/lib.tcl layout/core.tcl $(SIZER)
	@mkdir -p $(@D)
	DCAMP_SIZES=$< DCAMP_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/dcamp_core.tcl \
	    < /dev/null > $(@D)/magic.log 2>&1 || { tail -n 20 $(@D)/magic.log; exit 1; }

# One core a run, so make -j3 stays on three cores
build/wiring/%/extracted/dcamp_core.spice: build/wiring/%/dcamp_core.gds build/wiring/%/schematic/dcamp_core.spice signoff/wiring.toml
	signoff extract signoff/wiring.toml -D scales=$* -j 1 --to $(@D) --out build/wiring/$*/signoff dcamp_core

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/dcamp.toml

# SIZING
# The least current whose worst-corner gain meets 22 dB and the guard band,
# from the tables and the wiring table, within the cap that the design's
# current spread leaves. The committed sizes are the sign-off's, and a
# [[rebuilt]] entry holds them equal to this build.
size: build/size/dcamp.sizes

build/size/dcamp.sizes: build/tables/.done wiring design/dcamp.guard $(SIZER)
	@mkdir -p $(@D)
	tclsh sizer/sizer.tcl size -guard design/dcamp.guard build/tables build/wiring/fit.csv $@

update-size: build/size/dcamp.sizes
	cp $< $(SIZES)

# PREDICTION
# The gain model against core_ac, and with the loops' term against the
# block's ac, each on the schematic and after extraction at every corner.
# The extracted figures are those of the last sign-off run, and the
# schematic ones come from ten short runs of signoff sim.
prediction: build/tables/.done wiring
	tclsh sizer/sizer.tcl prediction build/tables $(SIZES) build/wiring/fit.csv \
	    build/signoff/dcamp/spec/values.csv

# PERTURBATION
# N2 and N3 of the design point moved by up to 30 % at its budget, at tt
# and ss_hot. make perturb (CI) runs the 25 points at their exact scales,
# N1 the exact rest, in the simulation-only netlist form with the wiring
# table, each half widened for its finger width so that it carries the
# unit's density. make perturb-extracted (outside CI) rounds every point
# to the even scales that the layout draws, then draws and extracts it. A
# point more than 0.5 dB above the design is printed as a miss. A failed
# run, or a point whose current is more than 0.5 % off the design point's,
# fails. PERTURB_JOBS caps the ngspice runs at once (0 takes nproc).
PERTURB_JOBS ?= 0

.PHONY: perturb perturb-extracted bench-optimiser

perturb: build/tables/.done wiring
	tclsh sizer/sizer.tcl perturb -jobs $(PERTURB_JOBS) build/tables build/wiring/fit.csv $(SIZES)

perturb-extracted: build/tables/.done wiring
	tclsh sizer/sizer.tcl perturb -extracted -jobs $(PERTURB_JOBS) build/tables build/wiring/fit.csv $(SIZES)

# The gain model against a brute-force ngspice sweep of every even N2 and
# N3 from 2 to 16 at the design's budget, at tt and ss_hot in the
# simulation-only form without wiring. A benchmark, not a check.
bench-optimiser: build/tables/.done
	tclsh sizer/sizer.tcl bench-optimiser -jobs $(PERTURB_JOBS) build/tables $(SIZES)

# SPREAD
# The supply current's spread from the kit's mismatch figures and the
# budget cap that it leaves, and the computed sigma against spread_dc over
# 40 mismatch samples at the corner of the largest gm/Id. The check fails
# when the two differ by more than two standard errors of the sampled sigma.
.PHONY: spread spread-check

spread: build/tables/.done
	tclsh sizer/sizer.tcl spread $(SIZES) build/tables

spread-check: build/tables/.done
	tclsh sizer/sizer.tcl spread -check build/spread $(SIZES) build/tables

# BIAS CELL
# The bias cell sized for the committed stages, and the block's branch
# currents against the sizes at every corner and crossing, with the hand
# calculation of each bias branch. currents fails when the replica or a
# stage is more than 2 % from the sizes.
.PHONY: bias currents

bias:
	tclsh sizer/sizer.tcl bias $(SIZES) build/bias

currents: netlist
	tclsh sizer/sizer.tcl currents -jobs $(SIM_JOBS) $(SIZES) build/netlist build/currents

# START-UP OVER MISMATCH
# 40 samples of the block's start-up at ff_cold and ss_hot, outside CI
.PHONY: startup-mc

startup-mc: netlist
	signoff sim signoff/startup_mc.toml startup --schematic --samples 40 --out build/startup_mc

# CORNER CROSSINGS
# ac and dc of the block, and core_ac of the core on the schematic and
# extracted, at the four crossings of signoff/crossings.toml, outside CI.
# A failed run or a missing figure fails, and a missed row is only listed.
SIM_JOBS ?= 3

.PHONY: crossings mc

crossings: layout
	tclsh benches/crossings.tcl crossings -jobs $(SIM_JOBS) build/crossings

# MONTE CARLO
# The dc bench over N mismatch samples at each corner of CORNERS, outside CI
N ?= 200
CORNERS ?= tt ss_hot ff_cold sf fs

mc:
	tclsh benches/crossings.tcl mc -jobs $(SIM_JOBS) -samples $(N) build/mc $(CORNERS)

# GUARD BAND
# The two measured terms of the guard band on the block's schematic at the
# committed sizes: the gain's sigma over GUARD_SAMPLES samples at ss_hot
# with each count of replica units that make size weighs, and the model's
# largest excess over ac at the corners and crossings, without samples.
# Outside CI; make size reads the committed file. GUARD_DIR and GUARD_FILE
# move a trial run away from the committed file.
GUARD_SAMPLES ?= 200
GUARD_DIR ?= build/guard
GUARD_FILE ?= design/dcamp.guard

.PHONY: guard fixed-point

guard: netlist
	rm -rf $(GUARD_DIR)
	tclsh sizer/sizer.tcl guard-netlists $(SIZES) $(GUARD_DIR)/netlists
	for units in 1 2 3 4; do \
	    signoff sim signoff/dcamp.toml ac --schematic --corner ss_hot --samples $(GUARD_SAMPLES) -j $(SIM_JOBS) \
	        -D netlists=$(GUARD_DIR)/netlists/units_$$units --out $(GUARD_DIR)/sigma_$$units || exit 1; \
	done
	signoff sim signoff/crossings.toml ac --schematic --corner tt,ss_hot,ff_cold,sf,fs,ss_cold,ff_hot,ss_bcs,ff_wcs \
	    --samples 0 -j $(SIM_JOBS) -D netlists=build/netlist --out $(GUARD_DIR)/block
	tclsh sizer/sizer.tcl guard -samples $(GUARD_SAMPLES) build/tables $(SIZES) $(GUARD_DIR) $(GUARD_FILE)

# The design point as a fixed point of its guard band: make guard at the
# committed sizes, make size, and the new sizes and netlists committed,
# until make size gives the point that the guard band was measured at. A
# cycle, or no same point after six passes, fails. Outside CI.
fixed-point: build/tables/.done wiring
	tclsh sizer/sizer.tcl fixed-point -samples $(GUARD_SAMPLES) -jobs $(SIM_JOBS)

# UNIT DEVICES
# The deck has no corner of its own; each run gets its models, temperature
# and supply in a header written here.
UNIT_CORNERS := tt,27,1.2 ss,85,1.08 ff,-40,1.32

unit: benches/unit_ac.sp
	@for corner in $(UNIT_CORNERS); do \
	    set -- $$(echo $$corner | tr , ' '); \
	    folder=build/unit/$$1; mkdir -p $$folder; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/; \
	    { head -n 1 $<; echo ".lib cornerMOSlv.lib mos_$$1"; echo ".temp $$2"; \
	      echo ".param vdd=$$3"; tail -n +2 $<; } > $$folder/run.sp; \
	    (cd $$folder && ngspice -b run.sp > run.log 2>&1) || { echo "unit: ngspice failed at $$1"; exit 1; }; \
	    if grep -qi error $$folder/run.log; then echo "unit: error in $$folder/run.log"; exit 1; fi; \
	    echo "== $$1 $$2 C $$3 V"; grep -E '^[a-z_()]+ = ' $$folder/run.log; \
	done

test: tables layout
	tclsh tests/all.tcl

clean:
	rm -rf build
