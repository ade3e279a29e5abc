# SCRIB build, design steps and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/scrib.toml
export TMPDIR ?= /tmp

.PHONY: all deps netlists response test logic-test signoff blocks tables compensate compensate-extracted hd3-long \
	hd3-reference baseline-check tolerance-check crossings accuracy accuracy-ci sequencer-share mismatch-corners \
	input-range supply-windows function-accuracy settings-check step-profile transistor-run wake-plot layout layout-picture core-lvs extract couplings \
	model-parameters model-sweep model-duty \
	model-hd3 flow clean

all: netlists extract

deps:
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt

# sequencer to standard cells, its event model, and the stress probes of the function bench
netlists: build/scrib_seq.spice build/scrib_seq_cosim.vvp build/scrib_event.spice benches/stress.inc

KIT_VERILOG = $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# Icarus can't take the kit models' edge-sensitive ifnone paths, so specify blocks are dropped and
# its notes on them go to a log. Every cell delay there is zero anyway.
IVERILOG = iverilog -g2012 -gno-specify

build/scrib_seq.v build/scrib_seq.json &: rtl/scrib_seq.sv synth/scrib_seq.tcl
	mkdir -p build
	PDK_ROOT=$${PDK_ROOT:-/opt/pdk} yosys -q -l build/yosys.log -c synth/scrib_seq.tcl

build/scrib_seq.spice: build/scrib_seq.json synth/spice_netlist.py
	$(PYTHON) synth/spice_netlist.py --json build/scrib_seq.json --out $@

build/scrib_seq_cosim.vvp: synth/scrib_seq_cosim.v build/scrib_seq.v
	$(IVERILOG) -s scrib_seq_cosim -o $@ $^ $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/scrib_seq_cosim.log

# the top level of the long benches, with the event model in place of the sequencer's transistors
build/scrib_event.spice: spice/scrib.spice
	mkdir -p build
	echo "* written by make from spice/scrib.spice, with the sequencer's event model" > $@
	sed 's/^\(xseq .*\) scrib_seq$$/\1 scrib_seq_event/' $< >> $@
	grep -q "scrib_seq_event$$" $@

benches/stress.inc benches/stress_measure.inc: scrib/stress.py spice/scrib_bsw.spice spice/scrib_core.spice spice/scrib.spice
	$(PYTHON) -m scrib.stress benches/stress.inc benches/stress_measure.inc

# main job: the impulse response and its table at typical
TYPICAL = --corner tt --samples 0 --at vdd=1.2 --at temp=27 -j 1
response: deps netlists extract
	$(SIGNOFF) sim $(CONFIG) impulse $(TYPICAL) --out build/signoff/response
	$(PYTHON) -m scrib.plot build/signoff/response/spec/impulse/tt_temp_27.0_vdd_1.2 build/response_tt.png

# the wake-up waveform of the datasheet (generated, committed)
wake-plot: deps netlists extract
	$(SIGNOFF) sim $(CONFIG) wake $(TYPICAL) --out build/signoff/wake_plot
	$(PYTHON) -m scrib.plot wake build/signoff/wake_plot/spec/wake/tt_temp_27.0_vdd_1.2 doc/wake_tt.png

test: deps netlists logic-test
	$(PYTHON) -m pytest -q tests

