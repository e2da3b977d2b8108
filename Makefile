# Neclume channel: build, main job and checks.
#   make            build what the decks need (the sequencer's co-simulation library and
#                   the drawn cells' GDS)
#   make acquire    main job: a typical acquisition in both ranges on transistors,
#                   printing the full-scale swings and plotting one frame
#   make check      the project's sign-off: signoff run on each configuration in signoff/,
#                   the list of what is not met (signoff/pending), then the tests of the
#                   project's own measurement code (pytest, tests/)
#   make block B=blk_ota_loop C=tt   one block-level deck (benches/blocks/) at one corner
#   make datasheet  after make check: the datasheet's tables and plots and the README's
#                   table of results, from that run
SHELL := /bin/bash
NGSPICE ?= ngspice
PYTHON ?= python3
# the Python with KLayout's module, for the layout scripts
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim layout layout-png acquire check datasheet deps block clean
all: cosim layout

cosim: build/cosim/seq_cosim.so

# the sequencer through Verilator, as a d_cosim library (ngspice's vlnggen script)
build/cosim/seq_cosim.so: rtl/sequencer.sv tb/seq_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(NGSPICE) -- vlnggen -Wno-fatal --top-module seq_cosim \
	  ../../tb/seq_cosim.v ../../rtl/sequencer.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "make: $@ was not built"; exit 1; }

# the drawn cells, one script each in layout/ (the others there are their parts)
DRAWN := ctia
DRAWN += sh
DRAWN += bias
DRAWN += buffer
DRAWN += lvinv
DRAWN += vdrv
DRAWN += lvlshift
DRAWN += standby
DRAWN += channel
layout: $(DRAWN:%=build/gds/%.gds) build/spice/channel.spice

