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

Every figure holds with the ADC's 5 pF on OUT as a static load; a sampling capacitor
switched onto OUT only during READ does not settle within the strobe and fails the INL row.

## Results

Each row of the sign-off configurations, its limit, its worst figure over the corners,
where, the margin to the limit and the netlist it ran on (every cell extracted: each drawn
cell's extracted netlist in place of its schematic; extracted: the cell's own
configuration):

<!-- results table: begin -->
| Row | Limit | Worst | Where | Margin | Netlist |
|---|---|---|---|---|---|
| `function_typ` | at most 2 % | 0.57494 % | tt | 1.425 % | every cell extracted |
| `function` | at most 2 % | 0.51311 % | ss_cold | 1.487 % | every cell extracted |
| `inl_10n` | at most 0.2 % FS | 0.019824 % FS | ff_hot | 0.1802 % FS | every cell extracted |
| `inl_100n` | at most 0.2 % FS | 0.01673 % FS | ff_hot | 0.1833 % FS | every cell extracted |
| `range_ratio` | at least 9.9, at most 10.1 | 9.9584 | tt, 3sigma of 30 samples | 0.05845 | every cell extracted |
| `dark_output` | at most 40 mV | 1.049 mV | tt | 38.95 mV | every cell extracted |
| `fs_shift` | at most 0.5 % FS | 0.025467 % FS | ff_hot | 0.4745 % FS | every cell extracted |
| `pm_ota_reset` | at least 55 deg | 74.606 deg | ss_hot | 19.61 deg | every cell extracted |
| `pm_ota_int10` | at least 55 deg | 89.412 deg | tt | 34.41 deg | every cell extracted |
| `pm_ota_int100` | at least 55 deg | 85.102 deg | ff_hot | 30.1 deg | every cell extracted |
| `pm_buffer` | at least 55 deg | 75.106 deg | ff_hot | 20.11 deg | every cell extracted |
| `output_noise` | at most 600 uV rms | 335.18 uV rms | ss_hot | 264.8 uV rms | every cell extracted |
| `supply_current` | at most 90 uA | 56.847 uA | tt | 33.15 uA | every cell extracted |
| `output_noise_typ` (stretch) | at most 300 uV rms | 277.93 uV rms | tt | 22.07 uV rms | every cell extracted |
| `dark_output_hot` (stretch) | at most 10 mV | 0.968 mV | ss_hot | 9.032 mV | every cell extracted |
| `model_agreement` | at most 1 % | 0.08182 % | ff_hot | 0.9182 % | every cell extracted |
| `logic_bench` | at most 0 | 0 | no corner | 0 | RTL or flow |
| `logic_reset` | at most 0 | 0 | no corner | 0 | RTL or flow |
| `flow_violations` | at most 0 | 0 | no corner | 0 | RTL or flow |
| `slack_slow` | at least 0 ns | 0.381 ns | no corner | 0.381 ns | RTL or flow |
| `slack_fast` | at least 0 ns | 0.131 ns | no corner | 0.131 ns | RTL or flow |
| `stress` | at most 3.3 V | 3.2148 V | ff_hot | 0.0852 V | every cell extracted |
| `device_length` | at most 0 | 0 | ff_hot | 0 | every cell extracted |
| `wake_fs_error` | at most 2 % | 0.75363 % | ss_hot | 1.246 % | every cell extracted |
| `stress_lv` | at most 1.65 V | 1.3278 V | ff_hot | 0.3222 V | every cell extracted |
| `stress_powerdown` | at most 3.3 V | 3.0777 V | ff_hot vdd=3.6 | 0.2223 V | every cell extracted |
| `stress_powerdown_lv` | at most 1.65 V | 1.32 V | ff_hot vdd=3.0 | 0.33 V | every cell extracted |
| `powerdown_inside_rails` | at least 0 V | 0.87574 V | ff_hot vdd=3.0 | 0.8757 V | every cell extracted |
| `powerdown_shunt_shift` | at most 100 mV | 53.65 mV | ss_cold vdd=3.0 | 46.35 mV | every cell extracted |
| `standby_current` | at most 1 uA | 0.76988 uA | ff_hot vdd=3.6 | 0.2301 uA | every cell extracted |
| `standby_current_vddd` | at most 0.1 uA | 0.023219 uA | ff_hot vdd=3.6 | 0.07678 uA | every cell extracted |
| `powerup_fs_error` | at most 2 % | 0.58042 % | tt | 1.42 % | every cell extracted |
| `pm_buffer_low_rail` | at least 60 deg | 75.089 deg | ff_hot vdd=3.0 | 15.09 deg | every cell extracted |
| `model_sh_noise` | at most 50 uV rms | 32.27 uV rms | ss_hot | 17.73 uV rms | every cell extracted |
| `pm_core_reset` | at least 55 deg | 70.294 deg | ss_hot | 15.29 deg | extracted |
| `core_stray_c1` | at most 3 fF | 2.639 fF | no corner | 0.361 fF | extracted |
| `core_rst_imbalance` | at most 1 fF | 0.3272 fF | no corner | 0.6728 fF | extracted |
| `sh_pedestal` | at most 1 mV | 0.068 mV | ff_hot | 0.932 mV | extracted |
| `bias_unit_current` | at least 0.99, at most 1.01 uA | 1.0003 uA | ss_cold | 0.00973 uA | extracted |
| `buffer_phase_margin` | at least 55 deg | 78.438 deg | ff_hot | 23.44 deg | extracted |
| `inv_safe` | at most 100 mV | 9.9804e-05 mV | ff_hot | 100 mV | extracted |
| `vdrv_phase_margin` | at least 55 deg | 75.677 deg | ss_hot | 20.68 deg | extracted |
| `lvlshift_skew` | at most 120 ps | 110 ps | ss_cold | 10 ps | extracted |
| `standby_keep_alive` | at least 4, at most 6 nA | 4.1615 nA | ss_cold | 0.1615 nA | extracted |
| `function` | at most 2 % | 0.55811 % | tt | 1.442 % | extracted |

