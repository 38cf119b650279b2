# GUSMIR: the received-power monitor channel on SKY130; the README says what each target does.
SHELL := /bin/bash
CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
IIN    ?= 50n
MODE   ?= auto

LEAVES   := gusmir_cmi gusmir_bias gusmir_integ gusmir_cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice) build/channel/gusmir_channel.spice build/channel/channel_bench.inc
# The kit's xschemrc, with xschem/ on the symbol path for the leaves' and the channel's symbols.
XSCHEMRC := xschem/xschemrc
# Some xschem runs exit with no netlist where HOME has no .xschem folder (an empty HOME in CI).
# xschem exits non-zero where it finds an open or undriven net, so every net needs a driver or a pin.
XSCHEM    = mkdir -p $(@D) "$${HOME:-/tmp}/.xschem" && xschem -n -s -q -x --rcfile $(XSCHEMRC)

.PHONY: all netlists rtl channel mismatch core drc lvs pex macro pngs curves test clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem netlists the leaf as a .subckt whose ports are the schematic's pins, in their order.
build/xschem/%.spice: xschem/%.sch $(XSCHEMRC)
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; cat $@.log; exit 1; }

# gusmir_channel, the level above the leaves, from its schematic of the four leaf symbols. xschem
# writes each leaf's .subckt after the channel's; make keeps the channel's alone, since the benches
# take the leaves from the rule above or from their extraction. Its netlists stay out of
# build/xschem, where every *.spice is a leaf to scripts/run_deck.sh.
build/channel/gusmir_channel.spice: xschem/gusmir_channel.sch $(LEAVES:%=xschem/%.sym) $(LEAVES:%=xschem/%.sch) $(XSCHEMRC)
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N gusmir_channel_full.spice $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	awk '/^\.subckt gusmir_channel /{p = 1} p; p && /^\.ends/{exit}' $(@D)/gusmir_channel_full.spice > $@
	@grep -q '^\.ends' $@ || { echo "no .subckt gusmir_channel in $@"; cat $@.log; exit 1; }

# The channel benches' instance of gusmir_channel, which benches/channel_fixture.inc includes: the
# bench schematic places the channel's symbol on the fixture's nets. xschem writes a header, the
# subcircuits after it and .end; make keeps the instance lines alone.
build/channel/channel_bench.inc: xschem/channel_bench.sch xschem/gusmir_channel.sym $(XSCHEMRC)
	$(XSCHEM) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N channel_bench.spice $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	awk '/^\.(subckt|end)/{exit} /^[^*.]/' $(@D)/channel_bench.spice > $@
	@grep -q '^xch .* gusmir_channel$$' $@ || { echo "no instance of gusmir_channel in $@"; cat $@.log; exit 1; }

rtl: build/rtl/gusmir_ctrl_cosim.so

# The controller for the channel benches: Verilator through ngspice's vlnggen, which names the
# library after the first *.v source, hence the links. Icarus runs the RTL bench (tb/ctrl.sh).
build/rtl/gusmir_ctrl_cosim.so: rtl/gusmir_ctrl.sv rtl/gusmir_ctrl_cosim.sv
	@rm -rf $(@D)/vl && mkdir -p $(@D)/vl
	ln -s $(CURDIR)/rtl/gusmir_ctrl_cosim.sv $(@D)/vl/gusmir_ctrl_cosim.v
	ln -s $(CURDIR)/rtl/gusmir_ctrl.sv $(@D)/vl/gusmir_ctrl.v
	cd $(@D)/vl && ngspice vlnggen gusmir_ctrl_cosim.v gusmir_ctrl.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@test -s $(@D)/vl/gusmir_ctrl_cosim.so || { cat $(@D)/vl/vlnggen.log; echo "vlnggen wrote no library"; exit 1; }
	cp $(@D)/vl/gusmir_ctrl_cosim.so $@

