# Neclume: two-range CTIA photodiode channel, datasheet

Neclume integrates a photodiode's current for 100 us on a capacitive transimpedance
integrator (CTIA), holds the result and drives the chip's ADC. Full scale is 10 nA or
100 nA into 1.5 V, chosen by one pin: the output falls from the 2.3 V reset level to 0.8 V.
It is built on IHP SG13G2's 3.3 V devices (sg13_hv), runs from a 3.0 to 3.6 V rail at -40
to 85 C, and is sequenced by a small synchronous block in the 1.2 V logic domain. It is
made for the fluorescence reader of a point-of-care assay chip.

Transfer, with T = 100 us the integration time and C_f the selected bank (0.667 pF or
6.67 pF):

    V(OUT at READ) = Vreset - I T / C_f |sinc(f T)|

Every figure here names the run that made it and the netlist it ran on:

- **extracted**: every drawn cell (the CTIA core with its OTA, switches, capacitor array
  and wiring, and each other leaf) as drawn and extracted (capacitance only), the wiring
  between them estimated from the assembled channel's extraction; this is how every
  channel row is judged ("every cell extracted" in the tables); a leaf's own row runs on
  that leaf extracted alone, and the assembled channel's on the whole channel extracted as
  one netlist;
- **schematic**: a block's own deck on its schematic;
- **model**: the numpy model in `model/`, with parameters from block simulations at the
  same corner;
- **RTL** and **flow**: the sequencer in Icarus, and through the kit's OpenROAD flow.

Noise figures are **estimates**: ngspice has no periodic noise analysis, so the noise of
the clocked channel is summed phase by phase from .noise runs.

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

The feedback bank of the range in use sits between SUM and CTIA_OUT through its series
switch; the other bank is shorted to CTIA_OUT by its shunt switch, so it holds no charge
and loads nothing. The S/H tracks through reset and integration and opens at hold, so OUT
shows the reset level during reset, a free reference for correlated double sampling.

## Pins

| pin | domain | direction | function |
|---|---|---|---|
| VDD | 3.0 to 3.6 V | supply | analog supply; the photodiode's cathode |
| VSS | 0 V | supply | ground |
| VDDD | 1.08 to 1.32 V | supply | logic supply of the sequencer and the level shifters' inputs |
| IN | analog | input | photodiode anode, the summing node; photocurrent flows in |
| VREF | 2.3 V | input | reference of the summing node and the reset level; 1 kOhm and 100 pF source in the benches; on whenever VDD is, powered down too (0.2 to 0.3 uA) |
| IBIAS | analog | input | 2 uA sunk by the bias cell, from a current source at VDD; absent: powered down (section Power-down) |
| OUT | analog | output | held result, unity-gain buffer, for up to 5 pF (the ADC), static: a capacitor switched onto OUT only during READ does not settle within the strobe (fails INL) |
| CLK | VDDD | input | 1 MHz frame clock; must run (see Limitations) |
| RST_N | VDDD | input | asynchronous reset, active low: safe state at once, released through two flops |
| RANGE | VDDD | input | 0: 10 nA full scale (C1); 1: 100 nA (C10); synchronised, taken at cycle 0 |
| READ | VDDD | output | ADC strobe, one cycle, 5 us into hold |
| RNG_Q | VDDD | output | the range of the frame being read, valid with READ |

Inside the IP the sequencer's RST, SH, SEL1 and SEL10 reach the channel through four level
shifters (0/VDRV, true and complement); the reset and S/H phases pass a 1.2 V inverter
first, so that with VDDD still at 0 both switches are closed and both banks open (the safe
state at power-up). The shifters and every switch gate swing on the driver rail VDRV,
which the cell `vdrv` regulates from VREF to 1.356 VREF (3.11 V) and which follows VDD,
less a few tens of mV, where VDD is lower: no gate sees more than the kit's 3.3 V at the
3.6 V rail, and the switches keep their drive at 3.0 V. Its 15 pF holds the two shifters
that switch together into cycle 0 within 100 mV, and it is back within 1 mV before the
release and hold edges (document Recorded runs, section Crossings).

## Operating conditions

