PYTHON ?= python3
DESIGN ?= design/quadgen.toml

TABLES := $(foreach device,nfet_01v8 nfet_01v8_lvt pfet_01v8,$(foreach corner,tt ss ff,andros/tables/$(device)_$(corner).csv))
GENERATED := $(TABLES) cells/gyrator.spice benches/gyrator.sp cells/gyrator.wiring.toml
LAYOUTS := build/gds/gyrator.gds

.PHONY: all tables size synth threesource layouts wiring test check-generated clean

all: tables size synth layouts

tables: $(TABLES)

$(TABLES) &: andros/gmid.py
	$(PYTHON) -m andros gmid

size: cells/gyrator.spice

cells/gyrator.spice benches/gyrator.sp &: $(DESIGN) $(TABLES) cells/gyrator.wiring.toml andros/gyrator.py andros/sizing.py andros/design.py andros/wiring.py andros/templates/gyrator.spice.j2 andros/templates/gyrator.sp.j2
	$(PYTHON) -m andros size $(DESIGN)

synth: build/synth/shifter.s2p

build/synth/shifter.s2p: $(DESIGN) andros/engine.py andros/synth.py andros/plot.py andros/design.py andros/templates/shifter_ideal.spice.j2
	$(PYTHON) -m andros synth $(DESIGN) --out build/synth

# the ideal shifter at the NGD phase shifter paper's targets, in sympy, scikit-rf and ngspice
threesource:
	$(PYTHON) -m andros threesource tests/cases/paper_pi.toml tests/cases/paper_tee.toml

layouts: $(LAYOUTS)

build/gds/gyrator.gds: cells/gyrator.spice andros/layout.py
	$(PYTHON) -m andros.layout cells/gyrator.spice $@

# the sizing reads the committed wiring, so a settled design gives the same file back
wiring: build/extracted/gyrator.spice
	$(PYTHON) -m andros wiring $< --out cells/gyrator.wiring.toml

build/extracted/gyrator.spice: build/gds/gyrator.gds cells/gyrator.spice
	signoff extract signoff/quadgen.toml gyrator

test:
	$(PYTHON) -m pytest -q

# committed generated files must equal a fresh build
check-generated:
	git diff --exit-code --stat -- $(GENERATED)

clean:
	rm -rf build