# The whole channel on transistors at one operating point (gusmir/channel.py). The inputs are
# checked before anything is built: bad ones are refused, those outside the specification's ranges
# get a warning. MODE is the controller's: auto (it picks the range), low or high. NETLIST=signoff
# simulates what sign-off signs off (the leaves extracted by make pex); NETLIST=schematic every
# leaf's xschem netlist. Each set of inputs keeps
# its own run folder under build/run/channel. A failed run exits non-zero with its cause on one line.
NETLIST ?= signoff
CHANNEL_ARGS := --corner='$(CORNER)' --vdd='$(VDD)' --temp='$(TEMP)' --iin='$(IIN)' --mode='$(MODE)' \
                --netlist='$(NETLIST)'

channel:
	@python3 -c 'import numpy' 2>/dev/null || python3 -m pip install -q numpy
	@python3 -m gusmir.channel check $(CHANNEL_ARGS)
	@$(MAKE) -s --no-print-directory netlists rtl $(if $(filter signoff,$(NETLIST)),$(EXTRACTED))
	@python3 -m gusmir.channel run $(CHANNEL_ARGS)

# The extracted core that make channel simulates, made again from a newer layout (make pex makes
# all three every time).
EXTRACTED = $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds
	signoff extract signoff/gusmir.toml $*

# The fixed-seed mismatch runs (50 samples a corner, seeds from signoff) of the comparator offset
# and the detector-bias bench at tt, ss and ff, on the netlists signoff/gusmir.toml names (extracted
# for drawn leaves). Prints the worst sample of each row with its corner and sample; a row that
# misses its limit is printed, not fatal here (signoff run judges it), but a run with no value fails.
MISMATCH_ROWS := cmp_offset det_bias gain_dev

mismatch: netlists core
	@mkdir -p build/mismatch
	@for c in tt ss ff; do \
	  signoff sim signoff/gusmir.toml cmpoffset detbias --corner $$c --out build/mismatch/$$c \
	    > build/mismatch/$$c.log 2>&1; \
	  if grep -Eq 'not measured|runs? failed|ERROR' build/mismatch/$$c.log; then cat build/mismatch/$$c.log; exit 1; fi; \
	  grep -E '^(cmpoffset|detbias) [a-z]+ mismatch' build/mismatch/$$c.log; \
	done
	@awk -F, -v rows="$(MISMATCH_ROWS)" ' \
	  BEGIN { n = split(rows, r, " "); for (i = 1; i <= n; i++) want[r[i]] = 1 } \
	  FNR > 1 && ($$1 in want) { seen[$$1]++; if (!($$1 in worst) || $$3 + 0 > worst[$$1]) { worst[$$1] = $$3 + 0; at[$$1] = $$2; unit[$$1] = $$4 } } \
	  END { bad = 0; for (i = 1; i <= n; i++) { k = r[i]; \
	          if (seen[k] != 150) { print k ": " seen[k] + 0 " values, not 150"; bad = 1; continue } \
	          printf "%s worst = %g %s (%s)\n", k, worst[k], unit[k], at[k] } exit bad }' \
	  build/mismatch/tt/spec/values.csv build/mismatch/ss/spec/values.csv build/mismatch/ff/spec/values.csv

# The drawn core: one Magic Tcl script a leaf, run in batch with the kit's magicrc. Each writes
# build/layout/CELL.gds. drc and lvs are signoff's checks on each leaf's own configuration;
# pex writes the extracted netlists (build/extracted/CELL.spice) that the benches simulate.
DRAWN   := gusmir_cmi gusmir_bias gusmir_cmp gusmir_integ
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; cat build/layout/$*.log; exit 1; }

drc lvs: core netlists
	@mkdir -p build/signoff
	@for c in $(DRAWN:gusmir_%=%); do \
	  signoff run signoff/$$c.toml --only $@ --out build/signoff/$$c-$@ > build/signoff/$$c-$@.log 2>&1; \
	  tail -n 3 build/signoff/$$c-$@.log; \
	  python3 -c 'import json, sys; r = json.load(open(sys.argv[1])); \
	    sys.exit(0 if r["checks"][sys.argv[2]]["status"] == "pass" else "$@ of " + sys.argv[1] + ": not passed")' \
	    build/signoff/$$c-$@/report.json $@ || exit 1; \
	done