| item | value |
|---|---|
| VDD | 3.0 to 3.6 V; every device inside the kit's rating over the whole range, running (row stress) and powered down (row stress_powerdown) |
| VDDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| CLK | 1 MHz, 115 cycles a frame (115 us) |
| photodiode | 2 pF; dark current 20 pA at 85 C, halving every 10 C (the benches' model) |
| load on OUT | 5 pF, static: every figure here holds with the ADC's 5 pF kept on OUT; a capacitor switched onto OUT only during READ does not settle within the strobe (fails INL) |

## Frame timing

| cycle | 0 | 1 | 2..4 | 5..104 | 105..109 | 110 | 111..114 |
|---|---|---|---|---|---|---|---|
| RST (1: reset switch closed) | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| SH (1: track) | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| SEL1 / SEL10 | old | 0 / 0 | new | new | new | new | new |
| READ | 0 | 0 | 0 | 0 | 0 | 1 | 0 |

- T runs from RST falling (into cycle 5) to SH falling (into cycle 105): 100 cycles, and
  both phases pass identical level-shifter paths, so T is exact.
- RANGE passes a two-flop synchroniser and is taken at cycle 0 only; the banks break
  before make in cycle 1. RNG_Q takes the new range at cycle 0, two cycles before the
  bank: sample it with READ.
- RST_N low forces RST = SH = 1, SEL1 = SEL10 = 0, READ = 0 at once. After it rises, cycle
  0 starts on the third clock edge; the first frame runs on the 10 nA range whatever
  RANGE is, and gives no READ.
- Every output comes straight from a flop, so the switches see no decode glitch.
- The CTIA keeps integrating through hold; the next reset (cycles 0 to 4) recovers it,
  from a clipped over-range frame too.

## Results at every corner

The locked corners: tt (3.3 V, 27 C, typical), ss_cold (3.0 V, -40 C, slow devices,
largest capacitors), ff_hot (3.6 V, 85 C, fast devices, smallest capacitors), ss_hot
(3.0 V, 85 C, slow devices, smallest capacitors). The range ratio is the mean +- 3 sigma
of 30 fixed-seed mismatch samples at tt. Every table of figures below is written by `make
datasheet` from the whole runs `signoff run signoff/channel.toml` and `signoff run
signoff/ctia.toml` that CI makes, and names that run under it.

The full-scale swing follows the MIM capacitors' spread, untrimmed (+-10 %), which the row
function takes out by measuring each corner's C_f:

<!-- table swing: begin -->
| full-scale swing (`frame`, extracted) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 10 nA range (V) | 1.4914 | 1.3572 | 1.6588 | 1.6582 |
| 100 nA range (V) | 1.4962 | 1.3614 | 1.6612 | 1.6611 |

*Generated by `scripts/datasheet_tables.py` (`make datasheet`) from the `frame` bench in signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b.*
<!-- table swing: end -->

<!-- corner table: begin -->
| Row | Limit | Unit | tt | ss_cold | ff_hot | ss_hot | Worst | Where |
|---|---|---|---|---|---|---|---|---|
| Full-scale output error against 1.5 V, worst range, typical | at most 2 | % | 0.57494 | - | - | - | 0.57494 | tt |
| Full-scale swing against I*T/C_f with the corner's own C_f, worst range | at most 2 | % | 0.48134 | 0.51311 | 0.29538 | 0.37879 | 0.51311 | ss_cold |
| Integral nonlinearity, 10 nA range, six levels from 2% to 100% of full scale, over the smaller of 1.5 V and the fitted swing | at most 0.2 | % FS | 0.0073166 | 0.011477 | 0.019824 | 0.013748 | 0.019824 | ff_hot |
| Integral nonlinearity, 100 nA range, six levels from 2% to 100% of full scale, over the smaller of 1.5 V and the fitted swing | at most 0.2 | % FS | 0.0061709 | 0.0095399 | 0.01673 | 0.010903 | 0.01673 | ff_hot |
| Range ratio (10 nA range gain over 100 nA range gain), untrimmed, mean +- 3 sigma of mismatch (3sigma of 30 samples) | at least 9.9, at most 10.1 |  | 9.9584, 9.988 | - | - | - | 9.9584 | tt, 3sigma of 30 samples |
| Dark output, 10 nA range, photocurrent and dark current zero, untrimmed | at most 40 | mV | 1.049 | 1.005 | 0.572 | 0.968 | 1.049 | tt |
| Full-scale shift from 3.0 to 3.6 V, worst range | at most 0.5 | % FS | 0.01278 | 0.011173 | 0.025467 | 0.024493 | 0.025467 | ff_hot |
| OTA phase margin in reset, photodiode attached, worst of C1, C10 and no bank selected | at least 55 | deg | 75.416 | 75.816 | 75.09 | 74.606 | 74.606 | ss_hot |
| OTA phase margin integrating, 10 nA range, photodiode attached | at least 55 | deg | 89.412 | 89.5 | 89.486 | 89.513 | 89.412 | tt |
| OTA phase margin integrating, 100 nA range, photodiode attached | at least 55 | deg | 85.452 | 85.555 | 85.102 | 85.276 | 85.102 | ff_hot |
| Buffer phase margin on the ADC's 5 pF, unity gain, worst input level over the signal range | at least 55 | deg | 84.919 | 93.667 | 75.106 | 81.291 | 75.106 | ff_hot |
| Output noise, no photocurrent, 10 nA range (estimate: .noise summed over the phases) | at most 600 | uV rms | 277.93 | 232.33 | 328.95 | 335.18 | 335.18 | ss_hot |
| Supply current averaged over a frame, 3.3 V, 27 C, typical | at most 90 | uA | 56.847 | - | - | - | 56.847 | tt |
| Output noise at typical (stretch; estimate) | at most 300 | uV rms | 277.93 | - | - | - | 277.93 | tt |
| Dark output at 85 C (stretch) | at most 10 | mV | - | - | 0.572 | 0.968 | 0.968 | ss_hot |
| Model against transistors, full-scale output, 100 nA range | at most 1 | % | 0.07546 | 0.0641 | 0.08182 | 0.07945 | 0.08182 | ff_hot |
| Sequencer self-checking bench in Icarus: failed checks | at most 0 |  | - | - | - | - | 0 | no corner |
| Sequencer reset test in Icarus: unknown output bits after reset | at most 0 |  | - | - | - | - | 0 | no corner |
| Sequencer through the kit's OpenROAD flow: routing DRC violations plus unrouted nets | at most 0 |  | - | - | - | - | 0 | no corner |
| Sequencer worst setup or hold slack, slow corner, 5% derate | at least 0 | ns | - | - | - | - | 0.381 | no corner |
| Sequencer worst setup or hold slack, fast corner, 5% derate | at least 0 | ns | - | - | - | - | 0.131 | no corner |
| Largest \|V_GS\| or \|V_GD\| of any 3.3 V device over a wake-up, a clean and an over-range frame; no 3.3 V device shorter than its rating's length | at most 3.3 | V | 3.1383 | 3.0358 | 3.2148 | 3.0175 | 3.2148 | ff_hot |
| 3.3 V devices shorter than the length the kit states their rating for (NMOS 0.6 um, PMOS 0.5 um), read from the simulated netlist | at most 0 |  | 0 | 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot, ss_hot |
| Waking (IBIAS steps on, RST_N released 5 us later): first READ frame at full scale, 10 nA range, against I*T/C_f with the corner's C_f | at most 2 | % | 0.58083 | 0.5452 | 0.40112 | 0.75363 | 0.75363 | ss_hot |
| Largest \|V_GS\| or \|V_GD\| of any 1.2 V device over a wake-up, a clean and an over-range frame | at most 1.65 | V | 1.2129 | 1.108 | 1.3278 | 1.0989 | 1.3278 | ff_hot |
| Powered down (IBIAS off, RST_N low, VREF kept), photocurrent 0 and 1 uA, VDDD on and off: largest \|V_GS\| or \|V_GD\| of any 3.3 V device at the DC operating point (vdd=3.0; vdd=3.6) | at most 3.3 | V | 2.3921, 2.9263 | 2.2999, 2.7681 | 2.5155, 3.0777 | 2.4028, 2.9948 | 3.0777 | ff_hot vdd=3.6 |
| Powered down, as stress_powerdown: largest \|V_GS\| or \|V_GD\| of any 1.2 V device (vdd=3.0; vdd=3.6) | at most 1.65 | V | 1.2, 1.2 | 1.08, 1.08 | 1.32, 1.32 | 1.08, 1.08 | 1.32 | ff_hot vdd=3.0, ff_hot vdd=3.6 |
| Powered down, as stress_powerdown: least distance of SUM, CTIA_OUT, HOLD and OUT inside VSS and VDD (no junction forward-biased) (vdd=3.0; vdd=3.6) | at least 0 | V | 1.1356, 1.1396 | 1.1595, 1.3946 | 0.87574, 0.88185 | 1.0669, 1.072 | 0.87574 | ff_hot vdd=3.0 |
| Powered down, as stress_powerdown: largest move of any device node when the shunt from every node goes from 1e15 to 1e17 Ohm (vdd=3.0; vdd=3.6) | at most 100 | mV | 22.27, 17.37 | 53.65, 42.5 | 0.23, 0.27 | 1.19, 1.36 | 53.65 | ss_cold vdd=3.0 |
| Powered down: current from VDD beside the photocurrent, 50 us after IBIAS stops (transient) (vdd=3.6) | at most 1 | uA | 0.54046 | 0.39203 | 0.76988 | 0.51499 | 0.76988 | ff_hot vdd=3.6 |
| Powered down: current from VDDD, 50 us after IBIAS stops (transient) (vdd=3.6) | at most 0.1 | uA | 0.00029356 | 6.4587e-06 | 0.023219 | 0.00029328 | 0.023219 | ff_hot vdd=3.6 |
| First READ frame after power-up (VDD, then VDDD, then RST_N), 10 nA range: full-scale swing against I*T/C_f with the corner's C_f | at most 2 | % | 0.58042 | 0.51617 | 0.37749 | 0.43435 | 0.58042 | tt |
| Buffer phase margin on 5 pF at VDD 3.0 V, worst input level, against the buffer's 60 deg share (vdd=3.0) | at least 60 | deg | 84.914 | 93.667 | 75.089 | 81.291 | 75.089 | ff_hot vdd=3.0 |
| Model's S/H noise term (kT/C left on HOLD), 10 nA range, against the 50 uV share of the noise budget (estimate) | at most 50 | uV rms | 28.47 | 24.44 | 31.77 | 32.27 | 32.27 | ss_hot |
| Drawn CTIA core: OTA phase margin in reset, photodiode attached, worst of C1, C10 and no bank selected | at least 55 | deg | 71.148 | 71.557 | 70.535 | 70.294 | 70.294 | ss_hot |
| Extracted capacitance from SUM and T1 to CTIA_OUT and T10 (adds to C1 in the 10 nA range) | at most 3 | fF | - | - | - | - | 2.639 | no corner |
| Extracted rst and rst_b coupling to SUM and T1, unbalanced | at most 1 | fF | - | - | - | - | 0.3272 | no corner |
| S/H pedestal on its 2 pF, worst of 0.6..2.35 V, against the S/H's 1 mV share of the dark output | at most 1 | mV | 0.059 | 0.046 | 0.068 | 0.057 | 0.068 | ff_hot |
| NMOS unit with cascode, mirrored from VBN and VBNC into 1.5 V: 1 uA +-1%, the unit current every OTA and buffer branch is sized by | at least 0.99, at most 1.01 | uA | 1.0003 | 1.0003 | 1.0003 | 1.0002 | 1.0003 | ss_cold |
| Buffer's phase margin in unity gain on 5 pF, lowest over inputs 0.6 to 2.35 V (loop broken between OUT and INN) | at least 55 | deg | 87.974 | 96.823 | 78.438 | 84.563 | 78.438 | ff_hot |
| Output while VDDD is still at 0, input high, into a level shifter's input (feeds the power-up safe state, DR-9) | at most 100 | mV | 1.0321e-05 | 1.0571e-06 | 9.9804e-05 | 2.4848e-06 | 9.9804e-05 | ff_hot |
| Driver rail's loop phase margin on its decoupling, worst of the VDD points in regulation (3.15 to 3.6 V), VDRV and its divider as drawn | at least 55 | deg | 78.291 | 81.16 | 76.795 | 75.677 | 75.677 | ss_hot |
| Level shifter: time between OUT and OUT_B crossing mid-rail, larger of the two edges, loaded as the range shifter, on its driver rail | at most 120 | ps | 50 | 110 | 70 | 50 | 110 | ss_cold |
| Keep-alive current into IBIAS with the pin open, into the bias cell's diode: 5 nA within 20 % | at least 4, at most 6 | nA | 4.8825 | 4.1615 | 5.5183 | 4.6016 | 4.1615 | ss_cold |
| Full-scale swing against I*T/C_f with the corner's own C_f, worst range, on the channel extracted as one netlist | at most 2 | % | 0.55811 | 0.5325 | 0.3583 | 0.36227 | 0.55811 | tt |

Generated by `scripts/corner_table.py` from `build/signoff/channel/spec/values.csv` (`signoff/channel.toml`), `build/signoff/ctia/spec/values.csv` (`signoff/ctia.toml`), `build/signoff/sh/spec/values.csv` (`signoff/sh.toml`), `build/signoff/bias/spec/values.csv` (`signoff/bias.toml`), `build/signoff/buffer/spec/values.csv` (`signoff/buffer.toml`), `build/signoff/lvinv/spec/values.csv` (`signoff/lvinv.toml`), `build/signoff/vdrv/spec/values.csv` (`signoff/vdrv.toml`), `build/signoff/lvlshift/spec/values.csv` (`signoff/lvlshift.toml`), `build/signoff/standby/spec/values.csv` (`signoff/standby.toml`), `build/signoff/channel_top/spec/values.csv` (`signoff/channel_top.toml`), the run signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b. `signoff/channel.toml`: ctia, bias, sh, buffer, lvinv, vdrv, lvlshift, standby from the extracted layout. Figures of its command benches, as they printed them: noise (`python3 benches/noise.py`), stress (`python3 benches/stress.py`), powerdown (`python3 benches/powerdown.py`), model (`python3 benches/model.py`), logic (`python3 benches/logic.py`; an RTL simulation of the sequencer in Icarus; no analog corner bears on it), flow (`flow/run.sh`; the kit's OpenROAD flow runs its own slow and fast standard-cell corners). `signoff/ctia.toml`: ctia from the extracted layout. Figures of its command benches, as they printed them: strays (`python3 benches/strays.py`; the extracted capacitances are one netlist, the same at every corner). `signoff/sh.toml`: sh from the extracted layout. `signoff/bias.toml`: bias from the extracted layout. `signoff/buffer.toml`: buffer from the extracted layout. `signoff/lvinv.toml`: lvinv from the extracted layout. `signoff/vdrv.toml`: vdrv from the extracted layout. `signoff/lvlshift.toml`: lvlshift from the extracted layout. `signoff/standby.toml`: standby from the extracted layout. `signoff/channel_top.toml`: channel from the extracted layout.
<!-- corner table: end -->

## Noise and the smallest detectable current

The output noise with no photocurrent in the 10 nA range is an **estimate**, summed phase
by phase (architecture, noise estimate, corrected; the integrator noise thesis cited below,
sections 3.2.5 and 3.3.2):

- frozen at release: the charge that the reset switch, the VREF source and the OTA leave on
  SUM when the reset opens, each through the reset loop, read as V(CTIA_OUT) - (1+k) V(SUM);
- the VREF source through the integration;
- the OTA at READ, its integrate-state density (1+k)^2 |H_cl|^2 v_n^2, and its
  cross-term with the release sample below 10/T, where both loops pass the same 1/f noise
  (negative: the sample enters with the opposite sign); the bias and standby cells'
  generators reach the output as the OTA's bias does and are counted with it;
- the shot noise of the current into SUM (the photodiode's junction and the switches'
  leakage, the dark current);
- the core's other devices, frozen and at READ: mostly the closed range switch, which is in
  series with C_f in both phases;
- the photodiode's series resistance, the driver rail and the level shifters;
- the S/H switch's kT/C, the buffer on 5 pF, and the two together frozen at release (the
  S/H tracks CTIA_OUT during reset, so both reach SUM through the closed switches).

The `noise` bench sums them from .noise runs of the channel at four readouts (the frozen
charge, CTIA_OUT at READ, HOLD and OUT). Every generator that the runs list goes to one
term; what goes to none is printed as left out (0 at every corner: only the bench's own
copy of the feedback array) and fails the bench above 1 % of the variance. The model
takes the frozen charge of the reset switch and VREF and the block terms from those
runs, and computes the VREF, OTA and current terms itself (a white and 1/f fit of the
OTA's input-referred density through the two loops' bandwidths, the VREF source's RC,
the shot noise of its leakage parameter):

<!-- table noise: begin -->
| term, bench / model (uV rms at OUT; estimates) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| reset switch and VREF source, frozen at release | 139.7 / 139.7 | 115.0 / 115.0 | 164.4 / 164.4 | 164.8 / 164.8 |
| VREF source in integrate | 19.4 / 19.7 | 16.5 / 16.7 | 22.2 / 22.6 | 22.2 / 22.6 |
| OTA with the bias and standby cells, in all | 188.8 / 197.9 | 153.2 / 161.6 | 228.1 / 238.5 | 233.9 / 242.3 |
| - OTA frozen at release (reset loop) | 156.5 / 169.8 | 125.3 / 137.5 | 192.0 / 207.0 | 196.8 / 209.6 |
| - OTA at READ (integrate loop) | 112.9 / 109.3 | 94.3 / 91.3 | 131.8 / 127.4 | 136.6 / 132.1 |
| - their cross-term below 10/T (signed) | -40.2 / -40.3 | -33.6 / -33.7 | -46.8 / -46.8 | -51.8 / -51.7 |
| shot noise of the current into SUM | 11.0 / 10.9 | 7.9 / 7.8 | 34.3 / 34.2 | 32.3 / 32.2 |
| core's other devices (range switch in series with C_f, clamp), frozen and at READ | 86.0 / 86.0 | 72.7 / 72.7 | 98.5 / 98.5 | 99.3 / 99.3 |
| photodiode's series resistance | 34.6 / 34.6 | 28.6 / 28.6 | 40.0 / 40.0 | 45.0 / 45.0 |
| driver rail and level shifters | 2.3 / 2.3 | 1.8 / 1.8 | 2.7 / 2.7 | 2.5 / 2.5 |
| S/H kT/C | 28.5 / 28.5 | 24.4 / 24.4 | 31.8 / 31.8 | 32.3 / 32.3 |
| buffer on 5 pF | 92.9 / 92.9 | 89.8 / 89.8 | 97.3 / 97.3 | 102.7 / 102.7 |
| S/H and buffer, frozen at release | 59.6 / 59.6 | 46.6 / 46.6 | 75.3 / 75.3 | 73.8 / 73.8 |
| left out (generators in no term), bench | 0 | 0 | 0 | 0 |
| total | 277.9 / 284.2 | 232.3 / 238.0 | 328.9 / 336.2 | 335.2 / 341.1 |
| total by the former method (OTA through the integrate loop alone), bench | 245.7 | 208.3 | 286.6 | 291.9 |

*Generated by `scripts/datasheet_tables.py` (`make datasheet`) from the `model` bench, which runs the `noise` bench at the same corner (estimates; extracted core) in signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b.*
<!-- table noise: end -->

A seeded transient of the OTA's own noise (white and 1/f, sized from its .noise density,
200 frames at tt; document Recorded runs, section Noise estimate, OTA noise in transient (LD-4))
decides between the methods: its READ samples agree with the corrected bench's OTA term
within the run's statistical error and are far from the former method's figure. The
reset term is below the bound kT(C_in + C_f)/C_f^2 that the measured 1 + k gives: the
OTA's loop holds CTIA_OUT while the reset switch is on and takes part of the switch's
noise off SUM. The model reads the OTA's frozen part about 10 % above the bench, so its total is a
few per cent high; the bench's figure is the one the rows judge.

