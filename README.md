# Neclume: two-range CTIA photodiode channel (IHP SG13G2, 3.3 V devices)

Neclume is an analog front-end IP for the fluorescence reader of a point-of-care assay
chip: a capacitive transimpedance integrator (CTIA) that integrates a photodiode's
current for 100 us, holds the result and drives the chip's ADC. Full scale is 10 nA or
100 nA into 1.5 V (the output falls from the 2.3 V reset level to 0.8 V), chosen by one
pin. It runs from a 3.0 to 3.6 V rail at -40 to 85 C, on the kit's sg13_hv devices, with
integrate-reset-hold acquisition sequenced by a SystemVerilog block in the 1.2 V domain.
Transfer: Vout = Vreset - I*T/C_f*|sinc(fT)|, T = 100 us.

Every block is on transistors. The CTIA core (OTA, reset and range switches, the
feedback capacitor array and their wiring) is drawn, checked and extracted as one cell,
and every channel row is judged on that extracted core; the other blocks (bias, S/H,
buffer, driver rail, level shifters, standby) are schematics with estimated wire loads.
The switch gates swing on a driver rail of at most 3.2 V, every 3.3 V device is drawn at
least as long as the kit's rating is stated for, and with its bias taken away (powered
down) the channel idles on a keep-alive of about 5 nA with a sink for the photocurrent,
so no device sees more than the kit's rating at any supply, running or powered down. A numpy model of the channel takes its parameters from block
simulations at each corner and is held to the transistors. What is not met stands in
`signoff/pending`.

## Block diagram

```
 VPD=VDD --+-------------+                  cap_array: 11 x 0.667 pF, bottom plates = CTIA_OUT
           | photodiode  | Iph + Idark      +-[sw_rng S1]--+-C1---+  1 unit (10 nA range)
          2pF            |                  |              +-[sw_rng H1]--+  shunt to CTIA_OUT
           +-------------+--- IN = SUM -----+-[sw_rng S10]-+-C10--+      when deselected
                               |            |              +-[sw_rng H10]-+
                               |            +-[sw_rst]--------------------+
                               |            +-[clamp: NMOS, gate VBN]-----+  anti-saturation
                               +-(-) ota ---------------------------------+-- CTIA_OUT --[sh: TG + 2 pF]-- HOLD --(+)buffer--> OUT -- ADC 5 pF
                  VREF (pin) --(+) folded cascode, NMOS pair                                                  unity gain
 IBIAS --> bias (wide-swing cascoded mirror) --> ota, buffer, vdrv
 VREF --> standby: keep-alive ~5 nA into IBIAS; without bias, a sink on CTIA_OUT (power-down)
 VREF --> vdrv (regulator, 15 pF) --> VDRV = 1.356 VREF, at most 3.2 V (VDD at the low rail)
 CLK, RANGE, RST_N --> sequencer (VDDD = 1.2 V) --> RST SH SEL1 SEL10 --> lvinv (RST, SH) --> lvlshift x4 (on VDRV) --> switch gates (0/VDRV)
                                                +--> READ, RNG_Q (ADC strobe, range of the frame read)
```

## Results

Each row of the sign-off configurations, its limit, its worst figure over the corners,
where, the margin to the limit and the netlist it ran on (extracted: the drawn core in
place of its schematic):

<!-- results table: begin -->
| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| `function_typ` | at most 2 % | 0.58549 | tt | 1.415 % | ctia extracted, other cells schematic |
| `function` | at most 2 % | 0.591 | tt | 1.409 % | ctia extracted, other cells schematic |
| `inl_10n` | at most 0.2 % FS | 0.019006 | ff_hot | 0.181 % FS | ctia extracted, other cells schematic |
| `inl_100n` | at most 0.2 % FS | 0.015912 | ff_hot | 0.1841 % FS | ctia extracted, other cells schematic |
| `range_ratio` | at least 9.9, at most 10.1 | 9.9558 | tt, 3sigma of 30 samples | 0.05576 | ctia extracted, other cells schematic |
| `dark_output` | at most 40 mV | 1.07 | tt | 38.93 mV | ctia extracted, other cells schematic |
| `fs_shift` | at most 0.5 % FS | 0.023593 | ff_hot | 0.4764 % FS | ctia extracted, other cells schematic |
| `pm_ota_reset` | at least 55 deg | 76.388 | ss_hot | 21.39 deg | ctia extracted, other cells schematic |
| `pm_ota_int10` | at least 55 deg | 89.599 | ff_hot | 34.6 deg | ctia extracted, other cells schematic |
| `pm_ota_int100` | at least 55 deg | 86.993 | ss_hot | 31.99 deg | ctia extracted, other cells schematic |
| `pm_buffer` | at least 55 deg | 62.435 | ff_hot | 7.435 deg | ctia extracted, other cells schematic |
| `output_noise` | at most 600 uV rms | 305.11 | ss_hot | 294.9 uV rms | ctia extracted, other cells schematic |
| `supply_current` | at most 90 uA | 57.092 | tt | 32.91 uA | ctia extracted, other cells schematic |
| `output_noise_typ` (stretch) | at most 300 uV rms | 251.81 | tt | 48.19 uV rms | ctia extracted, other cells schematic |
| `dark_output_hot` (stretch) | at most 10 mV | 1.028 | ss_hot | 8.972 mV | ctia extracted, other cells schematic |
| `model_agreement` | at most 1 % | 0.08411 | ff_hot | 0.9159 % | ctia extracted, other cells schematic |
| `logic_bench` | at most 0 | 0 | tt | 0 | RTL or flow |
| `logic_reset` | at most 0 | 0 | tt | 0 | RTL or flow |
| `flow_violations` | at most 0 | 0 | tt | 0 | RTL or flow |
| `slack_slow` | at least 0 ns | 0.381 | tt | 0.381 ns | RTL or flow |
| `slack_fast` | at least 0 ns | 0.131 | tt | 0.131 ns | RTL or flow |
| `stress` | at most 3.3 V | 3.1471 | ff_hot | 0.1529 V | ctia extracted, other cells schematic |
| `stress_lv` | at most 1.65 V | 1.333 | ff_hot | 0.317 V | ctia extracted, other cells schematic |
| `powerup_fs_error` | at most 2 % | 0.591 | tt | 1.409 % | ctia extracted, other cells schematic |
| `pm_buffer_low_rail` | at least 60 deg | 62.455 | ff_hot vdd=3.0 | 2.455 deg | ctia extracted, other cells schematic |
| `model_sh_noise` | at most 50 uV rms | 33.04 | ss_hot | 16.96 uV rms | ctia extracted, other cells schematic |
| `pm_core_reset` | at least 55 deg | 71.954 | ss_hot | 16.95 deg | extracted |
| `core_stray_c1` | at most 3 fF | 2.698 | ff_hot | 0.302 fF | extracted |
| `core_rst_imbalance` | at most 1 fF | 0.3359 | ff_hot | 0.6641 fF | extracted |

