# itadeg make targets

CONFIG  := signoff/itadeg.toml
CORNER  ?= typical
BENCHES := function ac cmrange thd noise offset supply startup powerdown enable overload headroom loops transfer cmerr bias
CROSSING_LIST := ff_cold_high,ff_cold_low,ff_hot_low,ss_cold_high
PYTHON  ?= python3
BLOCKS  := core transfer cmfb output bias
GDS     := $(BLOCKS:%=build/layout/itadeg_%.gds)
OUTPUT_NETLIST := build/layout/itadeg_output.extracted.spice

.PHONY: sim mc layout gds crossings model datasheet check test signoff

# every bench at one corner
sim:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# fixed-seed mismatch benches
mc:
	signoff sim $(CONFIG) offset --corner typical --samples 40
	@for corner in typical slow fast; do \
	  signoff sim $(CONFIG) cmerr --corner $$corner --samples 40 || exit 1; \
	done
	signoff sim $(CONFIG) thd --corner slow --samples 40 --at vcm=1.0

# draw every block, check each and re-simulate the circuit extracted
gds: $(GDS) $(OUTPUT_NETLIST)

build/layout/itadeg_%.gds: layout/itadeg_%.py layout/drawing.py
	$(PYTHON) layout/itadeg_$*.py

# Magic can't extract the isolation boxes, so the output block has an extraction of its own
$(OUTPUT_NETLIST): build/layout/itadeg_output.gds layout/itadeg_output_extract.py
	$(PYTHON) layout/itadeg_output_extract.py

layout: gds
	@set -e; for block in $(BLOCKS); do \
	  echo "== signoff run signoff/itadeg_$$block.toml"; \
	  signoff run signoff/itadeg_$$block.toml; \
	done
	$(PYTHON) layout/check_rules.py $(GDS)
	signoff sim $(CONFIG) ac --corner $(CORNER)

# fit the SystemVerilog model at one corner, hold its THD against the transistors, sweep its THD
model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	mkdir -p build/model
	$(PYTHON) model/thd_sweep.py build/signoff/itadeg.sim.model/spec/model/$(CORNER)/model_fit.txt \
	  --corner $(CORNER) --csv build/model/thd_amplitude_$(CORNER).csv

# the shortest bench of each block at the crossings of the operating ranges
# The output CM runs over ten mismatch samples, and THD at input CM 1.0 V only.
crossings:
	signoff sim benches/crossings.toml bias transfer loops function startup powerdown \
	  --corner $(CROSSING_LIST) --samples 0 --out build/signoff/crossings
	signoff sim benches/crossings.toml cmerr --corner $(CROSSING_LIST) --samples 10 \
	  --out build/signoff/crossings_cmerr
	signoff sim benches/crossings.toml thd --corner $(CROSSING_LIST) --at vcm=1.0 --samples 0 \
	  --out build/signoff/crossings_thd

# the datasheet from the last sign-off runs, each made first where it is missing
RUNS := build/signoff
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

$(RUNS)/itadeg/spec/values.csv: $(GDS) $(OUTPUT_NETLIST)
	signoff run $(CONFIG) || echo "signoff run ended without a pass, the datasheet marks the rows"

$(RUNS)/itadeg_%/spec/values.csv: $(GDS) $(OUTPUT_NETLIST)
	signoff run signoff/itadeg_$*.toml || echo "signoff run ended without a pass, the datasheet marks the rows"

$(RUNS)/crossings/spec/values.csv:
	$(MAKE) crossings

$(RUNS)/itadeg.sim.blocks/spec/blocks/typical/run.log:
	signoff sim $(CONFIG) blocks --corner typical --schematic

$(RUNS)/itadeg.sim.body/spec/body/typical/run.log:
	signoff sim $(CONFIG) body --corner typical

datasheet: $(RUNS)/itadeg/spec/values.csv $(BLOCKS:%=$(RUNS)/itadeg_%/spec/values.csv) $(RUNS)/crossings/spec/values.csv \
           $(RUNS)/itadeg.sim.blocks/spec/blocks/typical/run.log $(RUNS)/itadeg.sim.body/spec/body/typical/run.log
	mkdir -p build/datasheet
	$(PYTHON) model/thd_sweep.py $(RUNS)/itadeg/spec/model/typical/model_fit.txt --corner typical \
	  --csv build/datasheet/model_thd_amplitude.csv --png doc/model_thd_amplitude.png
	$(PYTHON) doc/plots.py --runs $(RUNS)/itadeg/spec --corner typical --netlist extracted
	$(KLAYOUT_ENV) klayout -zz -r layout/plot_blocks.py
	$(PYTHON) doc/datasheet.py

# the test command: own tests, then sign-off on every configuration
check: test signoff

test:
	$(PYTHON) -m pytest -p no:cacheprovider tests

signoff: gds
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	$(PYTHON) layout/check_rules.py $(GDS)
