PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

LAYOUT_LEAVES := $(foreach leaf,bootstrap_switch mdac_caps cmp_sampling,build/xschem/$(leaf).spice)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all setup netlists layout layout-picture balance wire-loads pytest test stage-typ stage-reverse overrange plots stress latch-offset signoff mismatch-corners crossings clean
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

# LAYOUT
# The front's configuration takes its schematic as one file, the level with its three leaves.
# The GDS is kept only when every part of its N+ active outside NWell lies within 20 um of a substrate
# tie (LU.b read part by part: the kit's deck passes a region with any part within reach).
layout: build/layout/sampling_front.gds build/sampling_front.spice

build/sampling_front.spice: spice/sampling_front.spice $(LAYOUT_LEAVES)
	@mkdir -p build
	cat $^ > $@

build/layout/sampling_front.gds: layout/sampling_front.tcl spice/sampling_front.spice $(LAYOUT_LEAVES)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampling_front.tcl > build/layout/sampling_front.log 2>&1 \
	  || { grep 'sampling_front.tcl:' build/layout/sampling_front.log; exit 1; }
	@grep 'sampling_front.tcl:' build/layout/sampling_front.log
	$(PYTHON) layout/latchup.py $@ || { rm -f $@; exit 1; }

layout-picture: build/layout/sampling_front.gds
	$(PYTHON_EXE) layout/picture.py $< doc/sampling_front_layout.png

balance: layout
	signoff extract signoff/front.toml sampling_front
	$(PYTHON) layout/balance.py --top 10 --max 0.5 --unit-spread 0.1

# bottom-node wiring of the drawn comparator network, for the schematic networks of sub_adc and the offset bench
wire-loads: layout
	signoff extract signoff/front.toml sampling_front
	$(PYTHON) layout/wire_loads.py build/extracted/sampling_front.spice --out spice/cmp_wire_loads.spice

pytest: setup netlists
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# every configuration runs whole, and the pending list is printed whatever the verdicts;
# the configurations run side by side, so that the front's four runs do not leave cores idle,
# and each one's output is printed whole after both have ended
test: pytest balance
	@mkdir -p build/ci; pids=""; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  ( start=$$(date +%s); signoff run $$config > build/ci/$$name.log 2>&1; code=$$?; \
	    echo "signoff run $$config: exit $$code, $$(( $$(date +%s) - start )) s wall" >> build/ci/$$name.log; \
	    exit $$code ) & pids="$$pids $$!"; done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/ci/$$(basename $$config .toml).log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

stage-typ: setup netlists layout
	signoff sim signoff/stage.toml stage --corner typ

# the sixteen levels backwards, to compare level by level with stage-typ
stage-reverse: setup netlists layout
	signoff sim signoff/stage.toml stage --corner typ --at reverse=1 --out build/signoff/stage-reverse

# inputs of +-0.9 V and +-0.6 V against the +-0.5 V full scale, each followed by in-range levels, at typ, outside CI;
# the clipped +-0.9 V conversions miss the rebuilt-error rows, so the verdict is ignored and the record printed
overrange: setup netlists layout
	-signoff sim signoff/stage.toml stage --corner typ --at level9=0.9 --at level10=-0.9 --at level13=0.6 --at level14=-0.6 \
	  --out build/signoff/overrange
	cat build/signoff/overrange/spec/stage/*/post.log

# the datasheet's plots and table of rows from a whole run of both configurations, outside CI
# (OVERRANGE=build/signoff/overrange adds the levels of make overrange)
RUN ?= build/signoff/stage
FRONT_RUN ?= build/signoff/front
plots: setup
	$(PYTHON) measure/plots.py --run $(RUN) --label "$(LABEL)" --out doc $(if $(OVERRANGE),--overrange $(OVERRANGE))
	$(PYTHON) measure/datasheet_table.py --values $(RUN)/spec/values.csv $(FRONT_RUN)/spec/values.csv \
	  --limits signoff/stage.limits.toml signoff/stage.toml signoff/front.limits.toml signoff/front.toml --label "$(LABEL)" \
	  --out doc/datasheet_table.rst

# terminal voltages of the bootstrap generators at fast_cold, outside CI
stress: netlists
	@mkdir -p build/stress
	sed -e 's|$$ROOT|$(CURDIR)|g' -e 's|$$PDK_ROOT|$(PDK_ROOT)|g' benches/stress.sp > build/stress/stress.sp
	printf 'set ng_nomodcheck\nset norefvalue\n' > build/stress/.spiceinit
	for model in mosvar psp103 psp103_nqs r3_cmc; do \
	  echo "osdi $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi/$$model.osdi" >> build/stress/.spiceinit; done
	cd build/stress && ngspice -b stress.sp > stress.log 2>&1 || { tail -20 stress.log; exit 1; }
	@grep '^stress_' build/stress/stress.log || { echo "no stress figures in build/stress/stress.log"; exit 1; }

# the latch alone at every corner, 30 seeded samples, outside CI
latch-offset: setup netlists layout
	signoff sim offline/offline.toml latch_offset --corner typ,slow_hot,slow_cold,fast_cold --samples 30 -j 2 --out build/signoff/latch-offset

signoff: netlists layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# 30 seeded samples of the mismatch bench at each sign-off corner, outside CI; each row runs at its own
# corners, so typ is held to 1.0 mV and the other corners to 1.5 mV (offline/mismatch_corners.toml), and
# the table of rows is printed. A --corner list would put every row at every listed corner.
mismatch-corners: setup netlists layout
	signoff sim offline/mismatch_corners.toml mismatch --samples 30 -j 8 \
	  --out build/signoff/mismatch-corners; status=$$?; \
	  grep -i 'mismatch' build/signoff/mismatch-corners/spec/table.md; exit $$status

# each block's shortest bench once, without mismatch, at the crossings of the specification's ranges, outside CI
# (make -k -j8 crossings: a crossing that misses a row fails its own target and the others go on)
CROSSINGS := slow_cold fast_hot_low slow_passives_fast fast_passives_slow
CROSSING_BENCHES := stability offset sampling stage
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(bench).$(corner)))
crossings: $(CROSSING_RUNS:%=crossing-%)
crossing-%: setup netlists layout
	@mkdir -p build/crossings
	signoff sim $(if $(filter sampling.%,$*),offline/front.toml,offline/offline.toml) $(basename $*) \
	  --corner $(subst .,,$(suffix $*)) --samples 0 --out build/crossings/$* > build/crossings/$*.log 2>&1

clean:
	rm -rf build
