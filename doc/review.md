# Review table

Each finding of the plan's design review (Neclume channel: design review of the plan,
DR-1 to DR-13) with the test or run that covers it and its state now. "Covered" means
the named run exists and runs in CI at every corner of the locked limits unless stated;
the figures it gives stand in the README's results table and, where unmet, in
`signoff/pending`. "Later" names the step of the plan (architecture, section Order) that
brings the run.

| finding | run that covers it | state |
|---|---|---|
| DR-1 noise bench operating point and bench artefacts | `noise` (command bench): integrate operating point from a noiseless 1 GOhm across C_f, prints `int_ctia_out_v`, `int_sum_v`; current noise only analytic through (T/C_f)^2 sinc^2; S/H term from the S/H switch's own generators. `ota_loop` prints V(CTIA_OUT) and V(SUM) at both integrate operating points. | covered, except the recorded check that the estimate moves by < 1% when the DC part or the .noise start frequency changes: later (step 2), listed in `signoff/pending` |
| DR-2 OTA release sample counted twice | `noise`: the OTA counted once through \|(1+k) - k e^(-j2 pi f T)\|^2, the reset term only from generators quiet after release (reset switch, VREF source), k measured on the circuit and printed with each term | covered; the seeded-PWL white-noise check over 100 frames: later (step 2), pending |
| DR-3 model took C_in from the OTA alone | the model prints its per-phase noise terms beside the noise bench's | later (step 3, the model); pending |
| DR-4 OTA stability in reset worst at the lightest load | `ota_loop`: pm_reset_deg is the worst of no bank, C1 and C10 in reset (each printed); reset Ron and series Ron targets in the switch cells' headers | covered |
| DR-5 buffer N/P handover inside the signal range | `buf_loop`: worst phase margin over input 0.6 to 2.35 V (each level printed); input devices >= 150 um2 (buffer cell header) | covered for the phase margin; `make inl-mismatch` and the 30-seed unity-gain DC sweep: later (step 2), pending |
| DR-6 over-range, hold overshoot, stopped clock | bench photodiode with its forward junction (every channel deck); INL levels out of order (60, 2, 100, 20, 80, 40 %) in `inl` | covered in the benches; the `overrange` deck: later (step 2), pending; a stopped clock is a datasheet limitation (datasheet: step 3) |
| DR-7 corners missed the linearity worst case | every row at ss_hot (the locked corners) | covered |
| DR-8 every-corner function row's margin | `frame`: fs_error_pct against 1.5 V (typical row) and gain_error_pct against I*T/C_f with the corner's C_f measured in the same deck on a bench copy of `cap_array` | covered |
| DR-9 power-up, reset and range changes | sequencer: safe state under RST_N with READ low, no READ in the first frame after RST_N, RANGE synchronised and taken at cycle 0, RNG_Q (rtl/sequencer.sv); level shifters power up with OUT = 0 and the reset and S/H phases pass `lvinv` so that both switches power up closed | the logic's behaviour is built; the `powerup` deck and the logic bench that steps RST_N and RANGE through all 115 cycle positions: later (steps 2 and 3), pending |
| DR-10 range ratio: finite-gm ramp error | deselected bank shorted to CTIA_OUT (ctia cell); `ratio` without mismatch at tt is printed by `signoff sim ... ratio --samples 0` | covered for the topology; the doubled-IBIAS check (< 0.05 %) and the model's ramp term: later, pending |
| DR-11 leakage targets | `dark` at both hot corners (ff_hot, ss_hot); `noise` prints the DC current into SUM at the integrate operating point (`i_sum_pa`) | covered; the model's leakage parameter from a switch-cell bench: later (step 3), pending |
| DR-12 INL normalised by the fitted swing | `inl`: residual over min(1.5 V, fitted swing) | covered |
| DR-13 CI time rests on an unmeasured frame cost | one frame timed at tt on one core, and each bench's run time, in the README; the CI log | covered |

## Second review of the plan (cases read from the plan)

| case | state |
|---|---|
| 1. The assembled CTIA core is never extracted, so its critical wiring (SUM to CTIA_OUT, RST to SUM) is in no row | held for the plan: with only leaves drawn and ideal parent wiring, 8 fF between SUM and CTIA_OUT would take the ratio to 9.89 and 5 fF from RST to SUM would add 27 mV of dark output unseen. Nothing is drawn yet (layout is step 2), so the rule goes into the layout step's description: the CTIA core (`ota`, `sw_rst`, four `sw_rng`, `cap_array` and their wiring) is drawn, checked and extracted as one cell and that extracted netlist replaces its leaves in every channel deck. Listed in `signoff/pending` under `ctia_core_extracted`. Until then the ctia schematic carries the estimates: 1 fF SUM to CTIA_OUT, bank top-plate routes shielded to VSS (no stray across C_f). |
