PYTHON ?= python3
CELLS := squarer

NETLISTS := $(CELLS:%=build/cells/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SIMULATED := $(CELLS:%=build/simulated/%.spice)
SOURCES := $(wildcard laidgauss/*.py laidgauss/layout/*.py)

all: signoff

build/deps.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy jinja2 gdstk pytest
	mkdir -p build && touch $@

netlists: $(NETLISTS)

build/cells/%.spice: design/%.toml templates/%.spice.j2 $(SOURCES) build/deps.stamp
	$(PYTHON) -m laidgauss netlist $<

layouts layout: $(LAYOUTS)

build/gds/%.gds: design/%.toml build/cells/%.spice $(SOURCES) build/deps.stamp
	$(PYTHON) -m laidgauss draw $<

simulated: $(SIMULATED)

# the kit's extraction less the dummies, whose four terminals share one net, so that the benches skip them
build/simulated/%.spice: build/gds/%.gds build/cells/%.spice $(SOURCES)
	signoff extract signoff/gauss.toml $* -D simulated=
	$(PYTHON) -m laidgauss strip build/extracted/$*.spice -o $@

signoff: $(NETLISTS) $(LAYOUTS) $(SIMULATED)
	signoff run signoff/gauss.toml

test: build/deps.stamp
	$(PYTHON) -m pytest -q

clean:
	rm -rf build spec

.PHONY: all netlists layouts layout simulated signoff test clean