Generated by `scripts/corner_table.py` (`make datasheet`) from `build/signoff/channel/spec/values.csv`, `build/signoff/ctia/spec/values.csv`, `build/signoff/sh/spec/values.csv`, `build/signoff/bias/spec/values.csv`, `build/signoff/buffer/spec/values.csv`, `build/signoff/lvinv/spec/values.csv`, `build/signoff/vdrv/spec/values.csv`, `build/signoff/lvlshift/spec/values.csv`, `build/signoff/standby/spec/values.csv`, `build/signoff/channel_top/spec/values.csv`, the run signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b.
<!-- results table: end -->

**The datasheet, `doc/datasheet.md`, has the pins, the frame timing, every result at
every corner and the plots.** The other documents:

- `doc/design_review.rst`: the review table, each finding with its fix and the run that
  covers it;
- `doc/failures.md`: the design failures met, with their causes and fixes;
- `doc/recorded_runs.md`: runs beyond CI (crossings, mismatch, over-range, power-up, the
  noise checks, the sinc response), each with the run that made it.

CI (`.ci/run` on a clean clone beside a copy of the shared lock, with an empty HOME: every
configuration, the pending list and the tests) took 44.9 min wall time on 8 cores at commit
017088d and ended SIGNOFF PASS for every configuration: the channel's rows 1620 s and its
five planted faults 783 s, the assembled channel's DRC, LVS, LEF and frames about 3 min,
each leaf's configuration under half a minute, the tests 6 s. The tables above come from
the run before it, at commit 6597c3b (46.6 min), which differed only in the S/H's planted
fault (its slip was then in the schematic alone, while the decks simulate the drawn S/H).
With every cell extracted the `frame` deck (three frames) took 129 s wall at tt there, with
the other corners' runs on the same cores, about 43 s a frame; its cost on one idle core was not measured here (14 s a
frame at commit 7d6cca9 with only the core extracted).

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
