# itadeg make targets

CONFIG  := signoff/itadeg.toml
CORNER  ?= typical
BENCHES := function ac cmrange thd noise offset supply startup powerdown loops transfer cmerr bias
CROSSINGS := ff_cold_high ff_cold_low ff_hot_low ss_cold_high
PYTHON  ?= python3
GDS     := build/layout/itadeg_core.gds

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
	signoff sim $(CONFIG) thd --corner slow --samples 10 --at vcm=1.0

# draw the core, check it and re-simulate it extracted
gds: $(GDS)

$(GDS): layout/itadeg_core.py
	$(PYTHON) layout/itadeg_core.py

layout: $(GDS)
	signoff run signoff/itadeg_core.toml
	$(PYTHON) layout/check_rules.py $(GDS)
	signoff sim $(CONFIG) ac --corner $(CORNER)

# fit the SystemVerilog model at one corner, hold its THD against the transistors, sweep its THD
model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	mkdir -p build/model
	$(PYTHON) model/thd_sweep.py build/signoff/itadeg.sim.model/spec/model/$(CORNER)/model_fit.txt \
	  --corner $(CORNER) --csv build/model/thd_amplitude_$(CORNER).csv

# the shortest bench of each block at the crossings of the operating ranges
crossings:
	@for corner in $(CROSSINGS); do \
	  for bench in bias transfer loops cmerr function startup powerdown; do \
	    echo "== $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	  signoff sim benches/crossings.toml thd --corner $$corner --at vcm=1.0 || exit 1; \
	done

# the test command: own tests, then sign-off on every configuration
check: test signoff

test:
	$(PYTHON) -m pytest -p no:cacheprovider tests

signoff: $(GDS)
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done
	$(PYTHON) layout/check_rules.py $(GDS)
