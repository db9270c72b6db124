CONFIG := signoff/rutin.toml
CORNER ?= tt
VENV := build/venv
# posts and tests run in the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
SIM := signoff sim $(CONFIG)
# the drawn integrator, which every row simulates extracted
PYTHON_EXE ?= $(CURDIR)/$(VENV)/bin/python
GDS := build/layout/rutin_integrator.gds

.PHONY: typ corners crossings core model datasheet test signoff clean

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

# both benches run even when the first misses a row
typ: $(VENV)/ready $(GDS)
	$(SIM) ac --corner $(CORNER) --samples 0; ac=$$?; \
	$(SIM) twotone --corner $(CORNER) --samples 0; twotone=$$?; \
	exit $$((ac | twotone))

test: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready $(GDS)
	signoff run -j $$(nproc) $(CONFIG)

# every combination of process, supply and temperature, the passives following the
# process as in the locked corners; ac runs RANGE=1 in its own pass
CORNERS := build/corners
CORNER_SWEEP := $(SIM) ac twotone twotone_r1 --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=0,70 --samples 0 -j 2 --out $(CORNERS)/sweep
CORNER_MISMATCH := $(SIM) ac --corner tt --samples 20 -j 2 --out $(CORNERS)/mismatch
# the level sweep is a record, not a row, so it has a configuration of its own
CORNER_LEVELS := signoff sim $(CORNERS)/levels.toml twotone_sweep --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(CORNERS)/levels

# the record is written even when a run misses a row or stops
corners: $(VENV)/ready $(GDS)
	mkdir -p $(CORNERS)
	printf 'include = "signoff/rutin.toml"\n\n[[bench]]\nname = "twotone_sweep"\ndeck = "bench/twotone_sweep.sp"\npost = "python3 -m measure.twotone_sweep"\nminutes = 30\n' > $(CORNERS)/levels.toml
	start=$$(date +%s); \
	$(CORNER_SWEEP); sweep=$$?; \
	$(CORNER_MISMATCH); mismatch=$$?; \
	$(CORNER_LEVELS); levels=$$?; \
	python3 -m measure.corners corners --seconds $$(($$(date +%s) - start)) --levels-csv doc/corners_levels.csv \
		--run $(CORNERS)/sweep "$(CORNER_SWEEP)" --run $(CORNERS)/mismatch "$(CORNER_MISMATCH)" \
		--run $(CORNERS)/levels "$(CORNER_LEVELS)" > doc/corners.md || exit 1; \
	exit $$((sweep | mismatch | levels))

# the crossings beyond the locked corners need corners of their own, so a configuration
# under build adds them to each configuration that holds a block bench
CROSSINGS := build/crossings
CROSSING_CORNERS := --corner ss_cold,ff_low_supply,ss_passives_low,ff_passives_high --samples 0 -j 2
CROSSING_FILTER := signoff sim $(CROSSINGS)/rutin.toml bias loopstep ac $(CROSSING_CORNERS) --out $(CROSSINGS)/filter
CROSSING_INTEGRATOR := signoff sim $(CROSSINGS)/integrator.toml integrator $(CROSSING_CORNERS) --out $(CROSSINGS)/integrator

define CROSSING_CONFIG
[[corner]]
name = "ff_low_supply"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_passives_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_passives_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"
endef
export CROSSING_CONFIG

crossings: $(VENV)/ready $(GDS)
	mkdir -p $(CROSSINGS)
	printf 'include = "%s"\n\n%s\n' $(CONFIG) "$$CROSSING_CONFIG" > $(CROSSINGS)/rutin.toml
	printf 'include = "%s"\n\n%s\n' signoff/integrator.toml "$$CROSSING_CONFIG" > $(CROSSINGS)/integrator.toml
	signoff validate $(CROSSINGS)/rutin.toml
	signoff validate $(CROSSINGS)/integrator.toml
	start=$$(date +%s); \
	$(CROSSING_FILTER); filter=$$?; \
	$(CROSSING_INTEGRATOR); integrator=$$?; \
	python3 -m measure.corners crossings --seconds $$(($$(date +%s) - start)) \
		--run $(CROSSINGS)/filter "$(CROSSING_FILTER)" --run $(CROSSINGS)/integrator "$(CROSSING_INTEGRATOR)" > doc/crossings.md || exit 1; \
	exit $$((filter | integrator))

# the model bench at the three corners, then the model's level sweep against the transistors'
MODEL := build/model
MODEL_RUN := $(SIM) model --corner ss_cold,tt,ff_hot --samples 0 -j 3 --out $(MODEL)/run
model: $(VENV)/ready $(GDS)
	mkdir -p $(MODEL)
	start=$$(date +%s); \
	$(MODEL_RUN) || exit 1; \
	python3 -m measure.model_sweep --runs $(MODEL)/run/spec/model --command "$(MODEL_RUN)" \
		--transistors doc/corners_levels.csv --work $(MODEL)/sweep --seconds $$(($$(date +%s) - start)) \
		--record doc/model.md --levels doc/model_levels.csv --agreement doc/model_corners.csv

# the sign-off runs that the datasheet quotes, rerun after any change to what they simulate, and the curves it shows
SHEET := build/datasheet
SIGNED := $(wildcard circuit/*.spice bench/*.sp bench/*.inc bench/model/*.sp model/*.sv measure/*.py signoff/*.toml)
build/signoff/%/spec/table.md: $(VENV)/ready $(GDS) $(SIGNED)
	signoff run -j $$(nproc) signoff/$*.toml

datasheet: $(VENV)/ready $(GDS) build/signoff/rutin/spec/table.md build/signoff/integrator/spec/table.md
	mkdir -p $(SHEET)
	printf 'include = "signoff/rutin.toml"\n\n[[bench]]\nname = "curve_ac"\ndeck = "bench/curve_ac.sp"\n\n[[bench]]\nname = "curve_tune"\ndeck = "bench/curve_tune.sp"\n\n[[bench]]\nname = "compliance"\ndeck = "bench/compliance.sp"\n' > $(SHEET)/curves.toml
	signoff sim $(SHEET)/curves.toml curve_ac curve_tune startup compliance --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(SHEET)/curves
	python3 -m measure.curves plot --runs $(SHEET)/curves --out doc
	python3 -m measure.curves levels --transistors doc/corners_levels.csv --model doc/model_levels.csv --out doc/datasheet_levels.png
	python3 -m measure.datasheet --filter-run build/signoff/rutin --integrator-run build/signoff/integrator \
		--model-csv doc/model_corners.csv --levels-transistors doc/corners_levels.csv --levels-model doc/model_levels.csv \
		--compliance $(SHEET)/curves/spec/compliance --out doc/datasheet.md

# the integrator core: drawn, extracted and matched, and its picture
$(GDS): layout/rutin_integrator.py $(VENV)/ready
	mkdir -p $(@D)
	$(PYTHON_EXE) layout/rutin_integrator.py $@

core: $(GDS)
	signoff extract signoff/integrator.toml rutin_integrator
	$(PYTHON_EXE) layout/plot_layout.py $(GDS) doc/rutin_integrator_layout.png

clean:
	rm -rf build spec