**Smallest detectable photocurrent.** We take the detection limit as the integrator noise
thesis does, a signal of three times the measurement's noise floor (Noise Analysis and
Measurement of Integrator-based Sensor Interface Circuits for Fluorescence Detection in
Lab-on-a-chip Applications, section 3.3.3): I_min = 3 v_n C_f / T in the 10 nA range, and
I_min / sqrt(N) over N frames averaged, taking the frames as independent. (The thesis's
equation 3.67 writes the same limit as a ratio of squares equal to 3, which would give
sqrt(3) in place of 3; we keep the stricter reading of its words.) From the model:

<!-- table imin: begin -->
| smallest detectable current (model) | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| one frame (pA) | 5.71 | 5.25 | 6.08 | 6.17 |
| 100 frames averaged, 11.5 ms (pA) | 0.571 | 0.525 | 0.608 | 0.617 |

*Generated by `scripts/datasheet_tables.py` (`make datasheet`) from the `model` bench (model) in signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b.*
<!-- table imin: end -->

The averaged figure assumes white frame-to-frame noise; the OTA's 1/f noise (corner near
28 kHz, below) correlates neighbouring frames a little and makes the real gain of
averaging somewhat smaller.

![noise terms by phase](noise_terms.png)

## Linearity and the sinc response

