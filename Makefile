# ascot-tiles build and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/otanps.toml

CELLS := mirror mirror_p guard_ring guard_ring_p pair_cc pair_cc_p device_array neuron
SCHEMATICS := synapse multiplier otanps_published multiplier_published otanps_sizes
LIBRARY := $(wildcard layout/*.tcl)
PUBLISHED := $(patsubst %,build/benches/published_%.sp,supply fullscale offset quadrants crossing)

.PHONY: all layout netlist benches signoff test clean

all: layout netlist signoff

layout: $(CELLS:%=build/mag/%.mag)

# One Magic run builds a cell and every primitive below it.
build/mag/%.mag: layout/cells/%.tcl $(LIBRARY)
	@mkdir -p build/log
	@ASCOT_CELLS=$* $(MAGIC) layout/build.tcl > build/log/layout_$*.txt 2>&1 || \
	    { grep 'layout:' -A20 build/log/layout_$*.txt; exit 1; }
	@grep 'layout: built' build/log/layout_$*.txt

netlist:
	@for cell in $(CELLS) $(SCHEMATICS); do test -s netlist/$$cell.spice || { echo "netlist: netlist/$$cell.spice missing"; exit 1; }; done

# The published steering runs our benches with its own multiplier as the DUT.
benches: $(PUBLISHED)

build/benches/published_%.sp: benches/%.sp
	@mkdir -p build/benches
	@sed -e '1s/$$/ (published steering)/' -e 's/ multiplier$$/ multiplier_published/' $< > $@
	@grep -q ' multiplier_published$$' $@ || { echo "benches: no multiplier instance in $<"; rm -f $@; exit 1; }

signoff: layout netlist benches
	signoff run $(CONFIG)

test: layout netlist benches
	tclsh tests/run.tcl
	signoff run $(CONFIG)

clean:
	rm -rf build
