CONFIG   := signoff/ruddytherm.toml
LONG     := benches/long.toml
CORNER   ?= tt
COSIM    := build/cosim/rt_sequencer_cosim.so
RTL      := rtl/rt_sequencer.sv rtl/rt_sequencer_cosim.sv
PYTHON   ?= python3

.PHONY: all cosim test conversion sim signoff check clean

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

# MEASUREMENT TESTS
test:
	$(PYTHON) -m pytest -q tests

# ONE CONVERSION, OUTSIDE CI: make conversion CORNER=slow_cold
conversion: cosim
	signoff sim $(LONG) conversion --corner $(CORNER)

# ONE BENCH AT ONE CORNER: make sim BENCH=ota_loop CORNER=fast_hot
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# SIGN-OFF
signoff: cosim
	signoff run $(CONFIG)

check: cosim test
	@echo "signoff/pending:"; sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
