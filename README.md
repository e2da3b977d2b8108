# Neclume: two-range CTIA photodiode channel (IHP SG13G2, 3.3 V devices)

Neclume is an analog front-end IP for the fluorescence reader of a point-of-care assay
chip: a capacitive transimpedance integrator (CTIA) that integrates a photodiode's
current for 100 us, holds the result and drives the chip's ADC. Full scale is 10 nA or
100 nA into 1.5 V (the output falls from the 2.3 V reset level to 0.8 V), chosen by one
pin. It runs from a 3.0 to 3.6 V rail at -40 to 85 C, on the kit's sg13_hv devices, with
integrate-reset-hold acquisition sequenced by a SystemVerilog block in the 1.2 V domain.
Transfer: Vout = Vreset - I*T/C_f*|sinc(fT)|, T = 100 us.

Every block is on transistors and drawn. The CTIA core (OTA, reset and range switches,
the feedback capacitor array and their wiring) is drawn, checked and extracted as one
cell; each other leaf (bias, S/H, buffer, driver rail, level shifter, its input inverter,
standby) is drawn by its own script and checked alone with a row of its own; every
channel row is judged on all eight extracted, with the wiring between them estimated
from the assembled channel, which is drawn, checked, extracted as one netlist and
abstracted as a LEF block.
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
| `function_typ` | at most 2 % | 0.57611 % | tt | 1.424 % | ctia extracted, other cells schematic |
| `function` | at most 2 % | 0.72092 % | ff_hot | 1.279 % | ctia extracted, other cells schematic |
| `inl_10n` | at most 0.2 % FS | 0.019489 % FS | ff_hot | 0.1805 % FS | ctia extracted, other cells schematic |
| `inl_100n` | at most 0.2 % FS | 0.016315 % FS | ff_hot | 0.1837 % FS | ctia extracted, other cells schematic |
| `range_ratio` | at least 9.9, at most 10.1 | 9.9575 | tt, 3sigma of 30 samples | 0.05749 | ctia extracted, other cells schematic |
| `dark_output` | at most 40 mV | 5.896 mV | ff_hot | 34.1 mV | ctia extracted, other cells schematic |
| `fs_shift` | at most 0.5 % FS | 0.33001 % FS | ff_hot | 0.17 % FS | ctia extracted, other cells schematic |
| `pm_ota_reset` | at least 55 deg | 74.289 deg | ss_hot | 19.29 deg | ctia extracted, other cells schematic |
| `pm_ota_int10` | at least 55 deg | 89.298 deg | tt | 34.3 deg | ctia extracted, other cells schematic |
| `pm_ota_int100` | at least 55 deg | 84.944 deg | ff_hot | 29.94 deg | ctia extracted, other cells schematic |
| `pm_buffer` | at least 55 deg | 75.961 deg | ff_hot | 20.96 deg | ctia extracted, other cells schematic |
| `output_noise` | at most 600 uV rms | 336.4 uV rms | ss_hot | 263.6 uV rms | ctia extracted, other cells schematic |
| `supply_current` | at most 90 uA | 56.847 uA | tt | 33.15 uA | ctia extracted, other cells schematic |
| `output_noise_typ` (stretch) | at most 300 uV rms | 278.87 uV rms | tt | 21.13 uV rms | ctia extracted, other cells schematic |
| `dark_output_hot` (stretch) | at most 10 mV | 5.896 mV | ff_hot | 4.104 mV | ctia extracted, other cells schematic |
| `model_agreement` | at most 1 % | 0.0791 % | ss_hot | 0.9209 % | ctia extracted, other cells schematic |
| `logic_bench` | at most 0 | 0 | no corner | 0 | RTL or flow |
| `logic_reset` | at most 0 | 0 | no corner | 0 | RTL or flow |
| `flow_violations` | at most 0 | 0 | no corner | 0 | RTL or flow |
| `slack_slow` | at least 0 ns | 0.381 ns | no corner | 0.381 ns | RTL or flow |
| `slack_fast` | at least 0 ns | 0.131 ns | no corner | 0.131 ns | RTL or flow |
| `stress` | at most 3.3 V | 3.2118 V | ff_hot | 0.0882 V | ctia extracted, other cells schematic |
| `device_length` | at most 0 | 0 | ff_hot | 0 | ctia extracted, other cells schematic |
| `wake_fs_error` | at most 2 % | 0.72195 % | ff_hot | 1.278 % | ctia extracted, other cells schematic |
| `stress_lv` | at most 1.65 V | 1.3312 V | ff_hot | 0.3188 V | ctia extracted, other cells schematic |
| `stress_powerdown` | at most 3.3 V | 3.0774 V | ff_hot vdd=3.6 | 0.2226 V | ctia extracted, other cells schematic |
| `stress_powerdown_lv` | at most 1.65 V | 1.32 V | ff_hot vdd=3.0 | 0.33 V | ctia extracted, other cells schematic |
| `powerdown_inside_rails` | at least 0 V | 0.87575 V | ff_hot vdd=3.0 | 0.8758 V | ctia extracted, other cells schematic |
| `powerdown_shunt_shift` | at most 100 mV | 51.55 mV | ss_cold vdd=3.0 | 48.45 mV | ctia extracted, other cells schematic |
| `standby_current` | at most 1 uA | 0.7676 uA | ff_hot vdd=3.6 | 0.2324 uA | ctia extracted, other cells schematic |
| `standby_current_vddd` | at most 0.1 uA | 0.023298 uA | ff_hot vdd=3.6 | 0.0767 uA | ctia extracted, other cells schematic |
| `powerup_fs_error` | at most 2 % | 0.58162 % | tt | 1.418 % | ctia extracted, other cells schematic |
| `pm_buffer_low_rail` | at least 60 deg | 75.931 deg | ff_hot vdd=3.0 | 15.93 deg | ctia extracted, other cells schematic |
| `model_sh_noise` | at most 50 uV rms | 32.73 uV rms | ss_hot | 17.27 uV rms | ctia extracted, other cells schematic |
| `pm_core_reset` | at least 55 deg | 70.294 deg | ss_hot | 15.29 deg | extracted |
| `core_stray_c1` | at most 3 fF | 2.639 fF | no corner | 0.361 fF | extracted |
| `core_rst_imbalance` | at most 1 fF | 0.3272 fF | no corner | 0.6728 fF | extracted |