INL is fitted from six levels (60, 2, 100, 20, 80 and 40 % of full scale, in that order,
so that memory from one frame to the next shows) in successive frames of each range; the
residuals from the least-squares line, over min(1.5 V, fitted swing) (transistors,
extracted core; the run is named under the plot):

![INL residuals](inl_residuals.png)

The sinc response on the transistors at tt against the model (`make sinc`, document
Recorded runs, section Sinc response): a 4 nA cosine on a 5 nA offset in the 10 nA range,
at its peak in the middle of the integration window, at 1 to 30 kHz. Every frequency
agrees with the model within 0.8 mV of the 597 mV response at DC (tolerance 6 mV), and
the fitted integration time is 99.87 us.

![sinc response against the model](sinc.png)

## One acquisition

![one acquisition at tt](frame_tt.png)

*Typical acquisition at tt, extracted core: 10 nA in the 10 nA range (frames 0 and 1),
then 100 nA in the 100 nA range (frame 2); `make acquire` (signoff sim of the `frame`
bench).*

## The model

`model/` computes, from a parameter file, the output swing

    Vreset - Vout = I T / (C_f (1 + (1+k)/A0)) - (1+k)(C_L + C_f) I / (C_f g_m)
                    - Q_inj / C_f - Q_ped / C_h + I_leak T / C_f

