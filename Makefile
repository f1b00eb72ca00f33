# pinstack: benches, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/pinstack.toml
SIGNOFF_CONFIGS := pinstack ip core predriver divider
BENCH ?= ac
CORNER ?= tt
JOBS ?= 2

.PHONY: setup test signoff check $(SIGNOFF_CONFIGS:%=signoff-%) sim lock docs datasheet schematic-figures extraction-steps crossings absmax twotone enable-cycle layout extract antenna layout-png clean

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration, side by side, each printed whole with its verdict when it ends; the
# open items are printed after them
signoff: layout
	@status=0; \
	$(MAKE) --no-print-directory -O -k -j $(words $(SIGNOFF_CONFIGS)) \
	  $(SIGNOFF_CONFIGS:%=signoff-%) || status=$$?; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# the whole driver runs most of the simulations, so it gets most of the cores
$(SIGNOFF_CONFIGS:%=signoff-%): signoff-%:
	@echo "== signoff/$*.toml"
	signoff run -j $(if $(filter pinstack,$*),3,$(if $(filter ip,$*),2,1)) signoff/$*.toml

check: test antenna signoff

# one bench at one corner while designing, e.g. make sim BENCH=p1db CORNER=ss_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

docs:
	$(PYTHON) doc/make_docs.py

# the whole-driver benches on the core's schematic, for the error budget's comparison
schematic-figures:
	signoff sim -j $(JOBS) --out build/schematic --schematic --samples 0 $(CONFIG) \
	  ac sp p1db stress noise

# the ac bench with each block's extraction added in turn (core, then pre-driver, then divider,
# which is the sign-off run), for the error budget; outside CI
STEPS := core core_predriver
extraction-steps: layout
	@mkdir -p build/steps
	@for step in $(STEPS); do \
	  echo "extracted $$step"; \
	  signoff sim -j $(JOBS) --out build/steps/$$step --samples 0 benches/steps/$$step.toml ac \
	    > build/steps/$$step.log 2>&1; \
	  echo "exit $$?" >> build/steps/$$step.log; \
	done

# the crossings of the specification's ranges, outside CI; every run is kept, misses too
CROSSINGS := ss_cold_hv ff_hot_lv ss_low_rc ff_high_rc sf_hot_lv fs_cold_hv
CROSSING_BENCHES := block_predriver block_core block_divider core_stress iq loop ac sp p1db stress noise
crossings:
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim -j $(JOBS) --out build/crossings/$$corner benches/crossings.toml \
	    $(CROSSING_BENCHES) --corner $$corner --samples 0 > build/crossings/$$corner.log 2>&1; \
	  echo "exit $$?" >> build/crossings/$$corner.log; \
	done
	$(PYTHON) doc/make_crossings.py

# the stress sweep carried past compression at 3.465 V on the assembled IP, for the datasheet's absolute
# maximum input level; outside CI
ABSMAX_CORNERS := tt ss_hot ss_cold ff_cold
absmax: layout
	@mkdir -p build/absmax
	@for corner in $(ABSMAX_CORNERS); do \
	  echo "absmax $$corner"; \
	  rm -rf build/absmax/$$corner; \
	  signoff sim -j $(JOBS) --out build/absmax/$$corner benches/absmax.toml absmax \
	    --corner $$corner --samples 0 --at vdd=3.465 > build/absmax/$$corner.log 2>&1; \
	  echo "exit $$?" >> build/absmax/$$corner.log; \
	done
	$(PYTHON) doc/make_absmax.py

# two equal tones near 1 GHz at five levels at tt and at the corner of the lowest model OIP3, on the
# assembled IP, with the model's prediction beside them (fitted from the blocks); outside CI, failed
# runs kept
TWOTONE_CORNERS ?= tt ff_cold
# a tone 10 dB below compression through an EN cycle on the assembled IP at tt, for the
# datasheet's plot; outside CI
enable-cycle: layout
	@mkdir -p build/enable
	rm -rf build/enable/tt
	signoff sim --out build/enable/tt benches/enable_cycle.toml enable_cycle --corner tt --samples 0 \
	  > build/enable/tt.log 2>&1; echo "exit $$?" >> build/enable/tt.log
	@grep -q "^exit 0$$" build/enable/tt.log || { tail -5 build/enable/tt.log; exit 1; }