# the sequencer's testbench on the RTL and on the netlist that Yosys maps to the kit's cells
logic-test: build/scrib_seq.v
	mkdir -p build/logic
	for source in rtl/scrib_seq.sv build/scrib_seq.v; do \
	  view=$${source%%/*}; \
	  $(IVERILOG) -Irtl -o build/logic/tb_$$view rtl/tb_scrib_seq.sv $$source \
	    $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> build/logic/iverilog_$$view.log || exit 1; \
	  vvp -n build/logic/tb_$$view | tee build/logic/tb_$$view.log; \
	  grep -q "^failures = 0$$" build/logic/tb_$$view.log || exit 1; \
	done

signoff: netlists extract
	$(SIGNOFF) run $(CONFIG)

# block benches at typical, while designing
BLOCK_BENCHES = amp bias bsw clkgen preset seq seq_event seq_setup
blocks: netlists extract
	for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim benches/blocks/blocks.toml $$bench $(TYPICAL) --out build/signoff/blocks_$$bench || exit 1; \
	done

# design steps whose results are committed
tables:
	$(PYTHON) -m scrib.tables tables

compensate: netlists
	$(PYTHON) -m scrib.compensate

# the same on the drawn core: the wiring that the drawing adds comes off the capacitors
compensate-extracted: netlists extract
	$(PYTHON) -m scrib.compensate extracted

# longer records, run by hand and recorded under runs/
hd3-long: netlists
	$(PYTHON) -m scrib.records hd3_long

baseline-check: netlists
	$(PYTHON) -m scrib.records baseline

tolerance-check: netlists
	$(PYTHON) -m scrib.records tolerance

accuracy: netlists
	$(PYTHON) -m scrib.records accuracy

sequencer-share: netlists
	$(PYTHON) -m scrib.records sequencer_share

# Records of the extracted core, each written by the function of scrib/records.py that bears the
# target's name:
#   hd3-reference      the hd3 bench at CI's options and at reltol 1e-5
#   crossings          each block's bench at the crossings of the specification's ranges
#   accuracy-ci        the impulse bench's step settings with KLU, against the reference
#   mismatch-corners   ten mismatch samples of the impulse bench at ff 1.14 V 85 C and ss 1.26 V -40 C
#   input-range        range of IN over which OUT follows B, at tt, ss and ff
#   function-accuracy  the function bench at trtol 3 against the trtol 1 that XSPICE sets
#   supply-windows     the supply bench's averaging window against later and longer ones, at tt
#   settings-check     the function, wake, hd3 and supply benches at CI's chgtol and largest step,
#                      against those of the CI run of commit 456580a
#   step-profile       where the timepoints of a clock period fall, at the impulse deck's chgtol and
#                      at the configuration's
#   transistor-run     the model bench's transistor impulse run against the impulse bench
EXTRACTED_RECORDS = hd3-reference crossings accuracy-ci mismatch-corners input-range function-accuracy \
	supply-windows settings-check step-profile transistor-run
$(EXTRACTED_RECORDS): netlists extract
	$(PYTHON) -m scrib.records $(subst -,_,$@)

# drawn core: GDS and LVS netlist under build/
KIT_KLAYOUT = $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout
layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON) -m layout.scrib_core

# the picture of the drawn core in doc/ (generated, committed)
layout-picture: layout
	$(PYTHON) -m layout.picture build/gds/scrib_core.gds doc/scrib_core_layout.png $(KIT_KLAYOUT)/tech/sg13g2.lyp

# LVS of the core by the kit's KLayout deck, while signoff refuses the isolbox
core-lvs: layout
	$(PYTHON) -m layout.lvs

# the core's extracted netlist under build/extracted, never committed
extract: layout
	$(PYTHON) -m layout.extract

# couplings among IN, R1, R2, A, B and OUT in the extraction; IN and R1 to A and B must stay under 0.5 fF
couplings:
	$(PYTHON) -m layout.couplings

# real-number model
# The model bench at tt, ss and ff gives runs/model_parameters_CORNER.csv, which the
# other records read.
model-parameters: netlists extract
	$(PYTHON) -m scrib.model_records parameters

model-sweep:
	$(PYTHON) -m scrib.model_records sweep

model-duty:
	$(PYTHON) -m scrib.model_records duty

model-hd3:
	$(PYTHON) -m scrib.model_records hd3

# sequencer flow
# The kit's OpenROAD flow on scrib_seq, with its work under build/flow
flow:
	flow/run.sh build/flow

clean:
	rm -rf build