Generated by `scripts/corner_table.py` (`make datasheet`) from `build/signoff/channel/spec/values.csv`, `build/signoff/ctia/spec/values.csv`, the run signoff run signoff/channel.toml and signoff/ctia.toml in CI (.ci/run on a clean clone) at commit 7d6cca9.
<!-- results table: end -->

**The datasheet, `doc/datasheet.md`, has the pins, the frame timing, every result at
every corner and the plots.** The other documents:

- `doc/design_review.rst`: the review table, each finding with its fix and the run that
  covers it;
- `doc/failures.md`: the design failures met, with their causes and fixes;
- `doc/recorded_runs.md`: runs beyond CI (crossings, mismatch, over-range, power-up, the
  noise checks, the sinc response), each with the run that made it.

CI (`.ci/run` on a clean clone beside a copy of the shared lock, with an empty HOME: both
configurations, the pending list and the tests) took 13.7 min wall time on 8 cores (90 min
of CPU) at commit 7d6cca9, and ended SIGNOFF PASS for both configurations: the channel's
rows 624 s, its four planted faults 172 s, the core's DRC, LVS, extraction, rows and fault
about 15 s, the tests 5 s. Within the rows, one frame costs about 14 s on one core at tt
with the extracted core, the `stress` bench about 65 s a corner, the model bench about 75 s
a corner and the sequencer's OpenROAD flow about 90 s.

## Using it

Tools the project needs, all on the kit's machine: ngspice 45 with XSPICE d_cosim,
Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and matplotlib, and
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the
sequencer's flow), and **`signoff`, the project's sign-off command**. Only a run whose
last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the
pending list.

    make acquire          # main job: typical acquisition in both ranges, prints fs10_v and
                          # fs100_v, writes build/frame.png
    make check            # the tests: signoff run on each configuration in signoff/, then
                          # signoff/pending and the pytest tests of the project's own
                          # measurement code and model (CI: .ci/run installs the Debian
                          # packages, then this)

Both build what they need from source (the sequencer's co-simulation library through
Verilator, the core's GDS through KLayout's Python module, `$PYTHON_EXE`) and install
the Python packages of `requirements.txt`. Magic, netgen and KLayout serve the core's
DRC, LVS and extraction inside `signoff`.

Single benches while designing: `signoff sim signoff/channel.toml BENCH --corner tt`.
Block-level decks: `make block B=blk_ota_loop C=tt` (list in `benches/blocks/blocks.toml`;
not run by CI). The drawn core: `make layout` writes its GDS, `signoff run
signoff/ctia.toml` checks it, `signoff extract signoff/ctia.toml ctia` writes its
extracted netlist. Recorded runs: `make recorded-runs` (or one of its targets), about six
hours of CPU in all, of which `make ota-noise` takes three and a half (an hour on four
cores). The model from a parameter file (the `model` bench writes
one for its corner, `model_parameters.toml` in its run folder): `python3 -m model FILE`.
The sinc response against the model: `make sinc`. The datasheet's corner table and plots
from the run that `make check` leaves: `make datasheet`. The sequencer alone: `signoff sim
signoff/channel.toml logic --corner tt` (Icarus) and `... flow --corner tt` (OpenROAD).

## Layout of the repository

`spice/` cells; `layout/` the core's drawing scripts (`ctia.py` and its blocks, `kit.py`
the kit's PCells and layers); `benches/` ngspice decks and command benches
(`benches/blocks/` the block-level decks and the crossings); `rtl/` the sequencer, `tb/`
its Icarus benches and co-simulation top; `scripts/` the plots, the datasheet's corner
table and the recorded runs' generator;
`model/` the numpy model; `flow/` the sequencer's OpenROAD script and constraints;
`signoff/` the two configurations, the locked limits (copies) and `pending`; `tests/`
pytest tests, their inputs (`cases/`) and the planted faults (`faults/`); `doc/` the
datasheet, the review table, the design failures, the recorded runs and the plots. Design reasoning: the
comments beside each cell's devices.
