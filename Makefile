CONFIG   := signoff/ruddytherm.toml
LONG     := benches/long.toml
CORNER   ?= tt
JOBS     ?= 3
COSIM    := build/cosim/rt_sequencer_cosim.so
RTL      := rtl/rt_sequencer.sv rtl/rt_sequencer_cosim.sv
PYTHON   ?= python3
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all cosim layout layout-plot test logic flow datasheet conversion readout-curve crossings sim signoff check clean

all: cosim

# SEQUENCER FOR NGSPICE
# vlnggen names its library after the first .v file it is given, so the wrapper is linked in under that ending.
cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/rt_sequencer_cosim.sv build/cosim/rt_sequencer_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module rt_sequencer_cosim ../../rtl/rt_sequencer.sv rt_sequencer_cosim.v > vlnggen.log 2>&1
	test -s $@ || { cat build/cosim/vlnggen.log; exit 1; }
	# The benches list the outputs in this order, and the Verilator shim reads at most 32 bits of a port.
	grep -A1 '^VL_DATA(16,result,15,0)$$' build/cosim/rt_sequencer_cosim_obj_dir/outputs.h | grep -q '^VL_DATA(,lines,21,0)$$' \
		|| { echo "vlnggen put the outputs in another order:"; cat build/cosim/rt_sequencer_cosim_obj_dir/outputs.h; exit 1; }

# FRONT-END LAYOUT
# Always rerun: a patched copy of the project may hold a GDS newer than its script.
layout:
	$(KLAYOUT) -r layout/rt_frontend.py

layout-plot: layout
	$(KLAYOUT) -r layout/plot.py

# MEASUREMENT TESTS
test:
	$(PYTHON) -m pytest -q tests

# SEQUENCER BENCH AND RESET TEST, ICARUS
logic:
	$(PYTHON) -m ruddytherm.logic --out build/logic

# STOCK OPENROAD FLOW OF THE SEQUENCER
flow:
	rm -rf build/flow
	$(PYTHON) flow/run.py --out build/flow

# DATASHEET
# The plots and the figures of doc/datasheet.md come from one run of the model and wake-up benches.
datasheet: cosim layout
	signoff sim $(CONFIG) model wakeup --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/datasheet
	$(PYTHON) -m ruddytherm.datasheet build/datasheet doc > build/datasheet/figures.txt
	cat build/datasheet/figures.txt
	$(MAKE) layout-plot

# ONE CONVERSION AT ONE CORNER: make conversion CORNER=slow_cold
conversion: cosim layout
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# READOUT CURVE
# model/readout_curve.json is generated here from the typical corner's characterisation, and committed.
readout-curve: layout
	signoff sim $(LONG) characterisation --corner tt --out build/signoff/readout
	$(PYTHON) -m ruddytherm.readout build/signoff/readout/spec/characterisation/tt/characterisation.json

# SHORT BENCHES AT THE CROSSINGS, OUTSIDE CI
# The machine is shared, so no more than three runs go at once, one thread each.
crossings: cosim layout
	$(PYTHON) benches/crossings.py

# ONE BENCH AT ONE CORNER: make sim BENCH=ota_loop CORNER=fast_hot
sim: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SIGN-OFF
signoff: cosim layout
	signoff run $(CONFIG)

# The three configurations run side by side. The conversions set the critical path, so the main configuration
# takes six cores (three for the conversions) and the drawn front end and the crossings one each.
check: cosim layout test
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	mkdir -p build/check
	signoff run signoff/frontend.toml -j 1 > build/check/frontend.log 2>&1 & frontend=$$!; \
	signoff run signoff/crossings.toml -j 1 > build/check/crossings.log 2>&1 & crossings=$$!; \
	status=0; signoff run $(CONFIG) -j 6 || status=1; \
	wait $$frontend || status=1; cat build/check/frontend.log; \
	wait $$crossings || status=1; cat build/check/crossings.log; \
	exit $$status

clean:
	rm -rf build
