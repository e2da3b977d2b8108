# Neclume channel: build, main job and checks.
#   make            build what the decks need (the sequencer's co-simulation library and
#                   the drawn CTIA core's GDS)
#   make acquire    main job: a typical acquisition in both ranges on transistors,
#                   printing the full-scale swings and plotting one frame
#   make check      the project's sign-off: signoff run on each configuration in signoff/,
#                   then the list of what is not met (signoff/pending)
#   make block B=blk_ota_loop C=tt   one block-level deck (benches/blocks/) at one corner
SHELL := /bin/bash
NGSPICE ?= ngspice
PYTHON ?= python3
# the Python with KLayout's module, for the layout scripts
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim layout layout-png acquire check deps block clean
all: cosim layout

cosim: build/cosim/seq_cosim.so

# the sequencer through Verilator, as a d_cosim library (ngspice's vlnggen script)
build/cosim/seq_cosim.so: rtl/sequencer.sv tb/seq_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) -- vlnggen -Wno-fatal --top-module seq_cosim \
	  ../../tb/seq_cosim.v ../../rtl/sequencer.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "make: $@ was not built"; exit 1; }

layout: build/gds/ctia.gds

build/gds/ctia.gds: $(wildcard layout/*.py)
	@$(LAYOUT_PYTHON) -c 'import klayout.db' || { echo "make: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)"; exit 1; }
	$(LAYOUT_PYTHON) layout/ctia.py

# the committed picture of the core (doc/ctia_layout.png), after a layout change
layout-png: build/gds/ctia.gds
	mkdir -p doc
	$(LAYOUT_PYTHON) layout/ctia.py --png

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

acquire: all deps
	signoff sim signoff/channel.toml frame --corner tt
	$(PYTHON) scripts/plot_frame.py build/signoff/channel.sim.frame/spec/frame/tt/frame_wave.txt build/frame.png

check: all deps
	@command -v signoff >/dev/null || { echo "make check: the signoff command is not installed"; exit 1; }
	@test -n "$(CONFIGS)" || { echo "make check: no configuration in signoff/"; exit 1; }
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	  echo "== signoff/pending (what is not met yet)"; cat signoff/pending; exit $$rc

block: all
	@test -n "$(B)" || { echo "make block: give B=BENCH (see benches/blocks/blocks.toml)"; exit 1; }
	signoff sim benches/blocks/blocks.toml $(B) --corner $(or $(C),tt)

clean:
	rm -rf build
