ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif
export PDK_ROOT
export PDK := ihp-sg13g2

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SIZES := design/dcamp.sizes
SIZER := $(wildcard sizer/*.tcl)

.PHONY: all netlist update-netlist layout signoff unit test clean

all: netlist layout signoff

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

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