pex: core netlists
	signoff extract signoff/gusmir.toml $(DRAWN)

# The channel as one hard macro: layout/gusmir_channel.tcl places the four drawn leaves and writes
# its GDS and its LEF (Magic's lef write -hide; which layers it blocks over which part: the datasheet's
# Keep-out). Its schematic for LVS is the channel's xschem netlist with the leaves'.
MACRO := build/layout/gusmir_channel.gds build/macro/gusmir_channel.lef build/macro/gusmir_channel.spice

macro: $(MACRO)

build/layout/gusmir_channel.gds build/macro/gusmir_channel.lef &: layout/gusmir_channel.tcl $(DRAWN:%=build/layout/%.gds)
	@mkdir -p build/layout build/macro
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/gusmir_channel.log 2>&1 \
	  || { cat build/layout/gusmir_channel.log; exit 1; }
	@test -s build/layout/gusmir_channel.gds && test -s build/macro/gusmir_channel.lef \
	  || { echo "magic wrote no GDS or LEF of gusmir_channel"; cat build/layout/gusmir_channel.log; exit 1; }
	@awk '/^  OBS/ { obs = 1 } obs && /LAYER met[1-5] ;/ { seen[$$2] = 1 } \
	  END { for (i = 1; i <= 5; i++) if (!(("met" i) in seen)) { print "gusmir_channel.lef: no OBS on met" i; bad = 1 } exit bad }' \
	  build/macro/gusmir_channel.lef || { rm -f build/layout/gusmir_channel.gds build/macro/gusmir_channel.lef; exit 1; }

