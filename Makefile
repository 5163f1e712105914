PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all setup netlists pytest test stage-typ stage-reverse latch-offset signoff clean
all: netlists

# xschem wants a .xschem folder in HOME, which a fresh machine lacks
setup:
	mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(NETLISTS)

# xschem drops a netlist silently on some failures, so the rule checks the file
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && PDK=$(PDK) PDK_ROOT=$(PDK_ROOT) xschem --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o ../build/xschem $*.sch >/dev/null 2>../build/xschem/$*.log
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; cat build/xschem/$*.log; rm -f $@; exit 1; }

pytest: setup netlists
	$(PYTHON) -m pytest -q tests

# the pending list is printed whatever the verdict
test: pytest
	@status=0; start=$$(date +%s); signoff run signoff/stage.toml || status=$$?; \
	echo "signoff run signoff/stage.toml: $$(( $$(date +%s) - start )) s wall"; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

stage-typ: setup netlists
	signoff sim signoff/stage.toml stage --corner typ

# the sixteen levels backwards, to compare level by level with stage-typ
stage-reverse: setup netlists
	signoff sim signoff/stage.toml stage --corner typ --at reverse=1 --out build/signoff/stage-reverse

# the latch alone at every corner, 30 seeded samples, outside CI
latch-offset: setup netlists
	signoff sim signoff/stage.toml latch_offset --corner typ,slow_hot,slow_cold,fast_cold --samples 30 -j 2 --out build/signoff/latch-offset

signoff: netlists
	signoff run signoff/stage.toml

clean:
	rm -rf build
