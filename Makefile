PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists sequencer views harvest test clean

all: netlists sequencer build/sequencer_gl build/sequencer_xspice.sp

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/cells $*.sch
	@test -s $@

sequencer: build/sequencer.spice

build/sequencer.spice build/sequencer_gl.v &: rtl/sequencer.sv rtl/synth.ys
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer.synth.log -s rtl/synth.ys

# XSPICE VIEW
# The whole-macro benches run the gate-level netlist as XSPICE primitives.
build/sequencer_xspice.sp: build/sequencer_gl.v rtl/xspice_view.py
	python3 rtl/xspice_view.py build/sequencer_gl.v $@

# ICARUS VIEW
# d_cosim loads this image in the netlist bench and in the comparison of the two views.
build/sg13g2_stdcell_models.v: rtl/cell_models.py $(STDCELL_VERILOG)/sg13g2_stdcell.v
	@mkdir -p build
	python3 rtl/cell_models.py $(STDCELL_VERILOG)/sg13g2_stdcell.v $@

build/sequencer_gl: build/sequencer_gl.v build/sg13g2_stdcell_models.v rtl/timescale.v
	iverilog -g2012 -s sequencer -o $@ rtl/timescale.v build/sequencer_gl.v \
	  build/sg13g2_stdcell_models.v $(STDCELL_VERILOG)/sg13g2_udp.v

views: all
	signoff sim signoff/interface.toml sequencer_views --corner tt

harvest: all
	signoff sim signoff/harvester.toml harvest --corner tt

test: all
	python3 -m pip install -q -r requirements.txt
	python3 -m pytest -q tests

clean:
	rm -rf build