build/gds/%.gds: layout/%.py $(wildcard layout/*.py)
	@$(LAYOUT_PYTHON) -c 'import klayout.db' || { echo "make: $(LAYOUT_PYTHON) has no klayout module (set PYTHON_EXE)"; exit 1; }
	$(LAYOUT_PYTHON) layout/$*.py

# the drawn channel's schematic, for its LVS: the parent without its estimated wiring
# (the layout holds the real one), with every block's schematic included
build/spice/channel.spice: spice/channel.spice
	mkdir -p build/spice
	{ for cell in bias ctia sh buffer vdrv standby lvinv lvlshift; do echo ".include spice/$$cell.spice"; done; \
	  grep -v cparasitic $<; } > $@

# the committed pictures of the drawn cells (doc/CELL_layout.png), after a layout change
layout-png: layout
	mkdir -p doc
	for c in $(DRAWN); do $(LAYOUT_PYTHON) layout/$$c.py --png || exit 1; done

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

acquire: all deps
	signoff sim signoff/channel.toml frame --corner tt
	$(PYTHON) scripts/plot_frame.py build/signoff/channel.sim.frame/spec/frame/tt/frame_wave.txt build/frame.png

check: all deps
	@command -v signoff >/dev/null || { echo "make check: the signoff command is not installed"; exit 1; }
	@test -n "$(CONFIGS)" || { echo "make check: no configuration in signoff/"; exit 1; }
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	  echo "== signoff/pending (what is not met yet)"; cat signoff/pending; \
	  echo "== tests of the project's own measurement code"; \
	  $(PYTHON) -m pytest -q tests || rc=1; exit $$rc

# the tables and the plots of doc/datasheet.md and the README's table of results, from the
# whole run that make check left in build/signoff (named under them by DATASHEET_RUN)
DATASHEET_RUN ?= signoff run signoff/channel.toml at commit $(shell git rev-parse --short HEAD)
datasheet: deps
	$(PYTHON) scripts/corner_table.py doc/datasheet.md build/signoff/channel/spec/values.csv \
	  $(foreach c,ctia $(filter-out ctia channel,$(DRAWN)) channel_top,build/signoff/$(c)/spec/values.csv) \
	  --results README.md --run "$(DATASHEET_RUN)"
	$(PYTHON) scripts/datasheet_tables.py doc/datasheet.md build/signoff/channel/spec "$(DATASHEET_RUN)"
	$(PYTHON) scripts/plot_datasheet.py build/signoff/channel/spec "$(DATASHEET_RUN)"

block: all
	@test -n "$(B)" || { echo "make block: give B=BENCH (see benches/blocks/blocks.toml)"; exit 1; }
	signoff sim benches/blocks/blocks.toml $(B) --corner $(or $(C),tt)

clean:
	rm -rf build

# RECORDED RUNS
# Runs outside CI whose figures stand in doc/recorded_runs.md, each in a section that
# scripts/recorded_runs.py writes from the run's output (failures too). Channel benches
# run as signoff/channel.toml lists the cells (the extracted core where it is drawn);
# SIM_FLAGS=--schematic holds every cell to its schematic. RUN_CORES bounds the cores of
# one run (its mismatch samples); run one target at a time.
#   make crossings         each block's shortest deck at the crossings of the ranges (the
#                          driver rail and shifters at the locked corners too)
#   make inl-mismatch      inl over 10 seeds at tt (DR-5)
#   make buffer-mismatch   the buffer's unity-gain DC error over 30 seeds (DR-5)
#   make dark-mismatch     dark over 30 seeds at tt and ff_hot
#   make sh-mismatch       the S/H's pedestal over 30 seeds at each corner
#   make lvlshift-powerup  the level shifter's power-up over 30 seeds at each corner
#   make overrange         150% and 1000% FS then 2%, device voltages at 3.6 V (DR-6)
#   make powerup           VDD, then VDDD, then RST_N (DR-9)
#   make noise-checks      the noise estimate against its DC path and start frequency (DR-1)
#   make vref-noise        seeded VREF noise over 100 frames against the estimate (DR-2)
#   make ota-noise         seeded OTA noise over 200 frames against the estimate (LD-4)
#   make ratio-ibias       the range ratio with IBIAS doubled (DR-10)
#   make sinc              sinusoidal photocurrents on the transistors against the model
#   make recorded-runs     all of them
RUN_CORES ?= 2
SIM_FLAGS ?=
RUNS := build/runs
RECORD := $(PYTHON) scripts/recorded_runs.py
RUN := scripts/run_sim.sh
CORNERS := tt ss_cold ff_hot ss_hot
CROSSINGS := ff_hot_3v0_bcs ff_hot_3v0_wcs ss_cold_3v6 ss_cold_3v0_bcs
CROSSING_BENCHES := blk_bias blk_ota_dc blk_ota_loop blk_rst blk_rng blk_cap blk_sh \
  blk_buf_loop buf_loop blk_ls blk_inv blk_vdrv blk_vdrv_loop blk_vdrv_pd blk_standby
# the driver rail, the shifters and the standby cell at the locked corners too (their
# shares are new)
RAIL_BENCHES := blk_ls blk_vdrv blk_vdrv_loop blk_vdrv_pd blk_standby
NOISE_CHECKS := 1e9:1 1e8:1 1e9:0.1 1e8:0.1

.PHONY: crossings inl-mismatch buffer-mismatch dark-mismatch sh-mismatch lvlshift-powerup \
  overrange powerup noise-checks vref-noise ota-noise ratio-ibias sinc recorded-runs

crossings: all
	rm -rf $(RUNS)/crossings
	for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  $(RUN) $(RUNS)/crossings $$b.$$c benches/blocks/crossings.toml $$b --corner $$c -j 1; done; done
	for c in $(CORNERS); do for b in $(RAIL_BENCHES); do \
	  $(RUN) $(RUNS)/crossings $$b.$$c benches/blocks/crossings.toml $$b --corner $$c -j 1; done; done
	$(RECORD) crossings $(RUNS)/crossings doc/recorded_runs.md

inl-mismatch: all
	rm -rf $(RUNS)/inl-mismatch
	$(RUN) $(RUNS)/inl-mismatch inl.tt signoff/channel.toml inl --corner tt --samples 10 \
	  -j $(RUN_CORES) $(SIM_FLAGS)
	$(RECORD) inl_mismatch $(RUNS)/inl-mismatch doc/recorded_runs.md

buffer-mismatch: all
	rm -rf $(RUNS)/buffer-mismatch
	for c in $(CORNERS); do $(RUN) $(RUNS)/buffer-mismatch blk_buf_handover.$$c \
	  benches/blocks/blocks.toml blk_buf_handover --corner $$c --samples 30 -j $(RUN_CORES); done
	$(RECORD) buffer_mismatch $(RUNS)/buffer-mismatch doc/recorded_runs.md

dark-mismatch: all
	rm -rf $(RUNS)/dark-mismatch
	for c in tt ff_hot; do $(RUN) $(RUNS)/dark-mismatch dark.$$c signoff/channel.toml dark \
	  --corner $$c --samples 30 -j $(RUN_CORES) $(SIM_FLAGS); done
	$(RECORD) dark_mismatch $(RUNS)/dark-mismatch doc/recorded_runs.md

sh-mismatch: all
	rm -rf $(RUNS)/sh-mismatch
	for c in $(CORNERS); do $(RUN) $(RUNS)/sh-mismatch blk_sh.$$c \
	  benches/blocks/blocks.toml blk_sh --corner $$c --samples 30 -j $(RUN_CORES); done
	$(RECORD) sh_mismatch $(RUNS)/sh-mismatch doc/recorded_runs.md

lvlshift-powerup: all
	rm -rf $(RUNS)/lvlshift-powerup
	for c in $(CORNERS); do $(RUN) $(RUNS)/lvlshift-powerup blk_ls_pu.$$c \
	  benches/blocks/blocks.toml blk_ls_pu --corner $$c --samples 30 -j $(RUN_CORES); done
	$(RECORD) lvlshift_powerup $(RUNS)/lvlshift-powerup doc/recorded_runs.md

overrange: all
	rm -rf $(RUNS)/overrange
	for c in $(CORNERS); do \
	  $(RUN) $(RUNS)/overrange overrange.$$c signoff/channel.toml overrange --corner $$c \
	    -j 1 $(SIM_FLAGS) & \
	  $(RUN) $(RUNS)/overrange overrange.$$c.vdd3v6 signoff/channel.toml overrange --corner $$c \
	    --at vdd=3.6 -j 1 $(SIM_FLAGS); wait; done
	$(RECORD) overrange $(RUNS)/overrange doc/recorded_runs.md

powerup: all
	rm -rf $(RUNS)/powerup
	for c in $(CORNERS); do $(RUN) $(RUNS)/powerup powerup.$$c signoff/channel.toml powerup \
	  --corner $$c -j 1 $(SIM_FLAGS); done
	$(RECORD) powerup $(RUNS)/powerup doc/recorded_runs.md

noise-checks: all deps
	rm -rf $(RUNS)/noise-checks
	for c in tt ff_hot; do for p in $(NOISE_CHECKS); do \
	  NOISE_RDC=$${p%%:*} NOISE_F_START=$${p##*:} $(RUN) $(RUNS)/noise-checks \
	    noise.$$c.rdc$${p%%:*}.f$${p##*:} signoff/channel.toml noise --corner $$c -j 1 $(SIM_FLAGS); \
	done; done
	$(RECORD) noise_checks $(RUNS)/noise-checks doc/recorded_runs.md

vref-noise: all deps
	rm -rf $(RUNS)/vref-noise
	$(RUN) $(RUNS)/vref-noise vref_noise.tt signoff/channel.toml vref_noise --corner tt -j 1 $(SIM_FLAGS)
	$(RECORD) vref_noise $(RUNS)/vref-noise doc/recorded_runs.md

# four runs of fixed seeds in parallel inside the one bench (about an hour on four cores)
ota-noise: all deps
	rm -rf $(RUNS)/ota-noise
	$(RUN) $(RUNS)/ota-noise ota_noise.tt signoff/channel.toml ota_noise --corner tt -j 1 $(SIM_FLAGS)
	$(RECORD) ota_noise $(RUNS)/ota-noise doc/recorded_runs.md

ratio-ibias: all
	rm -rf $(RUNS)/ratio-ibias
	for c in $(CORNERS); do $(RUN) $(RUNS)/ratio-ibias ratio_ibias.$$c signoff/channel.toml \
	  ratio_ibias --corner $$c -j 1 $(SIM_FLAGS); done
	$(RECORD) ratio_ibias $(RUNS)/ratio-ibias doc/recorded_runs.md

# the model's parameters at tt from its bench, then the sinc bench; misses are recorded
# and stay listed in signoff/pending
sinc: all deps
	rm -rf $(RUNS)/sinc
	$(RUN) $(RUNS)/sinc model.tt signoff/channel.toml model --corner tt -j 1 $(SIM_FLAGS) & \
	  $(RUN) $(RUNS)/sinc sinc.tt signoff/channel.toml sinc --corner tt -j 1 $(SIM_FLAGS); wait
	$(PYTHON) -m model.sinc $(RUNS)/sinc/model.tt/spec/model/tt/model_parameters.toml \
	  $(RUNS)/sinc/sinc.tt/spec/sinc/tt/run.log --markdown $(RUNS)/sinc/sinc_table.md \
	  --png doc/sinc.png --run "make sinc"
	$(RECORD) sinc $(RUNS)/sinc doc/recorded_runs.md

recorded-runs: crossings buffer-mismatch sh-mismatch lvlshift-powerup powerup ratio-ibias \
  overrange noise-checks inl-mismatch dark-mismatch vref-noise ota-noise sinc
# END RECORDED RUNS
