# Neclume: two-range CTIA photodiode channel (IHP SG13G2, 3.3 V devices)

Neclume is an analog front-end IP for the fluorescence reader of a point-of-care assay
chip: a capacitive transimpedance integrator (CTIA) that integrates a photodiode's
current for 100 us, holds the result and drives the chip's ADC. Full scale is 10 nA or
100 nA into 1.5 V (the output falls from the 2.3 V reset level to 0.8 V), chosen by one
pin. It runs from a 3.0 to 3.6 V rail at -40 to 85 C, on the kit's sg13_hv devices, with
integrate-reset-hold acquisition sequenced by a SystemVerilog block in the 1.2 V domain.
Transfer: Vout = Vreset - I*T/C_f*|sinc(fT)|, T = 100 us.

This is the first cut of the whole channel: every block on transistors, at schematic
level with estimated wire loads; nothing is drawn yet. What is not met or not built
stands in `signoff/pending`.

## Block diagram

```
 VPD=VDD --+-------------+                  cap_array: 11 x 0.667 pF, bottom plates = CTIA_OUT
           | PD (bench)  | Iph + Idark      +-[sw_rng S1]--+-C1---+  1 unit (10 nA range)
          2pF + forward junction            |              +-[sw_rng H1]--+  shunt to CTIA_OUT
           +-------------+--- IN = SUM -----+-[sw_rng S10]-+-C10--+      when deselected
                               |            |              +-[sw_rng H10]-+
                               |            +-[sw_rst]--------------------+
                               +-(-) ota -------------------------------- +-- CTIA_OUT --[sh: TG + 2 pF]-- HOLD --(+)buffer--> OUT -- ADC 5 pF
                  VREF (pin) --(+) folded cascode, NMOS pair                                                  unity gain
 IBIAS --> bias (wide-swing cascoded mirror) --> ota, buffer
 CLK, RANGE, RST_N --> sequencer (SV, VDDD = 1.2 V) --> RST SH SEL1 SEL10 --> lvinv (RST, SH) --> lvlshift x4 --> gates (0/VDD, true and complement)
                                                   +--> READ, RNG_Q (ADC strobe, range of the frame read)
```

