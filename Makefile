PYTHON ?= python3
DESIGN ?= design/quadgen.toml
JOBS ?= 4

GYRATORS := gyrator_ngd gyrator_tee
CELLS := $(GYRATORS) shifter refarm squarer decap sibuf detector
TABLES := $(foreach device,nfet_01v8 nfet_01v8_lvt pfet_01v8,$(foreach corner,tt ss ff,andros/tables/$(device)_$(corner).csv))
NETLISTS := $(CELLS:%=cells/%.spice)
BENCHES := $(GYRATORS:%=benches/%.sp) benches/sibuf.sp benches/sibuf_ripple.sp benches/sibuf_start.sp
WIRING := $(GYRATORS:%=cells/%.wiring.toml)
EXTRACTED := $(GYRATORS:%=build/extracted/%.spice)
ZTABLES := $(GYRATORS:%=andros/tables/%_z.csv)
STUDIED := doc/sizing_tables.rst benches/sp.sp benches/arms.sp benches/detector.sp benches/noise.sp
GENERATED := $(TABLES) $(NETLISTS) $(BENCHES) $(WIRING) $(ZTABLES) $(STUDIED)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SIZING := andros/gyrator.py andros/sizing.py andros/design.py andros/wiring.py andros/engine.py andros/amplitudes.py \
	andros/synth.py andros/shifter.py andros/passives.py andros/templates/gyrator.spice.j2 andros/templates/gyrator.sp.j2 \
	andros/templates/shifter.spice.j2 andros/templates/refarm.spice.j2 andros/buffers.py andros/templates/buffer.spice.j2 \
	andros/templates/sibuf.sp.j2 andros/templates/sibuf_ripple.sp.j2 andros/templates/sibuf_start.sp.j2
DRAWING := andros/layout/__init__.py andros/layout/library.py

# the layouts that hold gyrators, for the guard-ring and dummy check
GUARDED := $(GYRATORS:%=build/gds/%.gds) build/gds/shifter.gds
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all install tables size synth threesource layouts wiring characterise study layoutcheck test check-generated clean

all: install tables size synth layouts

# the tool and its test dependencies, installed once per change of pyproject.toml
install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e ".[test]"
	mkdir -p build && touch $@

tables: $(TABLES)

$(TABLES) &: andros/gmid.py
	$(PYTHON) -m andros gmid

size: $(NETLISTS)

$(NETLISTS) $(BENCHES) &: $(DESIGN) $(TABLES) $(WIRING) $(SIZING)
	$(PYTHON) -m andros size $(DESIGN)

synth: build/synth/shifter.s2p

build/synth/shifter.s2p: $(DESIGN) andros/engine.py andros/synth.py andros/plot.py andros/design.py andros/templates/shifter_ideal.spice.j2
	$(PYTHON) -m andros synth $(DESIGN) --out build/synth

# the ideal shifter at the NGD phase shifter paper's targets, in sympy, scikit-rf and ngspice
threesource:
	$(PYTHON) -m andros threesource tests/cases/paper_pi.toml tests/cases/paper_tee.toml

layouts: $(LAYOUTS)

build/gds/gyrator_%.gds: cells/gyrator_%.spice $(DRAWING) andros/layout/gyrator.py
	$(PYTHON) -m andros.layout $< $@

# the shifter places the gyrators' own layouts
build/gds/shifter.gds: cells/shifter.spice $(DRAWING) andros/layout/shifter.py $(GYRATORS:%=build/gds/%.gds)
	$(PYTHON) -m andros.layout $< $@

build/gds/refarm.gds: cells/refarm.spice $(DRAWING) andros/layout/refarm.py
	$(PYTHON) -m andros.layout $< $@

build/gds/squarer.gds: cells/squarer.spice $(DRAWING) andros/layout/squarer.py
	$(PYTHON) -m andros.layout $< $@

build/gds/decap.gds: cells/decap.spice $(DRAWING) andros/layout/decap.py
	$(PYTHON) -m andros.layout $< $@

# the buffer and the detector place the squarer's and the tile's own layouts
build/gds/sibuf.gds: cells/sibuf.spice $(DRAWING) andros/layout/sibuf.py build/gds/squarer.gds build/gds/decap.gds
	$(PYTHON) -m andros.layout $< $@

build/gds/detector.gds: cells/detector.spice $(DRAWING) andros/layout/detector.py andros/layout/sibuf.py build/gds/squarer.gds
	$(PYTHON) -m andros.layout $< $@

# the sizing reads the committed wiring, so a settled design gives the same files back
wiring: $(EXTRACTED)
	for cell in $(GYRATORS); do \
		$(PYTHON) -m andros wiring build/extracted/$$cell.spice --cell $$cell --out cells/$$cell.wiring.toml || exit 1; \
	done

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/quadgen.toml $*

# describing-function and AC tables of the extracted cells, one ngspice run a job
characterise: $(EXTRACTED)
	$(PYTHON) -m andros characterise $(DESIGN) --jobs $(JOBS)

# trim, calibration decision, budgets, the two arms at vin_pk and the sp and arms benches, from the committed tables
study: $(EXTRACTED)
	$(PYTHON) -m andros study $(DESIGN) --jobs $(JOBS)

# guard rings and end dummies of every gyrator pair, in KLayout's Python
layoutcheck: $(GUARDED)
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layoutcheck: set PYTHON_EXE or KLAYOUT_PYTHON to a Python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PYTHON) andros/layoutcheck.py $(GUARDED)

test: install layoutcheck
	$(PYTHON) -m pytest -q

# committed generated files must equal a fresh build
check-generated:
	git diff --exit-code --stat -- $(GENERATED)

clean:
	rm -rf build