(gain error of finite A0, the ramp term of a finite g_m, the reset switch's injection,
the S/H pedestal, leakage into SUM at the corner's temperature), the sinc transfer, the
per-phase noise and the smallest detectable current. The `model` bench (CI, every corner)
takes its parameters from block simulations of the extracted core and the listed cells at
that corner and from the noise bench's .noise runs, which it makes at the same corner, writes them to `model_parameters.toml` in its run folder, and runs the 100 nA
full-scale frame on the transistors beside it; `python3 -m model FILE` gives the same
figures from any parameter file:

<!-- table model: begin -->
| parameter or figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| C_f of C1 / C10 in the core (pF) | 0.6694 / 6.682 | 0.7356 / 7.344 | 0.6032 / 6.02 | 0.6032 / 6.02 |
| the same, bench copy of the array (pF) | 0.6668 / 6.668 | 0.7329 / 7.329 | 0.6005 / 6.005 | 0.6005 / 6.005 |
| k = C_in / C_f, 10 nA / 100 nA range | 3.712 / 0.3808 | 3.385 / 0.3471 | 4.103 / 0.4213 | 4.163 / 0.4272 |
| OTA A0, harmonic mean of 0.8, 1.55 and 2.3 V (dB) | 99.5 | 98.8 | 99.5 | 98.5 |
| OTA g_m (uS) | 188.5 | 210.6 | 170.6 | 162.7 |
| C_L + C_f at the OTA output, 100 nA range (pF) | 11.59 | 12.6 | 10.62 | 10.54 |
| ramp term at 100 nA (mV) | 1.27 | 1.1 | 1.47 | 1.54 |
| reset injection Q_inj (fC) | 1.03 | 0.976 | 1.03 | 0.963 |
| S/H pedestal Q_ped at full scale (fC) | -0.071 | -0.1 | -0.1 | -0.082 |
| hold capacitance (pF) | 2.021 | 2.221 | 1.822 | 1.822 |
| current into SUM besides the dark current (pA) | 2.97 | 2.08 | 6.54 | 3.53 |
| loop noise bandwidth f_cl, 10 nA range (kHz) | 1166 | 1312 | 1039 | 1001 |
| OTA white noise (nV/sqrt(Hz)) / 1/f corner (Hz) | 15.56 / 2.817e+04 | 13.13 / 3.259e+04 | 17.8 / 2.433e+04 | 18.34 / 2.723e+04 |
| T, RST falling to SH falling at the gates (us) | 100 | 100 | 100 | 100 |
| model: 100 nA full scale (V) | 1.4951 | 1.3605 | 1.6598 | 1.6598 |
| transistors: 100 nA full scale (V) | 1.4963 | 1.3614 | 1.6612 | 1.6611 |
| model: 10 nA full scale (V) | 1.4907 | 1.3567 | 1.6579 | 1.6573 |
| model: dark output, 10 nA range (mV) | 1.06 | 0.998 | 0.566 | 0.967 |

*Generated by `scripts/datasheet_tables.py` (`make datasheet`) from the `model` bench (model; the frame: extracted) in signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b.*
<!-- table model: end -->

The model's 100 nA full scale against the transistors' is the row model_agreement (corner
table). The current into SUM is what the simulator gives the photodiode's junction and the
off switches, ngspice's minimum junction conductance included. The C_f in the core carries
the extracted strays across each bank, which the bench copy of the array lacks.

## Block figures

The leaf blocks are judged in place by the channel's rows. Their own decks
(`benches/blocks/`, `make block`) run outside CI; the figures that this datasheet relies
on come from recorded runs in the document Recorded runs:

- each block's shortest deck at the crossings of the specification's ranges (slow and
  cold, fast and hot at the low rail, passives against transistors), with every block's
  share of the budgets held as a row, the driver rail's level, droop, residual, phase
  margin and current and the level shifter's node excursions among them: section
  Crossings (`make crossings`);
- the S/H pedestal, its change over the input range and its droop over 30 mismatch
  samples at each corner: section Mismatch, S/H pedestal over 30 seeds (`make sh-mismatch`);
- the level shifter's power-up state over 30 mismatch samples at each corner: section
  Mismatch, Level shifter power-up over 30 seeds (`make lvlshift-powerup`);
- the buffer's N/P handover step and residual over 30 mismatch samples: section
  Mismatch, Buffer handover over 30 seeds (`make buffer-mismatch`).

Every device against its rating, from the row `stress` in CI (worst of a clean and an
over-range frame):

<!-- table supply: begin -->
| device stress | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| largest V_GS or V_GD of a 3.3 V device (V) | 3.138 | 3.036 | 3.215 | 3.018 |
| largest V_GS or V_GD of a 1.2 V device (V) | 1.213 | 1.108 | 1.328 | 1.099 |

*Generated by `scripts/datasheet_tables.py` (`make datasheet`) from the `stress` bench (extracted) in signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b.*
<!-- table supply: end -->

## The drawn channel

![the assembled channel](channel_layout.png)

*The assembled channel, drawn by `layout/channel.py` from the eight drawn cells (picture:
`make layout-png`).*

Every cell is drawn by its own script in `layout/` on `layout/kit.py` (the kit's PCells at
coordinates, straight wires drawn by the script, no router), checked alone by its own
configuration `signoff/CELL.toml` (DRC on the kit's KLayout deck, LVS, extraction and one
row on the cell alone), and extracted in every channel deck. `layout/channel.py` places
them: the core in the middle, the bias cell, standby cell and driver rail in a row below
it with their pins facing up into a channel of Metal2 tracks, the core's three level
shifters at its upper left, the buffer at its right with the S/H under it and the S/H's
shifter under that. VSS and VDD are rings (Metal4 sides, Metal5 top and bottom), VDRV
and VDDD straps; the pins stand on the left edge in the order of the ports. IN runs
straight to SUM on Metal2 between VSS lines, over a Metal1 and under a Metal3 VSS plane.
Each gate pair runs alike with a VSS line between pairs. The same script writes the
channel's LEF abstract (CLASS BLOCK, each pin on its own net's metal, the rest under OBS),
which `signoff/channel_top.toml` checks with the channel's DRC, LVS and its frame on the
whole channel extracted as one netlist. The wiring between the cells that the channel
decks estimate (`spice/channel.spice`) is taken from that extraction.

