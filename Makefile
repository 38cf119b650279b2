# GUSMIR: received-power monitor channel on SKY130.
#   make channel CORNER=tt VDD=1.8 TEMP=27 IIN=50n   the whole channel on transistors; prints the code
#   make test                                        CI's command: signoff, the controller bench, pending
SHELL := /bin/bash
CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
IIN    ?= 50n

LEAVES   := gusmir_cmi gusmir_bias gusmir_integ gusmir_cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

.PHONY: all netlists rtl channel ctrl test clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem netlists the leaf as a .subckt whose ports are the schematic's pins, in their order.
# Some xschem runs exit with no netlist where HOME has no .xschem folder (an empty HOME in CI).
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; cat $@.log; exit 1; }

rtl: build/rtl/gusmir_ctrl_cosim.vvp

build/rtl/gusmir_ctrl_cosim.vvp: rtl/gusmir_ctrl.sv rtl/gusmir_ctrl_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

channel: netlists rtl
	scripts/run_deck.sh benches/run_channel.sp $(CORNER) $(VDD) $(TEMP) -- ".param iin=$(IIN)" \
	  | grep -E '^(code|ovf|valid_at_us|i_analog_ua) *='

# CI's command: every check of the sign-off configuration, after the pending list it is judged
# against. signoff's last line is its verdict; only SIGNOFF PASS is signed off.
test: netlists rtl
	@echo "== signoff/pending: rows not met yet and parts not built yet"
	@cat signoff/pending
	signoff run signoff/gusmir.toml

clean:
	rm -rf build