Cells (one `.subckt` a file in `spice/`): `bias`, `ota`, `sw_rst`, `sw_rng`, `cap_array`,
`sh`, `buffer`, `lvlshift`, `lvinv` (leaves), `ctia` and `channel` (parents). Every level
shifter powers up with OUT = 0; the reset and S/H phases pass a 1.2 V inverter (`lvinv`)
and use the shifter's OUT_B, so both switches power up closed and the range switches
open (the safe state). The sequencer is `rtl/sequencer.sv`. Junction areas: the cells
give none, and the kit's sg13_hv subcircuits compute as/ad/ps/pd from w, l and ng when as
is 0 (read in the kit's sg13g2_moshv_mod.lib). Wire loads are the kit's cparasitic
elements, estimated, on SUM, CTIA_OUT, the bank top plates, HOLD and OUT.

## Results (schematic, estimated wire loads)

Each figure comes from `signoff run signoff/channel.toml` (the CI run; one whole run took
6 min wall time on 8 cores), on the schematic netlists, worst of the four locked corners
(tt, ss_cold, ff_hot, ss_hot) unless a corner is named.

| row (limit) | figure | where |
|---|---|---|
| function_typ: full-scale error against 1.5 V (<= 2 %) | 0.23 % (fs10 1.4965 V, fs100 1.4998 V) | tt |
| function: swing against I*T/C_f with the corner's C_f (<= 2 %) | 0.24 % | ss_cold |
| inl_10n (<= 0.2 % FS) | 0.017 % | ff_hot |
| inl_100n (<= 0.2 % FS) | 0.014 % | ff_hot |
| range_ratio, mean +- 3 sigma, 30 seeds (9.9 to 10.1) | 9.963 to 9.992; 9.976 without mismatch | tt |
| dark_output (<= 40 mV) | 0.67 mV | ff_hot |
| fs_shift 3.0 to 3.6 V (<= 0.5 % FS) | 0.010 % | ss_hot |
| pm_ota_reset, worst of none / C1 / C10 (>= 55 deg) | 77.1 deg | ss_hot |
| pm_ota_int10 (>= 55 deg) | 88.1 deg | ff_hot |
| pm_ota_int100 (>= 55 deg) | 85.8 deg | ff_hot |
| pm_buffer, worst level 0.6 to 2.35 V (>= 55 deg) | 59.3 deg | ff_hot |
| output_noise, an ESTIMATE from .noise summed over the phases (<= 600 uV) | 245 uV rms | ss_hot |
| supply_current, frame average (<= 90 uA) | 55.2 uA | tt |
| stretch: output_noise_typ, estimate (<= 300 uV) | 205 uV rms | tt |
| stretch: dark_output_hot (<= 10 mV) | 0.67 mV | ff_hot |
| model_agreement, logic_bench, logic_reset, flow_violations, slack_slow, slack_fast | not built yet (pending) | |

Noise estimate terms at tt (uV rms): reset switch and VREF source 139, OTA 124, S/H 29,
buffer 82, current shot 11; k = 3.66 measured on the circuit. At ss_hot: 163, 151, 33,
92, 32 (k = 4.10).

Supply current, 55.2 uA at tt from the `current` bench, against the plan's budget (block
shares from the block designers' own operating-point decks at tt, not a CI run): `ota`
25.9 uA (budget 30), `buffer` 23.1 uA (25), `bias` 4.1 uA plus the 2 uA IBIAS reference
(10), switches and level shifters about 0.03 uA average (2).

Bench run times in that run (one ngspice thread each, seconds): frame 30 to 38 (three
frames, so one frame is about 10 s at tt on one core), inl 118 to 160 (13 frames), ratio
43 to 46 a sample (5 frames, 30 samples), dark 18 to 22, supply 54 to 73 (six frames),
current 20, ota_loop 5 to 16, buf_loop 1 to 3, noise 13 to 14.

![one acquisition at tt](docs/frame_tt.png)

*Typical acquisition at tt, schematic: `make acquire` (signoff sim of the frame bench).*

## Using it

Tools the project needs, all on the kit's machine: ngspice 45 with XSPICE d_cosim,
Verilator, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy and matplotlib, and
**`signoff`, the project's sign-off command**. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list,
which is where this first cut stands.

    make acquire          # main job: typical acquisition in both ranges, prints fs10_v and
                          # fs100_v, writes build/frame.png
    make check            # the tests: signoff run on each configuration in signoff/, then
                          # signoff/pending (CI: .ci/run installs the Debian packages, then this)

Both build what they need from source (the sequencer's co-simulation library through
Verilator) and install the Python packages of `requirements.txt`.

Single benches while designing: `signoff sim signoff/channel.toml BENCH --corner tt`.
Block-level decks, whose figures stand in each cell's header: `make block B=blk_ota_loop
C=tt` (list in `benches/blocks/blocks.toml`; not run by CI).

Known weak point: in `buf_loop` the buffer's operating point converges at some input
levels only through ngspice's transient fallback (gmin and source stepping fail on an
internal node of the buffer); signoff prints this as a note. The margins it gives agree
with the block decks' within a few degrees, but the buffer's start-up deserves a look.

## Layout of the repository

`spice/` cells, `benches/` ngspice decks and the noise command bench (`benches/blocks/`
the block-level decks), `rtl/` the
sequencer, `tb/` its co-simulation top, `scripts/` generators and the plot,
`signoff/` the configuration, the locked limits (a copy) and `pending`, `tests/faults/`
planted faults, `docs/` review table (`review.md`), design failures (`failures.md`) and
plots. Design reasoning: each cell's header and the comments beside its devices.