| cell | script | area (um2) | wiring (fF) | own row, worst of the four corners |
|---|---|---|---|---|
| `ctia` | `ctia.py` | 34217 | 659.3 | OTA phase margin in reset 70.29 deg (at least 55) |
| `bias` | `bias.py` | 2347 | 78.7 | unit current 1.0003 uA (0.99 to 1.01) |
| `sh` | `sh.py` | 1828 | 20.0 | pedestal on 2 pF 0.068 mV (at most 1) |
| `buffer` | `buffer.py` | 20980 | 654.0 | phase margin on 5 pF 78.44 deg (at least 55) |
| `lvinv` | `lvinv.py` | 21.9 | 1.2 | output with VDDD at 0 1e-4 mV (at most 100) |
| `vdrv` | `vdrv.py` | 20478 | 380.6 | loop phase margin 75.68 deg (at least 55) |
| `lvlshift` | `lvlshift.py` | 572 | 26.0 | OUT and OUT_B skew 110 ps (at most 120) |
| `standby` | `standby.py` | 2054 | 89.2 | keep-alive current 4.16 nA (4 to 6) |
| `channel` (assembled) | `channel.py` | 180808 | 2668 | frame's full-scale error, one netlist, 0.558 % (at most 2) |

*Extracted layouts: each configuration `signoff/CELL.toml` (the assembled channel
`signoff/channel_top.toml`) in CI (.ci/run on a clean clone) at commit 6597c3b; every one
DRC 0 errors and an LVS match, the channel's LEF passed signoff's lef check. Wiring is
Magic's capacitance; about 320 fF of the driver rail's sits on its resistor bodies, which
Magic extracts as floating nets and which load nothing.*