twotone: layout
	@mkdir -p build/twotone/model
	@for corner in $(TWOTONE_CORNERS); do \
	  echo "twotone $$corner"; \
	  rm -rf build/twotone/$$corner build/twotone/model/$$corner; \
	  signoff sim -j $(JOBS) --out build/twotone/$$corner benches/twotone.toml \
	    twotone p1db --corner $$corner --samples 0 > build/twotone/$$corner.log 2>&1; \
	  echo "exit $$?" >> build/twotone/$$corner.log; \
	  signoff sim --out build/twotone/model/$$corner $(CONFIG) model --corner $$corner --samples 0 \
	    > build/twotone/model/$$corner.log 2>&1; \
	  echo "exit $$?" >> build/twotone/model/$$corner.log; \
	done
	$(PYTHON) doc/make_twotone.py $(TWOTONE_CORNERS)

# the datasheet and its plots, from the last whole sign-off run and make absmax
datasheet:
	$(PYTHON) doc/make_datasheet.py

# the drawn blocks: GDS, the merged extraction for the benches, and the pictures in doc/
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := core predriver divider
CELLS := $(BLOCKS) pinstack

layout: $(foreach cell,$(CELLS),build/layout/$(cell).gds build/layout/$(cell).extracted.spice) \
  build/layout/pinstack.lef

extract: $(foreach cell,$(CELLS),build/layout/$(cell).extracted.spice)

build/layout/core.gds: layout/core_bias.tcl layout/core_enable.tcl

# the IP places the blocks as built, from their saved cells
build/layout/pinstack.gds: $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no $@"; exit 1; }

build/layout/%.extracted.spice: build/layout/%.gds layout/extract.tcl layout/merge_fingers.py circuits/%.spice
	rm -f build/layout/$*/ext/$*.spice $@
	CELL=$* $(MAGIC) layout/extract.tcl < /dev/null > build/layout/$*.extract.log 2>&1
	@test -s build/layout/$*/ext/$*.spice || { tail -20 build/layout/$*.extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/$*/ext/$*.spice circuits/$*.spice $* $@

build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	rm -f $@
	CELL=$* $(MAGIC) layout/lef.tcl < /dev/null > build/layout/$*.lef.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.lef.log; exit 1; }

# Magic's antenna check, which the sign-off does not run: the planted plates of
# tests/cases/antenna_plate.tcl must be flagged first (the small plate and the
# diode-tied plate must pass; poly is outside Magic's check), then every cell must
# be clean
ANTENNA_CELLS := $(CELLS)
ANTENNA_PLANTED := gate_li gate_m1 gate_m2 gate_m3 gate_m4 gate_mimtop gate_mimbottom

antenna: $(ANTENNA_CELLS:%=build/layout/%.gds)
	@mkdir -p build/antenna
	$(MAGIC) tests/cases/antenna_plate.tcl < /dev/null > build/antenna/plate.log 2>&1
	CELL=antenna_plate MAG=build/antenna/plate/mag $(MAGIC) layout/antenna.tcl < /dev/null \
	  > build/antenna/antenna_plate.log 2>&1
	$(PYTHON) layout/antenna.py build/antenna/antenna_plate.log --expect $(ANTENNA_PLANTED)
	@status=0; for cell in $(ANTENNA_CELLS); do \
	  CELL=$$cell MAG=build/layout/$$cell/mag $(MAGIC) layout/antenna.tcl < /dev/null \
	    > build/antenna/$$cell.log 2>&1; \
	  echo "antenna $$cell:"; $(PYTHON) layout/antenna.py build/antenna/$$cell.log || status=1; \
	done; exit $$status

layout-png: $(CELLS:%=build/layout/%.gds)
	for cell in $(CELLS); do \
	  width=800; [ $$cell = core ] && width=1600; pins=0; \
	  [ $$cell = pinstack ] && { width=1600; pins=1; }; \
	  klayout -zz -r layout/render.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png \
	    -rd width=$$width -rd pins=$$pins || exit 1; \
	done

clean:
	rm -rf build spec
