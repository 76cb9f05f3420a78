PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists sequencer views harvest sequencer-corners detector-seeds crossings test clean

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

# SEQUENCER AT THE OTHER CORNERS
# CI runs the netlist bench at ss_hot only. This target runs it at the other three
# corners, about 11 minutes of CPU each, and records its figures, failures too.
sequencer-corners: all
	status=0; signoff sim -j 3 signoff/interface.toml sequencer_netlist --corner tt,ss_cold,ff_hot \
	  --out build/sequencer-corners > build/sequencer-corners.log 2>&1 || status=$$?; \
	{ echo "# Sequencer netlist at tt, ss_cold and ff_hot"; echo; \
	  echo "Written by make sequencer-corners from its signoff sim run on the schematic, which exited with status $$status. CI runs the same bench at ss_hot. The lines below are the figures that the bench printed at each corner that finished, then the verdict on each row."; echo; \
	  echo '```'; grep -E "^(sequencer_netlist [a-z_]+:|row )" build/sequencer-corners.log; echo '```'; } \
	  > doc/sequencer_corners.md

# DETECTOR OVER MISMATCH
# The detector bench over 20 samples at tt, outside CI, with its figures recorded.
detector-seeds: all
	status=0; signoff sim -j 4 signoff/seeds/detector.toml detector --corner tt \
	  --out build/detector-seeds > build/detector-seeds.log 2>&1 || status=$$?; \
	{ echo "# Detector bench over 20 mismatch samples at tt"; echo; \
	  echo "Written by make detector-seeds from its signoff sim run on the schematic, which exited with status $$status. The lines below are the range of each figure over the samples, then the verdict on each row."; echo; \
	  echo '```'; grep -E "^(detector tt|row )" build/detector-seeds.log; echo '```'; } \
	  > doc/detector_seeds.md

# CROSSINGS
# Each block's shortest benches once at the crossings of the specification's
# ranges, outside CI. The tables keep the rows that those benches measured, and
# the rows that a run gave no value for are listed below each table.
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_bcs,ff_wcs
CROSSING_RUNS := "control reference detector halt" "interface level_shift sensor_idle delivery" \
  "power switch supervisor"

crossings: all
	@mkdir -p build/crossings
	{ echo "# Block benches at the crossings"; echo; \
	  echo "Written by make crossings from signoff sim runs on the schematics, at ss_cold and at the corners of signoff/crossings/corners.toml (ff_hot_low, ss_bcs and ff_wcs). Mismatch samples are left out. Each table gives the worst of the four corners."; \
	  for run in $(CROSSING_RUNS); do \
	    set -- $$run; config=$$1; shift; status=0; \
	    signoff sim -j 2 signoff/crossings/$$config.toml "$$@" --corner $(CROSSING_CORNERS) --samples 0 \
	      --out build/crossings/$$config > build/crossings/$$config.log 2>&1 || status=$$?; \
	    echo; echo "## $$config: $$*"; echo; echo "signoff sim exit status $$status."; echo; \
	    grep -v "| not measured |" build/crossings/$$config/spec/table.md || exit 1; \
	    if grep -q "^row .* runs gave no value" build/crossings/$$config.log; then \
	      echo; echo "Rows that a run gave no value for:"; echo; \
	      grep "^row .* runs gave no value" build/crossings/$$config.log | sed -e 's/^row /- /' -e 's/; see .*$$//'; \
	    fi; \
	  done; } > doc/crossings.md

test: all
	python3 -m pip install -q -r requirements.txt
	python3 -m pytest -q tests

clean:
	rm -rf build