Generated by `scripts/corner_table.py` (`make datasheet`) from `build/signoff/channel/spec/values.csv`, `build/signoff/ctia/spec/values.csv`, the run signoff run signoff/channel.toml and signoff/ctia.toml in CI (.ci/run on a clean clone) at commit 7a04a3e.
<!-- results table: end -->

**The datasheet, `doc/datasheet.md`, has the pins, the frame timing, every result at
every corner and the plots.** The other documents:

- `doc/design_review.rst`: the review table, each finding with its fix and the run that
  covers it;
- `doc/failures.md`: the design failures met, with their causes and fixes;
- `doc/recorded_runs.md`: runs beyond CI (crossings, mismatch, over-range, power-up, the
  noise checks, the sinc response), each with the run that made it.

CI (`.ci/run` on a clean clone beside a copy of the shared lock, with an empty HOME: both
configurations, the pending list and the tests) took 23.9 min wall time on 8 cores, which
other simulations shared for part of it, at commit 7a04a3e, and ended SIGNOFF PASS for
both configurations: the channel's rows 968 s, its five planted faults 427 s, the core's
DRC, LVS, extraction, rows and fault about 22 s, the tests 8 s. Within the rows (at commit
7d6cca9, before the power-down benches), one frame cost about 14 s on one core at tt with
the extracted core, the `stress` bench about 65 s a corner, the model bench about 75 s a
corner and the sequencer's OpenROAD flow about 90 s.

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
Verilator, the drawn cells' GDS through KLayout's Python module, `$PYTHON_EXE`) and install
the Python packages of `requirements.txt`. Magic, netgen and KLayout serve the drawn cells'
DRC, LVS and extraction inside `signoff`.

Single benches while designing: `signoff sim signoff/channel.toml BENCH --corner tt`.
Block-level decks: `make block B=blk_ota_loop C=tt` (list in `benches/blocks/blocks.toml`;
not run by CI). The drawn cells: `make layout` writes every GDS (and the assembled
channel's LEF), `signoff run signoff/CELL.toml` checks one (ctia, bias, sh, buffer,
lvinv, vdrv, lvlshift, standby, and channel_top for the assembled channel), `signoff
extract signoff/CELL.toml CELL` writes its extracted netlist. Recorded runs: `make recorded-runs` (or one of its targets), about six
hours of CPU in all, of which `make ota-noise` takes three and a half (an hour on four
cores). The model from a parameter file (the `model` bench writes
one for its corner, `model_parameters.toml` in its run folder): `python3 -m model FILE`.
The sinc response against the model: `make sinc`. The datasheet's corner table and plots
from the run that `make check` leaves: `make datasheet`. The sequencer alone: `signoff sim
signoff/channel.toml logic --corner tt` (Icarus) and `... flow --corner tt` (OpenROAD).

## Layout of the repository

`spice/` cells; `layout/` the drawing scripts, one a cell (`ctia.py` with its parts
`ota.py`, `switch.py` and `cap_array.py`; one script for each other leaf; `channel.py`
the assembled channel and its LEF; `kit.py` the kit's PCells and layers); `benches/` ngspice decks and command benches
(`benches/blocks/` the block-level decks and the crossings); `rtl/` the sequencer, `tb/`
its Icarus benches and co-simulation top; `scripts/` the plots, the datasheet's corner
table and the recorded runs' generator;
`model/` the numpy model; `flow/` the sequencer's OpenROAD script and constraints;
`signoff/` the configurations (the channel, the core, each leaf, the assembled channel), the locked limits (copies) and `pending`; `tests/`
pytest tests, their inputs (`cases/`) and the planted faults (`faults/`); `doc/` the
datasheet, the review table, the design failures, the recorded runs and the plots. Design reasoning: the
comments beside each cell's devices.
