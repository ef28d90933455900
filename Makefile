ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIZES := design/dcamp.sizes
SIZER := $(wildcard sizer/*.tcl)

.PHONY: all tables estimate forms netlist update-netlist layout rings node-wiring signoff unit test clean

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
# The committed netlist is the sign-off schematic. CI rebuilds it into
# build/ and signoff holds the two equal.
netlist: build/netlist/dcamp_core.spice

build/netlist/dcamp_core.spice: $(SIZES) $(SIZER)
	@mkdir -p $(@D)
	tclsh sizer/sizer.tcl netlist $(SIZES) $@

update-netlist: build/netlist/dcamp_core.spice
	cp $< netlist/dcamp_core.spice

# LAYOUT
layout: build/gds/dcamp_core.gds

build/gds/dcamp_core.gds: layout/dcamp_core.tcl $(SIZES) $(SIZER)
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dcamp_core.tcl < /dev/null

# Guard rings around every transistor group of the built core
rings: build/gds/dcamp_core.gds
	"$${PYTHON_EXE:?must name a Python with the klayout module}" layout/guard_rings.py build/gds/dcamp_core.gds --cell dcamp_core

# Wiring of every node of the extracted core
node-wiring: build/gds/dcamp_core.gds
	signoff extract signoff/dcamp.toml dcamp_core
	tclsh sizer/sizer.tcl wiring build/extracted/dcamp_core.spice

# SIGN-OFF
signoff: netlist layout
	signoff run signoff/dcamp.toml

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
