# ortherm

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/ortherm.toml
CORNERS := tt ss_cold ff_hot
BENCHES := function trip trim mismatch power ramp ramp120 startup stability brownout
CORNER ?= tt
BENCH ?= function
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRAWN := $(basename $(notdir $(filter-out layout/kit.py layout/rules.py,$(wildcard layout/*.py))))

.PHONY: typical test unit signoff bench help layout rules extract nodeset datasheet testbench model-params

help:
	@echo "make typical                    whole circuit at tt: trip points, hysteresis, power"
	@echo "make bench BENCH=NAME CORNER=C  one bench at one corner ($(BENCHES); $(CORNERS))"
	@echo "make layout                     the drawn cells' GDS, into build/gds"
	@echo "make rules                      LU.b and wide-metal spacing on every drawn cell"
	@echo "make nodeset                    solve the benches' starting states again, after any netlist change"
	@echo "make unit                       tests of the measurement scripts"
	@echo "make testbench                  the real-number model's self-checking testbench at tt"
	@echo "make model-params               fit the model's parameters at every corner into model/CORNER"
	@echo "make test                       unit tests, then signoff run on every configuration"
	@echo "make datasheet                  the datasheet's table and plots from the last signoff run"

# whole circuit at typical
typical:
	$(SIGNOFF) sim $(CONFIG) trip --corner tt
	$(SIGNOFF) sim $(CONFIG) power --corner tt

bench:
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)"; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)"; exit 2;; esac
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# drawn cells
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	$(KLAYOUT_PYTHON) layout/$*.py

extract: layout
	$(SIGNOFF) extract $(CONFIG) $(DRAWN)

# two passes: the first may fall back on ngspice's transient operating point
nodeset: extract
	$(PYTHON) scripts/make_nodeset.py --bootstrap
	$(PYTHON) scripts/make_nodeset.py

rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/gds/%.gds)

unit:
	$(PYTHON) -m pytest tests

# every configuration in signoff/, whole
signoff: layout
	@set -e; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

# real-number model at tt, self-checking
testbench:
	@mkdir -p build/model
	iverilog -g2012 -I model/tt -o build/model/tb_ortherm model/tb_ortherm.sv model/ortherm.sv
	vvp build/model/tb_ortherm

test: unit testbench rules signoff

# the model's parameters at every corner, from the model bench's own runs
model-params: layout
	@set -e; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner -j 1 --out build/model/$$corner; \
	  mkdir -p model/$$corner; \
	  cp build/model/$$corner/spec/model/$$corner/ortherm_params.svh model/$$corner/; done

# datasheet table and plots, from build/signoff/ortherm/spec and runs/datasheet
datasheet:
	$(PYTHON) scripts/datasheet_tables.py
	$(PYTHON) scripts/datasheet_plots.py

%:
	@echo "unknown target '$@'; run 'make help' for the targets"; exit 2