build/macro/gusmir_channel.spice: build/channel/gusmir_channel.spice $(LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $^ > $@

# Small PNGs of the drawn leaves for the documents (doc/img, committed): KLayout in batch with
# the kit's layer colours.
pngs: core macro
	@mkdir -p doc/img
	for c in $(DRAWN) gusmir_channel; do QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r scripts/layout_png.py \
	  -rd gds=build/layout/$$c.gds -rd png=doc/img/$${c}_layout.png || exit 1; done

# The datasheet's curves (doc/img/detbias.png, cmistep.png, code.png), outside CI: detector bias and
# mirror gain against current, the CMI step response, and channel codes from 50 nA to 2 uA in the low
# range (overload) and from 200 nA to 2 uA in the high range (mode 2) at tt, ss and
# ff on gusmir.toml's netlists, then the model's code and error in both ranges.
CURVE_IIN := 50n,200n,1u,2u
CURVE_IIN_HIGH := 200n,1u,2u

curves: netlists rtl core
	@mkdir -p build/curves
	for c in tt ss ff; do \
	  signoff sim runs/curves.toml curves_dc --corner $$c --out build/curves/$$c-dc \
	    > build/curves/$$c-dc.log 2>&1 || { cat build/curves/$$c-dc.log; exit 1; }; \
	  signoff sim runs/curves.toml curves_step curves_dark --corner $$c --out build/curves/$$c-blocks \
	    > build/curves/$$c-blocks.log 2>&1 || { cat build/curves/$$c-blocks.log; exit 1; }; \
	  signoff sim runs/curves.toml run_channel --corner $$c --at iin=$(CURVE_IIN) \
	    --out build/curves/$$c-channel > build/curves/$$c-channel.log 2>&1 || { cat build/curves/$$c-channel.log; exit 1; }; \
	  signoff sim runs/curves.toml run_channel --corner $$c --at iin=$(CURVE_IIN_HIGH) --at mode=2 \
	    --out build/curves/$$c-high > build/curves/$$c-high.log 2>&1 || { cat build/curves/$$c-high.log; exit 1; }; \
	  grep '^run_channel' build/curves/$$c-channel.log build/curves/$$c-high.log; \
	done
	PYTHONPATH=$(CURDIR) python3 scripts/datasheet_plots.py build/curves

# CI's command: every check of the drawn leaves' configurations, of the channel's and of lde.toml
# (the mismatch rows on the schematics with their drawn stress), after the pending list it is judged
# against. signoff's last line is its verdict; only SIGNOFF PASS is signed off.
test: netlists rtl core macro pex
	@echo "== signoff/pending: rows not met yet and parts not built yet"
	@cat signoff/pending
	@python3 -c 'import numpy, pytest' 2>/dev/null || python3 -m pip install -q numpy pytest
	python3 -m pytest -q tests
	signoff run signoff/cmi.toml
	signoff run signoff/bias.toml
	signoff run signoff/cmp.toml
	signoff run signoff/integ.toml
	signoff run signoff/gusmir.toml
	signoff run signoff/channel.toml
	signoff run signoff/lde.toml

# The model's parameters (gusmir/params/CORNER.json, committed): the command bench model at each
# corner through signoff sim, its params.json copied with the command that made it.
.PHONY: model-params linearity pytest
model-params: netlists rtl core
	@mkdir -p build gusmir/params
	@for c in tt ss ff; do \
	  cmd="signoff sim signoff/gusmir.toml model --corner $$c --out build/model-params-$$c"; \
	  echo "$$cmd"; $$cmd > build/model-params-$$c.log 2>&1; rc=$$?; \
	  grep -E '^(model |row )' build/model-params-$$c.log; \
	  if [ $$rc -ne 0 ] || grep -Eq 'not measured|runs? failed|ERROR' build/model-params-$$c.log; then \
	    cat build/model-params-$$c.log; exit 1; fi; \
	  python3 -m gusmir.fit stamp build/model-params-$$c/spec/model/$$c/params.json gusmir/params/$$c.json \
	    --by "make model-params: $$cmd" || exit 1; \
	done

# The long recorded sweep of the model at every corner, in both ranges: 201 log-spaced currents
# from 2 to 200 nA in the low range and from 20 nA to 2 uA in the high range.
linearity:
	@mkdir -p doc/img
	python3 -m gusmir.model linearity --points 201 --csv doc/linearity.csv --png doc/img/linearity.png

# The model's own tests: measurement code and equations, no simulator.
pytest:
	python3 -m pytest -q tests

# The controller as a hard macro beside the analog one: its flow (bash flow/flow.sh, the command
# bench flow that CI runs) writes the routed GDS and the abstract LEF into build/macro/, with the
# pins of RST, RSTB, HI, HIB and CMP on its west edge (flow/io.tcl). Views newer than the RTL and
# the flow's files are reused, whichever run made them.
.PHONY: controller pins table
CTRL_VIEWS := build/macro/gusmir_ctrl.gds build/macro/gusmir_ctrl.lef

controller: $(CTRL_VIEWS)

$(CTRL_VIEWS) &: rtl/gusmir_ctrl.sv $(wildcard flow/*)
	bash flow/flow.sh

# The pins of both macros and the nets between them (doc/pins.md, committed), from the analog
# macro's LEF (make macro) and the controller's.
pins: build/macro/gusmir_ctrl.lef build/macro/gusmir_channel.lef
	python3 scripts/pin_table.py

# The results table (doc/results.md, committed) from the sign-off reports that make test or a
# .ci/run left in build/signoff/: one small table a configuration, with its verdict.
table:
	python3 scripts/results_table.py

clean:
	rm -rf build

# The behavioural channel (rtl/gusmir_channel_model.sv) with the controller in Icarus at one corner
# (CORNER: tt, ss or ff), from gusmir/params/CORNER.json: codes against the Python model's and the
# first flagged code after the step bench's light steps against the transistor channel's.
.PHONY: behavioural
behavioural:
	SIGNOFF_CORNER='$(CORNER)' bash tb/channel_model.sh --out build/channel_model/$(CORNER)
