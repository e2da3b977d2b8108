Design review
=============

The channel's one review table: each finding of the design review of the plan (DR-1 to
DR-13), of the second review of the plan (case 1), of the review of the layout plan (LR-1
to LR-4) and of the review of the first landing (R-1 to R-3), and each finding of later
work (L-1 on), with its severity, the fix or the reason for none, and the test or run
that covers it. "CI" is ``make check``: ``signoff run`` on the channel's configuration
(every row at the four locked corners, on the extracted core) and on the core's own.
Recorded runs are make targets outside CI, their figures in the document Recorded runs.

Severity: high, a row or the function could fail on silicon; medium, a figure or a
check could be wrong; low, a document or a margin.

.. list-table::
   :header-rows: 1
   :widths: 24 8 38 30

   * - Case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - DR-1 Noise bench: the integrate operating point sat on a rail through a 1 TOhm DC
       path, and the bench's own parts added noise
     - medium
     - Noiseless DC path across C_f (100 MOhm, noisy=0); current noise only analytic
       through (T/C_f)^2 sinc^2; the S/H term from its own switch's generators; k read at
       30 kHz, clear of the DC path's pole (L-1)
     - CI: ``noise`` prints the integrate operating point (``int_ctia_out_v``,
       ``int_sum_v``); recorded: ``make noise-checks`` (1e8 / 1e9 Ohm, 0.1 / 1 Hz),
       spread 0.32 % at tt and 0.34 % at ff_hot (extracted core, after L-6)
   * - DR-2 Noise method counted the OTA's release sample twice
     - medium
     - The OTA once, through abs((1+k) - k exp(-j 2 pi f T))^2; the reset term only from
       sources quiet after release; k measured on the circuit
     - CI: ``noise`` prints k and each term; recorded: ``make vref-noise``, seeded white
       noise in series with VREF over 100 frames: 27.5 uV at READ against 20.7 uV for
       the VREF reset term alone, 28.4 uV with its integrate-state term, which the noise
       bench now adds (L-4; extracted core)
   * - DR-3 The model took C_in from the OTA alone
     - medium
     - The model uses 1 + k measured on the CTIA (|V(CTIA_OUT)/V(VREF)| at 30 kHz in
       integrate, photodiode and loads attached), and C_f measured in the core with its
       strays
     - CI: ``model`` at every corner prints k of each range, each of its noise terms
       beside the ``noise`` bench's, and the reset term kT(C_in + C_f)/C_f^2 that the
       measured 1 + k gives (171 uV at tt, against 139 uV frozen on SUM); row
       model_agreement
   * - DR-4 OTA stability in reset is worst at the lightest load
     - high
     - pm_reset_deg is the worst of no bank, C1 and C10; reset Ron <= 10 kOhm, series
       Ron <= 5 kOhm
     - CI: ``ota_loop`` (rows pm_ota_*) and ``core_loop`` on the core alone (row
       pm_core_reset), each state printed, extracted core
   * - DR-5 Buffer: the N/P input-pair handover lies inside the signal range
     - medium
     - Input devices >= 150 um2; phase margin taken at the worst input level
     - CI: ``buf_loop`` (row pm_buffer); recorded: ``make inl-mismatch``, worst INL
       0.037 % FS over 10 seeds at tt (extracted core), and ``make buffer-mismatch``, handover step sigma
       0.80 to 0.91 mV over 30 seeds a corner
   * - DR-6 Over-range, hold-phase overshoot and a stopped clock leave virtual ground
     - high
     - Bench photodiode with its forward junction; INL levels out of order; reset
       recovery from clipping; a stopped clock is a datasheet limitation. See L-2 for what
       the over-range run found
     - Recorded: ``make overrange`` at every corner and at 3.6 V (L-2)
   * - DR-7 Three corners missed the linearity worst case
     - high
     - Fourth corner ss_hot in the locked limits
     - CI: every row at ss_hot
   * - DR-8 The every-corner function row had ~1 % of margin from the MIM spread alone
     - medium
     - Row function against I*T/C_f with the corner's own C_f
     - CI: ``frame`` (fs_error_pct, gain_error_pct) with its bench copy of the array
   * - DR-9 Power-up, reset and range changes were unchecked
     - high
     - Level shifters power up in the safe state; READ low in the safe state and the
       first frame after RST_N; RNG_Q gives the range of the frame read
     - CI: ``powerup`` (project row powerup_fs_error, every corner); recorded: ``make
       powerup``, the safe state held to 65 uV through the ramps (extracted core); CI:
       ``logic`` (rows logic_bench, logic_reset), RST_N and RANGE at each of the 115
       cycle positions against a reference model of the frame, every output every cycle,
       and the reset test with every flop unknown; the logic fault (break before make
       lost at one edge) is caught
   * - DR-10 Range ratio: the finite-gm ramp error was missing from the budget
     - high
     - A deselected bank is shorted to CTIA_OUT; the model carries the ramp term
     - CI: ``ratio`` (row range_ratio, 30 seeds); ``model`` prints the ramp term of the
       100 nA full scale (``ramp100_mv``); recorded: ``make ratio-ibias``, the
       ratio moves by 0.025 to 0.035 % with IBIAS doubled (limit 0.05 %; extracted core)
   * - DR-11 Leakage targets were inconsistent
     - low
     - Signal-dependent leakage <= 2 pA, total into SUM <= 10 pA at 85 C
     - CI: ``dark`` at both hot corners; ``model`` takes its leakage from the core with
       SUM held at VREF (photodiode junction and switches) and prints its dark output
       (1.18 mV at tt, the ``dark`` bench 1.18 mV); recorded: ``make crossings`` (switch leakage
       shares), ``make dark-mismatch``, worst 1.24 mV at tt and 1.26 mV at ff_hot over 30
       seeds (extracted core)
   * - DR-12 INL normalised by the fitted swing is lenient at the fast corner
     - low
     - Divide by min(1.5 V, fitted swing)
     - CI: ``inl``
   * - DR-13 CI time rested on an unmeasured frame cost
     - medium
     - RST_N low for a few cycles instead of a discarded frame; each bench's time recorded
     - The CI log; the README's results name the run and its time
   * - Second review, case 1: the assembled CTIA core was never extracted
     - high
     - The core is drawn, checked and extracted as one cell, ``ctia``, and its extracted
       netlist stands in every channel deck
     - CI: the core's configuration (DRC, LVS, extraction); every channel row on the
       extracted core
   * - LR-1 The stray budget left out C1's own top plate, and the placement forced large
       strays onto it
     - high
     - The inner dummies at the middle of each side of C1, every dummy on VSS, top-plate
       routes on TopMetal2 that never cross the other bank; the budget counts SUM and T1
       against CTIA_OUT and T10, at most 3 fF; the off switch's A metal kept off its B
       metal
     - CI: ``strays`` on the extracted core (project rows core_stray_c1, 2.66 fF, and
       core_rst_imbalance, 0.34 fF); row range_ratio on the extracted core
   * - LR-2 The noise bench could not find the OTA or the reset switch in the extracted
       core
     - high
     - ``noise`` finds them by their terminals in the simulated netlist and checks their
       total gate width against the schematic's (1 %)
     - CI: ``noise`` on the extracted core prints the device counts beside the terms
   * - LR-3 ``frame`` and ``noise`` lost their bench copy of the array
     - high
     - Both include the array's file themselves
     - CI: ``frame`` and ``noise`` on the extracted core
   * - LR-4 The phase-margin rows would never see the extracted core
     - high
     - ``ctia`` has the port OTA_O, joined to CTIA_OUT in the channel; the loop benches
       probe between the two; the generated probe copy is gone
     - CI: ``ota_loop`` and ``core_loop`` on the extracted core
   * - R-1 The review table stood in another file than the one the specification names
     - low
     - This table; the documents moved to ``doc/``
     - This document
   * - R-2 ``buf_loop``'s operating point converged at some input levels only through
       ngspice's transient fallback
     - medium
     - The cause was the buffer's current-switch mirror (L-5), mended in the circuit
     - CI: ``buf_loop`` with no fallback note at any corner
   * - R-3 The drawn cells' headers carried per-corner figures that go stale once the core
       is extracted
     - low
     - Dropped from ``ctia``, ``ota``, ``sw_rst``, ``sw_rng`` and ``cap_array``, then from
       ``bias``, ``sh``, ``buffer`` and ``lvlshift``; the reasons stay beside the devices,
       the figures in the datasheet
     - The cells; the datasheet's section Block figures
   * - L-1 The noise bench's integrate operating point failed at ss_cold on the extracted
       core, and ngspice's transient fallback, not settled through 1 GOhm, gave 36.5 mV
     - medium
     - 100 MOhm DC path; k read at 30 kHz; 1e15 Ohm from every node to ground (rshunt)
       for the reset state's operating point once the clamp was in; a transient operating
       point fails the run
     - CI: ``noise`` at every corner
   * - L-2 Over-range: after a clipped frame the reset does not recover in time, and the
       devices on SUM see more than the kit's rating
     - high
     - An anti-saturation clamp in the core: an NMOS from SUM to CTIA_OUT, gate on VBN,
       w 1 um, l 2 um; it conducts once CTIA_OUT falls to about 0.15 V, so the loop never
       opens. Before it (schematic): the 2 % frame after 1000 % was 8.8 to 18.2 % FS off
       and S1's PMOS saw 4.12 V at 3.6 V; after it: within 0.0034 % FS after 150 % and
       1000 %, recovery 3.6 to 4.1 us of the 5 us reset, V(SUM) at most 2.31 V, no device
       above its clean-frame voltage; INL and dark output unchanged
     - Recorded: ``make overrange``
   * - L-3 At VDD = 3.6 V every switch gate and the level shifters see 3.6 V gate-source,
       above the 3.3 V maximum of the kit's process specification (sections HV-NMOS and
       HV-PMOS)
     - medium
     - None in the channel: the specification's rail reaches 3.6 V on its 3.3 V devices.
       Raised with the specification's owner in the closing note of this step
     - Recorded: ``make overrange`` prints the clean frame's largest gate-source voltage
   * - L-6 The noise bench read the OTA's term 9 % low: its weight
       abs((1+k) - k exp(-j 2 pi f T))^2 swings with period 1/T in frequency and was
       sampled on the .noise grid of 20 points a decade
     - medium
     - The density interpolated onto 40 points a period up to 50/T, the weight's mean over
       a period above; the estimate rose from 208 to 216 uV at tt. The model's own OTA
       term, integrated the same way from its fitted density, showed the gap
     - ``tests/test_noise_sum.py`` (the bench's grid against the closed form); CI:
       ``model`` prints both OTA terms; recorded: ``make noise-checks`` again
   * - L-7 The model's full scale was compared with transistors whose feedback capacitance
       it did not know: a bench copy of the array lacks the extracted core's strays
       across each bank (2.7 fF on C1, 15 fF on C10)
     - low
     - C_f measured in the core (SUM held, CTIA_OUT driven); the copy's figure printed
       beside it
     - CI: ``model`` (``cf1_pf`` and ``cf1_array_pf``, row model_agreement)