Matching in the leaves: the buffer's input pairs common-centroid (P pair and current
switch SABBAS over SBAABS, N pair ABBA) with end dummies; the bias mirrors in rows with
end dummies, each cascode over its unit; the S/H's switches each beside its half-width
dummy; the level shifter's latch drawn as mirror halves; the driver rail's pair and mirror
ABBA with end dummies and its divider as equal rhigh segments with a dummy at each end.

![the CTIA core](ctia_layout.png)

*The core `ctia`, 162 x 211 um, drawn by `layout/ctia.py`.*

`layout/ctia.py` places the kit's PCells and draws the wiring itself: the OTA at the
bottom, the row of switches and the clamp above it, the 7 x 5 capacitor array on top. In
the array C1 sits at the centre with dummies on its four sides, C10's ten units around it
point-symmetric, a ring of dummies outside, every dummy on VSS, and each active unit
reached by the same TopMetal2 strap. SUM runs on Metal2 between two VSS lines over a
Metal1 VSS plane. The switch gates run on Metal5 in pairs (rst and rst_b, s1 and s1_b,
s10 and s10_b) with a VSS line between pairs, so an edge of one phase does not kick
another phase's idle line. The OTA's input pair, fold sources and mirror are common-centroid with
end dummies.

`signoff run signoff/ctia.toml` (CI) gives DRC 0 errors on the kit's KLayout deck, an LVS
match and the extraction (capacitance only); its rows (phase margin
of the core alone in reset, the stray across C1 and the reset gates' imbalance) are in the
corner table above. The stray includes Magic's 1.24 fF plate-to-plate fringe of the C1
unit itself, which every unit has alike.

## The sequencer's logic

`rtl/sequencer.sv` runs in every channel deck through ngspice's d_cosim (Verilator), and
on its own in Icarus and through the kit's OpenROAD flow (figures in the table below):

- **Self-checking bench** (`tb/sequencer_tb.sv`, bench `logic`): a reference model of the
  frame written from the frame table above, every output compared twice a cycle while
  RST_N is asserted at each of the 115 cycle positions (held 1 to 4 cycles, and pulses
  shorter than a cycle), RANGE changes and one-cycle RANGE pulses at each of them, and
  seeded random RST_N and RANGE. Besides the model it checks the safe state, SEL1 and SEL10
  never both high, a change of bank through a whole cycle with both low, T = 100 cycles,
  READ one cycle long, no READ in the first frame, and RNG_Q at READ equal to the bank the
  frame integrated on.
- **Reset test** (`tb/sequencer_reset_tb.sv`): every flop starts unknown; RST_N low from
  the start, and RST_N falling after ten cycles on unknown state; every output bit
  sampled every cycle from then on through three frames.
- **OpenROAD** (`flow/run.sh`, the kit's stock flow, platform ihp-sg13g2): slow
  (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5 % derate, timed one corner a
  session on the routed design with the flow's last extraction. The slow Liberty (1.08 V,
  125 C) lies beyond the logic's hot end and the fast one (1.32 V, -40 C) at its cold, fast
  end, so the two bound the logic's range.

<!-- table logic: begin -->
| figure | value |
|---|---|
| self-checking bench: checks / frames | 1558740 / 969 |
| self-checking bench: READs / changes of bank | 499 / 475 |
| self-checking bench: failed checks | 0 |
| reset test: output samples / unknown | 1433 / 0 |
| flow: routing violations and unrouted nets | 0 |
| flow: worst slack, slow / fast corner (ns) | 0.381 / 0.131 |

*Generated by `scripts/datasheet_tables.py` (`make datasheet`) from the `logic` and `flow` benches (RTL and flow) in signoff run on every configuration in CI (.ci/run on a clean clone) at commit 6597c3b.*
<!-- table logic: end -->

## Power-down

The channel is powered down by taking its bias away. Enter in this order, and leave in
the reverse one:

1. RST_N low (the sequencer's reset is asynchronous: RST and SH close, SEL1 and SEL10
   open, READ stays low);
2. IBIAS off;
3. VDDD may go off after RST_N.

VREF stays at 2.3 V and VDD at 3.0 to 3.6 V: with VREF at 0 and VDD up the OTA's and the
driver rail's input devices would see VDD. The state may last any time, with 0 to 1 uA
of photocurrent (1000 % of the 100 nA range's full scale).

| item | how it is held |
|---|---|
| bias | the cell `standby` feeds about 5 nA into IBIAS (4.2 to 5.5 nA over the corners, block deck), so the channel runs at about 1/400 of its bias and no node rests on leakage; biased, it adds 0.25 % to IBIAS |
| photocurrent | a detector on VBN switches a two-diode sink onto CTIA_OUT below about 200 nA on the IBIAS pin (176 to 256 nA); it carries 1 uA at 1.44 to 1.83 V, and the closed reset and S/H switches and the live buffer hold SUM, HOLD and OUT there too |
| switch gates | the driver rail without bias: its clamp, one body-biased threshold below VDD (1.95 to 2.10 V at VDD 3.0 V, 2.47 to 2.61 V at 3.6 V), keeps the reset and S/H switches closed |

Figures of the cell alone are from its block deck (`make block B=blk_standby`, schematic,
the four corners and four crossings). The rows on the whole channel (extracted core) are
in the table of section Results at every corner:

- stress_powerdown and stress_powerdown_lv: every device's voltages at DC operating points
  (photocurrent 0 and 1 uA, VDDD on and off) at VDD 3.0 and 3.6 V;
- powerdown_inside_rails: SUM, CTIA_OUT, HOLD and OUT inside VSS and VDD (no junction
  forward-biased);
- powerdown_shunt_shift: the operating point does not rest on the benches' 1e15 Ohm from
  every node (it is taken again at 1e17 Ohm);
- standby_current and standby_current_vddd: from VDD and VDDD, 50 us after IBIAS stops, at
  3.6 V;
- wake_fs_error: IBIAS steps on, RST_N is released 5 us later, and the first frame with
  READ (frame 1, 232.8 us after IBIAS) reads full scale within the row function's limit.

## Limitations

- **A stopped clock.** With CLK stopped the sequencer holds its phase: in integrate or hold
  the CTIA keeps integrating the photocurrent and clips at its output's low end, and the
  held value goes stale. The channel recovers at the next reset once CLK runs again. Keep
  CLK running, or hold RST_N low while it is stopped (the safe state keeps the reset
  switch closed).
- **Over-range.** A photocurrent above full scale clips CTIA_OUT; the anti-saturation
  clamp in the core (an NMOS from SUM to CTIA_OUT, gate on VBN) keeps the loop closed, so
  SUM stays near VREF (at most 2.31 V) and the next frame after 150 % or 1000 % of full
  scale reads within 0.0034 % FS of a clean one (`make overrange`, every corner and 3.6 V;
  document Recorded runs). A clipped frame's own READ is not a measurement; the channel
  gives no over-range flag.
- **Device ratings.** The rows stress and stress_powerdown hold the largest gate-source
  and gate-drain voltage of every 3.3 V device to 3.3 V and of every 1.2 V device to
  1.65 V (SG13G2 Process Specification, sections 2.1, 2.4 and 2.5) over a wake-up, a
  clean frame and an over-range frame, and powered down, at every corner, 3.6 V
  included. The 3.3 V rating is stated for HV-NMOS at L >= 0.6 um and HV-PMOS at
  L >= 0.5 um; every 3.3 V device is drawn at least that long, and both benches fail on
  a shorter one. Power-up itself (VDD ramping) is the row powerup_fs_error's and the
  recorded run's (`make powerup`); its device voltages are not held by a row.
- **Noise** figures are estimates from .noise summed over the phases, not a periodic
  noise analysis.
- **Range change.** A change of RANGE lands in the frame whose cycle 0 follows the
  synchroniser; read RNG_Q with READ rather than assuming which frame took it.
