# ascot-tiles build and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CONFIG := signoff/otanps.toml
RUN := build/signoff/otanps
PYTHON_EXE ?= python3

CELLS := mirror mirror_p guard_ring guard_ring_p pair_cc pair_cc_p device_array neuron synapse synapse10 multiplier row5 weight_hold row5_hold
SCHEMATICS := otanps_published multiplier_published otanps_sizes row16
BLOCKS := synapse neuron multiplier row5 weight_hold row5_hold
GRID := $(shell awk '/^ *grid_/ {print $$1}' layout/grid_sets.tcl)
LIBRARY := $(filter-out layout/ringcheck.tcl layout/lef.tcl layout/pins.tcl layout/grid.tcl layout/grid_sets.tcl,$(wildcard layout/*.tcl))
PUBLISHED := $(patsubst %,build/benches/published_%.sp,supply fullscale offset quadrants crossing)

.PHONY: all crossings layout lef netlist benches model model-data model-fit model-benchmark signoff test clean ringcheck fullscale-check pictures datasheet datasheet-check

all: layout lef netlist signoff

layout: $(CELLS:%=build/mag/%.mag) build/mag/grid.stamp

# One Magic run builds a cell and every primitive below it.
build/mag/%.mag: layout/cells/%.tcl $(LIBRARY)
	@mkdir -p build/log
	@ASCOT_CELLS=$* $(MAGIC) layout/build.tcl > build/log/layout_$*.txt 2>&1 || \
	    { grep 'layout:' -A20 build/log/layout_$*.txt; exit 1; }
	@grep 'layout: built' build/log/layout_$*.txt

# One Magic run builds every sample of the parameter grid.
build/mag/grid.stamp: layout/cells/grid.tcl layout/grid.tcl layout/grid_sets.tcl $(LIBRARY)
	@mkdir -p build/log
	@ASCOT_CELLS=grid $(MAGIC) layout/build.tcl > build/log/layout_grid.txt 2>&1 || \
	    { grep 'layout:' -A60 build/log/layout_grid.txt; exit 1; }
	@echo "layout: built $$(grep -c '^layout: built grid_' build/log/layout_grid.txt) grid cells"
	@touch $@

# LEF abstracts of the placed blocks; lef/ holds the committed copies.
lef: build/lef.stamp

build/lef.stamp: $(BLOCKS:%=build/mag/%.mag) layout/lef.tcl layout/pins.tcl
	@rm -rf build/lef && mkdir -p build/log
	@ASCOT_LEF_CELLS="$(BLOCKS)" $(MAGIC) layout/lef.tcl < /dev/null > build/log/lef.txt 2>&1 || \
	    { grep '^lef:' build/log/lef.txt; exit 1; }
	@echo "lef: wrote $$(grep -c '^lef: wrote' build/log/lef.txt) abstracts"
	@touch $@

# Extraction cannot see a guard ring, so every matched primitive is checked for one in Magic.
ringcheck: layout
	@mkdir -p build/log
	@ASCOT_RINGCHECK_CELLS="$(CELLS) $(GRID)" ASCOT_RINGCHECK_DIR=build/mag $(MAGIC) layout/ringcheck.tcl < /dev/null > build/log/ringcheck.txt 2>&1; \
	    status=$$?; grep '^ringcheck:' build/log/ringcheck.txt; \
	    test $$status -eq 0 && grep '^ringcheck:' build/log/ringcheck.txt | tail -n 1 | grep -q '^ringcheck: PASS' || \
	    { echo "ringcheck: failed (exit status $$status), see build/log/ringcheck.txt"; exit 1; }

# Full scale of our own flat extraction, which still runs when VIN and VREF are shorted
fullscale-check: build/mag/multiplier.mag
	@tclsh checks/fullscale.tcl build/mag multiplier build/fullscale

# Datasheet pictures under doc/pictures, with their GDS and curve data in
# build/pictures. The curves are drawn at tt and at the corner of the largest
# bilinear error in the sign-off run that the datasheet names.
pictures: build/mag/synapse.mag build/mag/multiplier.mag build/mag/row5_hold.mag
	@mkdir -p build/pictures
	@$(MAGIC) doc/pictures/gds.tcl < /dev/null > build/pictures/gds.txt 2>&1; \
	    status=$$?; grep '^pictures:' build/pictures/gds.txt; \
	    test $$status -eq 0 || { echo "pictures: Magic failed (exit status $$status), see build/pictures/gds.txt"; exit 1; }
	@$(PYTHON_EXE) doc/pictures/layout.py
	@worst=$$(tclsh doc/datasheet.tcl --run $(RUN) --config $(CONFIG) --worst-corner bilinear_error) && \
	    tclsh doc/pictures/transfer.tcl tt $$worst

# The neuron takes its rails from the synapse tile, and the multiplier places both.
build/mag/neuron.mag: layout/cells/synapse.tcl
build/mag/multiplier.mag: layout/cells/synapse.tcl layout/cells/neuron.tcl
build/mag/row5.mag: layout/cells/synapse.tcl layout/cells/neuron.tcl
build/mag/synapse10.mag: layout/cells/synapse.tcl
build/mag/weight_hold.mag: layout/cells/synapse.tcl
build/mag/row5_hold.mag: layout/cells/synapse.tcl layout/cells/neuron.tcl layout/cells/weight_hold.tcl

netlist:
	@for cell in $(CELLS) $(SCHEMATICS); do test -s netlist/$$cell.spice || { echo "netlist: netlist/$$cell.spice missing"; exit 1; }; done
	@for cell in row5 row5_hold row16; do tclsh netlist/row5.tcl $$cell | cmp -s - netlist/$$cell.spice || { echo "netlist: netlist/$$cell.spice differs from what netlist/row5.tcl $$cell types out"; exit 1; }; done
	@rm -rf build/netlist_grid && tclsh netlist/grid.tcl layout/grid_sets.tcl build/netlist_grid > /dev/null
	@for file in build/netlist_grid/*.spice; do cmp -s $$file netlist/$${file##*/} || { echo "netlist: netlist/$${file##*/} differs from what netlist/grid.tcl types out"; exit 1; }; done
	@for file in netlist/grid_*.spice; do test -f build/netlist_grid/$${file##*/} || { echo "netlist: $$file has no set in layout/grid_sets.tcl"; exit 1; }; done

# The Verilog-A models of the synapse and the neuron, compiled by OpenVAF.
# model-data runs the fit's benches on the extracted cells at every corner
# and at 3.0, 3.3 and 3.6 V, and model-fit types out model/ascot_params.spice
# from them (minutes; not part of make test).
MODELS := synapse neuron
model: $(MODELS:%=build/model/ascot_%.osdi)

build/model/ascot_%.osdi: model/ascot_%.va
	@mkdir -p build/model
	@openvaf $< -o $@ > build/model/openvaf_$*.txt 2>&1 || { cat build/model/openvaf_$*.txt; exit 1; }
	@echo "model: compiled $@"

MODEL_DATA := build/model/data
model-data: layout
	@rm -rf $(MODEL_DATA) && mkdir -p $(MODEL_DATA)
	@for bench in bilinear neuron bandwidth; do \
	    signoff sim $(CONFIG) $$bench --at vdd=3.0,3.3,3.6 > $(MODEL_DATA)/$$bench.txt 2>&1; \
	    test -d build/signoff/otanps.sim.$$bench/spec/$$bench || { echo "model-data: no runs of $$bench, see $(MODEL_DATA)/$$bench.txt"; exit 1; }; \
	    cp -r build/signoff/otanps.sim.$$bench/spec/$$bench $(MODEL_DATA)/$$bench; \
	done
	@touch $(MODEL_DATA)/stamp
	@echo "model-data: runs in $(MODEL_DATA)"

# Speed of the models against the extracted row5, and a 16 x 16 array of
# models, outside CI (study/model/benchmark.tcl; the README gives the figures)
model-benchmark: layout lef model
	@mkdir -p build/model
	@signoff sim $(CONFIG) model_row5 --corner tt > build/model/benchmark_sim.txt 2>&1 || { tail -n 5 build/model/benchmark_sim.txt; exit 1; }
	@tclsh study/model/benchmark.tcl build/signoff/otanps.sim.model_row5/spec/model_row5/tt build/model/benchmark

FIT_CORNERS := tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot
FIT_CARDS := build/model/cards
model-fit: $(FIT_CORNERS:%=$(FIT_CARDS)/%.spice)
	@tclsh model/fit.tcl --join $(FIT_CARDS) --out model/ascot_params.spice
	@echo "model-fit: wrote model/ascot_params.spice"

# The typical corner is fitted first, and every other corner also starts from it.
$(FIT_CARDS)/tt.spice: $(MODEL_DATA)/stamp model/fit.tcl netlist/otanps_sizes.spice
	@mkdir -p $(FIT_CARDS)
	@tclsh model/fit.tcl --data $(MODEL_DATA) --corner tt --card $@

$(FIT_CARDS)/%.spice: $(FIT_CARDS)/tt.spice
	@tclsh model/fit.tcl --data $(MODEL_DATA) --corner $* --start $< --card $@

# The published steering runs our benches with its own multiplier as the DUT.
# The model benches are typed out by benches/model_decks.tcl and committed.
benches: $(PUBLISHED)
	@for deck in model model_row5 model_row16; do tclsh benches/model_decks.tcl $$deck | cmp -s - benches/$$deck.sp || { echo "benches: benches/$$deck.sp differs from what benches/model_decks.tcl $$deck types out"; exit 1; }; done

build/benches/published_%.sp: benches/%.sp
	@mkdir -p build/benches
	@sed -e '1s/$$/ (published steering)/' -e 's/ multiplier$$/ multiplier_published/' \
	    -e 's/^  dc vw 1.45 1.85 0.005$$/  dc vw 0.5 2.8 0.005/' $< > $@
	@grep -q ' multiplier_published$$' $@ || { echo "benches: no multiplier instance in $<"; rm -f $@; exit 1; }

signoff: layout lef netlist benches model
	signoff run $(CONFIG)

# The datasheet is typed out from a whole sign-off run and committed with
# the commit it names. The check types it out again from this run and holds
# the committed page's rows, limits, units, statuses, blocks and pins to it;
# measured numbers move in their last digit from run to run and are left out.
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . || echo -dirty)
DATASHEET = tclsh doc/datasheet.tcl --run $(RUN) --config $(CONFIG) --pictures doc/pictures \
    --command "signoff run $(CONFIG)"

datasheet:
	@$(DATASHEET) --commit "$(COMMIT)" --out doc/datasheet.md

datasheet-check:
	@mkdir -p build/datasheet
	@$(DATASHEET) --commit "this run" --out build/datasheet/datasheet.md
	@tclsh doc/datasheet.tcl --skeleton doc/datasheet.md > build/datasheet/committed.txt
	@tclsh doc/datasheet.tcl --skeleton build/datasheet/datasheet.md > build/datasheet/rebuilt.txt
	@diff build/datasheet/committed.txt build/datasheet/rebuilt.txt > build/datasheet/diff.txt || \
	    { echo "datasheet: doc/datasheet.md lists other rows, limits, statuses or pins than this run (make datasheet after a whole run):"; \
	      head -n 40 build/datasheet/diff.txt; exit 1; }
	@echo "datasheet: doc/datasheet.md holds this run's rows, limits, statuses and pins (build/datasheet/datasheet.md has its figures)"

# Corner-crossing study, outside CI: every block's shortest bench on its
# extracted netlist at each crossing of signoff/crossings.toml, and the
# offset over 40 mismatch samples there, one signoff sim call of each kind a
# crossing so that every verdict is the one at that crossing. make -j4
# crossings runs four crossings at a time on two cores each. signoff sim
# exits 1 when a row is missed, which is a finding here, so its status is
# not used; checks/crossings.tcl stops on a log that lacks sim's closing
# line or a verdict.
CROSSINGS := $(shell awk -F'"' '/^\[\[corner\]\]/ {corner = 1; next} corner && /^name/ {print $$2; corner = 0}' signoff/crossings.toml)
CROSSING_BENCHES := supply fullscale quadrants crossing row5 retention pattern
CROSSING_JOBS ?= 2
STUDY := signoff sim signoff/crossings.toml

crossings: $(CROSSINGS:%=build/crossings/%.txt) $(CROSSINGS:%=build/crossings/%.mismatch.txt)
	@tclsh checks/crossings.tcl --config signoff/crossings.toml --logs build/crossings \
	    --limits "signoff/otanps.limits.toml signoff/otanps.toml" --run "make crossings at $(COMMIT)" > build/crossings/table.csv
	@cp build/crossings/table.csv doc/corner_study.csv
	@echo "crossings: wrote doc/corner_study.csv from $(words $(CROSSINGS)) crossings"

build/crossings/%.mismatch.txt: layout lef model benches
	@mkdir -p build/crossings
	@$(STUDY) offset --samples 40 --corner $* -j $(CROSSING_JOBS) --out build/crossings/$*.mismatch > $@.part 2>&1 || true
	@mv $@.part $@

build/crossings/%.txt: layout lef model benches
	@mkdir -p build/crossings
	@$(STUDY) $(CROSSING_BENCHES) --samples 0 --corner $* -j $(CROSSING_JOBS) --out build/crossings/$* > $@.part 2>&1 || true
	@mv $@.part $@

# Each step of make test prints its time, for the profile of a CI run
# (checks/profile.tcl --ci).
step = @start=$$(date +%s); $(2); status=$$?; echo "make test: $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

test:
	$(call step,build,$(MAKE) --no-print-directory layout lef netlist benches model)
	$(call step,own tests,tclsh tests/run.tcl)
	$(call step,ring check,$(MAKE) --no-print-directory ringcheck)
	$(call step,full-scale check,$(MAKE) --no-print-directory fullscale-check)
	$(call step,sign-off,signoff run $(CONFIG))
	$(call step,datasheet check,$(MAKE) --no-print-directory datasheet-check)

clean:
	rm -rf build
