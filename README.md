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
and every channel figure below comes from that extracted core; the other blocks (bias,
S/H, buffer, level shifters) are schematics with estimated wire loads. What is not met or
not built stands in `signoff/pending`.

## Block diagram

```
 VPD=VDD --+-------------+                  cap_array: 11 x 0.667 pF, bottom plates = CTIA_OUT
           | PD (bench)  | Iph + Idark      +-[sw_rng S1]--+-C1---+  1 unit (10 nA range)
          2pF + forward junction            |              +-[sw_rng H1]--+  shunt to CTIA_OUT
           +-------------+--- IN = SUM -----+-[sw_rng S10]-+-C10--+      when deselected
                               |            |              +-[sw_rng H10]-+
                               |            +-[sw_rst]--------------------+
                               |            +-[clamp: NMOS, gate VBN]-----+  anti-saturation
                               +-(-) ota -------------------------------- +-- CTIA_OUT --[sh: TG + 2 pF]-- HOLD --(+)buffer--> OUT -- ADC 5 pF
                  VREF (pin) --(+) folded cascode, NMOS pair                                                  unity gain
 IBIAS --> bias (wide-swing cascoded mirror) --> ota, buffer
 CLK, RANGE, RST_N --> sequencer (SV, VDDD = 1.2 V) --> RST SH SEL1 SEL10 --> lvinv (RST, SH) --> lvlshift x4 --> gates (0/VDD, true and complement)
                                                   +--> READ, RNG_Q (ADC strobe, range of the frame read)
```

Cells (one `.subckt` a file in `spice/`): `bias`, `ota`, `sw_rst`, `sw_rng`, `cap_array`,
`sh`, `buffer`, `lvlshift`, `lvinv` (leaves), `ctia` (the drawn core, which includes
its leaves) and `channel` (parent). Every level shifter powers up with OUT = 0; the reset
and S/H phases pass a 1.2 V inverter (`lvinv`) and use the shifter's OUT_B, so both
switches power up closed and the range switches open (the safe state). The sequencer is
`rtl/sequencer.sv`. An anti-saturation clamp in the core (an NMOS from SUM to CTIA_OUT,
gate on VBN) conducts only once CTIA_OUT falls to about 0.15 V, so an over-range frame
never opens the loop. Junction areas: the schematic cells give none, and the kit's
sg13_hv subcircuits compute as/ad/ps/pd from w, l and ng when as is 0 (read in the kit's
sg13g2_moshv_mod.lib); the extracted core carries Magic's. Wire loads of the schematic
cells are the kit's cparasitic elements, estimated, on HOLD and OUT.

## The drawn core

![the CTIA core](doc/ctia_layout.png)

*The core `ctia`, 162 x 211 um, drawn by `layout/ctia.py` (picture: `make layout-png`).*

`layout/ctia.py` places the kit's PCells and draws the wiring itself: the OTA
(`layout/ota.py`) at the bottom, the row of switches and the clamp (`layout/switch.py`)
above it, the 7 x 5 capacitor array (`layout/cap_array.py`) on top. In the array C1 sits
at the centre with dummies on its four sides, C10's ten units around it point-symmetric,
a ring of dummies outside, every dummy on VSS, and each active unit reached by the same
TopMetal2 strap. SUM runs on Metal2 between two VSS lines over a Metal1 VSS plane, from
the OTA's input to the reset, series and clamp devices. The OTA's input pair, fold
sources and mirror are common-centroid with end dummies.

`signoff run signoff/ctia.toml` (in CI) checks it: DRC on the kit's KLayout deck 0
errors, LVS a match (59 devices, 16 ports), extraction (capacitance only; 623 fF of
wiring), and on the core alone:

| row (limit) | figure | where |
|---|---|---|
| pm_core_reset: OTA in reset, photodiode and S/H attached, worst of no bank / C1 / C10 (>= 55 deg) | 72.0 deg (ss_hot) | extracted |
| core_stray_c1: SUM and T1 against CTIA_OUT and T10 (<= 3 fF, the plan's budget) | 2.70 fF | extracted |
| core_rst_imbalance: rst against rst_b, to SUM and T1 (<= 1 fF) | 0.34 fF | extracted |

The stray includes Magic's 1.24 fF plate-to-plate fringe of the C1 unit itself, which
every unit has alike.

## Results

Each figure comes from `signoff run signoff/channel.toml` (the CI run), worst of the four
locked corners (tt, ss_cold, ff_hot, ss_hot) unless a corner is named. Every figure is on
the extracted core with the other blocks' schematics ("extracted core" below); the
schematic-only figures of the first landing are in the history of this file.

| row (limit) | figure | where | netlist |
|---|---|---|---|
| function_typ: full-scale error against 1.5 V (<= 2 %) | 0.59 % (fs10 1.4911 V, fs100 1.4962 V) | tt | extracted core |
| function: swing against I*T/C_f with the corner's C_f (<= 2 %) | 0.60 % | tt | extracted core |
| inl_10n (<= 0.2 % FS) | 0.019 % | ff_hot | extracted core |
| inl_100n (<= 0.2 % FS) | 0.016 % | ff_hot | extracted core |
| range_ratio, mean +- 3 sigma, 30 seeds (9.9 to 10.1) | 9.956 to 9.989 | tt | extracted core |
| dark_output (<= 40 mV) | 1.19 mV | ff_hot | extracted core |
| fs_shift 3.0 to 3.6 V (<= 0.5 % FS) | 0.016 % | tt | extracted core |
| pm_ota_reset, worst of none / C1 / C10 (>= 55 deg) | 76.4 deg | ss_hot | extracted core |
| pm_ota_int10 (>= 55 deg) | 88.0 deg | ff_hot | extracted core |
| pm_ota_int100 (>= 55 deg) | 85.5 deg | ff_hot | extracted core |
| pm_buffer, worst level 0.6 to 2.35 V (>= 55 deg) | 62.4 deg | ff_hot | extracted core |
| output_noise, an ESTIMATE from .noise summed over the phases (<= 600 uV) | 247 uV rms | ss_hot | extracted core |
| supply_current, frame average (<= 90 uA) | 55.2 uA | tt | extracted core |
| stretch: output_noise_typ, estimate (<= 300 uV) | 208 uV rms | tt | extracted core |
| stretch: dark_output_hot (<= 10 mV) | 1.19 mV | ff_hot | extracted core |
| project row powerup_fs_error: first READ frame after power-up (<= 2 %) | 0.60 % | tt | extracted core |
| project row pm_buffer_low_rail: buffer at VDD 3.0 V (>= 60 deg, its share) | 62.5 deg | ff_hot | extracted core |
| model_agreement, logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | not built yet (pending) | | |

Noise estimate terms (uV rms, an ESTIMATE), tt / ss_cold / ff_hot / ss_hot: reset switch
and VREF source frozen at release 139 / 114 / 167 / 163, VREF source in integrate 19 /
16 / 22 / 22, OTA 124 / 103 / 143 / 151, S/H 29 / 25 / 32 / 33, buffer 85 / 92 / 91 / 95,
current shot 11 / 8 / 34 / 32; k = 3.71 / 3.38 / 4.10 / 4.16, measured on the circuit.

Supply current, 55.2 uA at tt from the `current` bench, against the plan's budget (block
shares from the block decks at tt, not a CI run): `ota` 25.9 uA (budget 30), `buffer`
23.1 uA (25), `bias` 4.1 uA plus the 2 uA IBIAS reference (10), switches and level
shifters about 0.03 uA average (2).

The whole CI run (`.ci/run` on a clean clone, both configurations and the tests) took
8.5 min wall time on 8 cores (58 min of CPU): the channel's rows 451 s, its planted fault
35 s, the core's DRC, LVS, extraction, rows and fault about 15 s. One frame costs about
14 s on one core at tt with the extracted core (`frame`, three frames, 42 s), against
about 10 s with the schematic core of the first landing.

Runs beyond the locked corners (the crossings of the specification's ranges, mismatch,
over-range, power-up, the noise checks and the ratio with IBIAS doubled) are make targets
whose figures stand in the document Recorded runs, each with the
run that made it.

![one acquisition at tt](doc/frame_tt.png)

*Typical acquisition at tt, extracted core with the other blocks' schematics: `make
acquire` (signoff sim of the frame bench).*

## Using it

Tools the project needs, all on the kit's machine: ngspice 45 with XSPICE d_cosim,
Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and matplotlib, and
**`signoff`, the project's sign-off command**. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list,
which is where the channel stands until the model, the logic's own checks and the
datasheet are built.

    make acquire          # main job: typical acquisition in both ranges, prints fs10_v and
                          # fs100_v, writes build/frame.png
    make check            # the tests: signoff run on each configuration in signoff/, then
                          # signoff/pending (CI: .ci/run installs the Debian packages, then this)

Both build what they need from source (the sequencer's co-simulation library through
Verilator, the core's GDS through KLayout's Python module, `$PYTHON_EXE`) and install
the Python packages of `requirements.txt`. Magic, netgen and KLayout serve the core's
DRC, LVS and extraction inside `signoff`.

Single benches while designing: `signoff sim signoff/channel.toml BENCH --corner tt`.
Block-level decks: `make block B=blk_ota_loop C=tt` (list in `benches/blocks/blocks.toml`;
not run by CI). The drawn core: `make layout` writes its GDS, `signoff run
signoff/ctia.toml` checks it, `signoff extract signoff/ctia.toml ctia` writes its
extracted netlist. Recorded runs: `make recorded-runs` (or one of its targets), about an
hour and a half of CPU in all.

## Layout of the repository

`spice/` cells; `layout/` the core's drawing scripts (`ctia.py` and its blocks, `kit.py`
the kit's PCells and layers); `benches/` ngspice decks and command benches
(`benches/blocks/` the block-level decks and the crossings); `rtl/` the sequencer, `tb/`
its co-simulation top; `scripts/` the plot and the recorded runs' generator;
`signoff/` the two configurations, the locked limits (copies) and `pending`; `tests/`
pytest tests, their inputs (`cases/`) and the planted faults (`faults/`); `doc/` the
review table, the design failures, the recorded runs and the plots. Design reasoning: the
comments beside each cell's devices.
