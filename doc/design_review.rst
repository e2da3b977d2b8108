Design review
=============

The channel's one review table: each finding of the design review of the plan (DR-1 to
DR-13), of the second review of the plan (case 1), of the review of the layout plan (LR-1
to LR-4), of the review of the first landing (R-1 to R-3), of the review of the third
landing (LD-1 to LD-8), of the plan for steps 4 to 6 (PR-1 to PR-5), of the review of the
fourth landing (LF-1 to LF-6) and of the power-down plan (PD-1 to PD-5), and each finding
of later work (L-1 on), with its severity, the fix or the reason for none, and the test or run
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
     - The model uses 1 + k measured on the CTIA (abs(V(CTIA_OUT)/V(VREF)) at 30 kHz in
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
     - Superseded by LD-3: the switch gates and the shifters on a driver rail of at most
       3.2 V
     - CI: row ``stress``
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
   * - LD-1 A level shifter's latch node went below VSS on every rising input; an idle
       shifter's output was kicked below VSS by another phase's line (3.425 V gate-source
       on ``xlr.xp1``, 3.484 V gate-drain on ``xl10.xt_n`` at tt)
     - high
     - Cross-coupled NMOS keepers hold each latch node until the other is down; both
       outputs from final inverters; the shifter's wells on its own rail; in the core a
       VSS line on Metal5 between the phases' gate-line pairs (L-8). Every shifter node
       within 39 mV of its rails, every gate line within 32 mV (block decks at the
       corners and crossings)
     - Recorded: ``make crossings`` (rows share_ls_excursion_above, _below,
       share_ls_lines_above, _below); CI: row ``stress``
   * - LD-2 No check could see a device over its rating
     - high
     - Project rows ``stress`` (largest abs(V_GS) and abs(V_GD) of every 3.3 V device, at
       most 3.3 V) and ``stress_lv`` (1.2 V devices, 1.65 V) over a clean frame, an
       over-range frame and both ranges, at every corner, naming the device in the log;
       ``overrange`` loses its clean-frame-relative count and is a plain deck again. Planted
       fault: the 100 nA range's shifter wired to VDD (3.63 V at ff_hot, caught)
     - CI: ``stress`` at every corner; fault ``tests/faults/shifter_on_vdd.patch``
   * - LD-3 At 3.6 V every rail-to-rail gate was over 3.3 V
     - high
     - A driver rail ``vdrv``: VDRV = 1.356 VREF (3.11 V) from a PMOS pass mirrored off a
       diode, default on, 15 pF; the shifters' high side and every switch gate on it; at the
       low rail it follows VDD (at most 91 mV below). The switches keep their drive at
       3.0 V (reset Ron at most 8.1 kOhm, series range Ron at most 3.9 kOhm). The row
       ``stress`` holds at ff_hot, so ``device_rating_3v6`` leaves the pending list
     - CI: ``stress`` at ff_hot; recorded: ``make crossings`` (the rail's level, low-rail
       margin, phase margin, current)
   * - LD-4 The noise estimate took the OTA's release sample from the integrate loop
     - medium
     - The OTA's reset-state generators in the frozen term, its integrate-state density
       at READ with the DC path divided out, the cross-term below 10/T; the model alike.
       At tt the OTA's term rises from 136.9 to 188.8 uV and the estimate from 215.7 to
       251.8 uV (stretch 300 uV still met); every corner within 600 uV
     - Recorded: ``make ota-noise``, a seeded transient of the OTA's noise over 200 frames:
       186.3 uV against 180.9 uV (new) and 133.5 uV (former), standard error 5 %; CI:
       ``noise`` and ``model`` at every corner
   * - LD-5 The core's stray rows passed on a lost net
     - medium
     - ``strays`` fails when a named net is missing or no capacitor touches it
     - ``tests/test_strays.py`` (a netlist without T1); CI: ``signoff/ctia.toml``
   * - LD-6 Command benches and recorded runs could carry a stale figure
     - medium
     - Fresh measure names and one-frame windows in the command benches' loops, and a
       failed measure fails the run; a recorded run with a non-zero exit or a missing log,
       time or folder is marked failed
     - ``tests/test_command.py``, ``tests/test_vref_noise.py``,
       ``tests/test_recorded_runs.py``
   * - LD-7 Figures in the documents with no run behind them
     - low
     - ``make sh-mismatch`` and ``make lvlshift-powerup`` with recorded sections (the
       shifter's power-up figure in the datasheet was 33 mV; the run gave 36.3 mV on the
       former shifter); the datasheet's tables and the README's table of results written by
       ``make datasheet`` from the CI run it names; block figures from block decks outside
       any recorded run left the datasheet
     - ``make datasheet`` after CI; ``tests/test_datasheet_tables.py``,
       ``tests/test_corner_table.py``
   * - LD-8 Four model parameters were typed in
     - low
     - T measured between the reset and S/H gate edges at the corner; the photodiode's
       dark current law and the VREF source's R and C read from the fixture
     - CI: ``model`` (``frame_tint_us``); ``tests/test_fixture.py``
   * - PR-1 Long mode: dark current and leakage take the full-scale row to its bound
     - high
     - Planned for step 6 (gain from two photocurrents, dark offset apart, OTA and S/H
       ranges to 0.57 V); not built in this step
     - Step 6: the long mode's function row
   * - PR-2 Long mode: the INL budget's leakage share does not close
     - medium
     - Planned for step 6 (a 0.2 pA leakage target over 0.58 to 2.3 V at 85 C); not built
     - Step 6: the leakage sweep and ``make inl-long``
   * - PR-3 CI time of the long mode
     - low
     - Planned for step 6 (one deck a bank in CI, INL recorded); not built
     - Step 6: the CI time
   * - PR-4 The driver rail's decoupling could not hold two shifters on one edge
     - medium
     - 15 pF in ``vdrv``, the frame unchanged: one shifter edge draws 0.37 to 0.61 pC with
       its switch load, the two at cycle 0 0.62 to 0.89 pC; droop at most 64 mV, back
       within 0.03 mV before the release and hold edges
     - Recorded: ``make crossings`` (share_vdrv_droop, share_vdrv_residual)
   * - PR-5 CDS: the S/H tracks again on the edge where the ADC samples
     - medium
     - Planned for step 6 (track again at cycle 10); not built
     - Step 6: the CDS function row and the logic bench
   * - LF-1 Power-down was over the ratings: with IBIAS absent the driver rail's default-on
       path took VDRV to 3.597 V at ff_hot, and 100 nA of photocurrent floated SUM,
       CTIA_OUT and HOLD to 3.80 V, forward-biasing drain-to-well junctions
     - high
     - A defined power-down state (RST_N low, then IBIAS off; VREF kept). The default-on
       path is gone: without bias the driver rail's clamp alone holds VDRV (2.47 to 2.61 V
       at VDD 3.6 V, 1.95 to 2.10 V at 3.0 V). A new cell ``standby``: a keep-alive of 4.2
       to 5.6 nA into IBIAS runs the channel at about 1/400 of its bias, so no node rests
       on leakage; a detector on VBN switches a two-diode sink onto CTIA_OUT that carries
       up to 1 uA at 1.44 to 1.83 V. Largest device voltage powered down 3.077 V (ff_hot,
       3.6 V); SUM, CTIA_OUT, HOLD and OUT at least 0.88 V inside the rails; 0.77 uA from
       VDD 50 us after IBIAS stops (ff_hot, 3.6 V); the first READ frame after waking
       within 0.58 % of I*T/C_f at tt
     - CI: ``powerdown`` (rows ``stress_powerdown``, ``stress_powerdown_lv``,
       ``powerdown_inside_rails``, ``powerdown_shunt_shift``, at VDD 3.0 and 3.6 V),
       ``standby`` (``standby_current``, ``standby_current_vddd``), ``stress``
       (``wake_fs_error``, and the device voltages over the wake-up); block decks
       ``blk_standby``, ``blk_vdrv_pd`` at the corners and crossings
   * - LF-2 The noise sum leaves generators out
     - medium
     - Every generator of the four .noise readouts (frozen charge, CTIA_OUT at READ, HOLD,
       OUT) goes to one term, or to none where another readout counts it: the bias and
       standby cells with the OTA (frozen, READ, cross-term); new terms for the core's
       other devices (the closed range switch in series with C_f, 86.0 uV at tt, which the
       former sum had left out as "off"), the photodiode's series resistance (34.6 uV),
       the driver rail and shifters (2.3 uV), and the S/H's and buffer's generators frozen
       at release (60.9 uV); the photodiode's shot at READ left to the analytic current
       term, which counts it. The variance in no term is printed (``noise_left_out_uv``,
       0 at every corner) and fails the bench above 1 %. The estimate at tt goes from
       251.1 to 276.1 uV (ss_hot 333.8 uV); the model follows
     - CI: ``noise`` and ``model`` at every corner; tests/test_noise_sum.py (a made-up
       table with a generator of no block, every block's term at each readout)
   * - LF-3 An operating point by transient fallback in CI (``ratio`` at tt, seed 19)
     - medium
     - The seed-19 sample took no fallback in a run of all 30 samples at tt. The fallbacks
       at ff_hot were traced to a fold on gmin stepping's path (L-18), and every netlist
       change moved it to another deck or corner. Fix: every channel deck that runs a frame
       starts from the unpowered channel (the fixture's supplies, reference and bias ramp
       up over the first microsecond), so its operating point at t = 0 has every supply at
       0; the noise bench starts each state's operating point from the end of that
       state's own power-up transient; ``powerdown`` reaches its 1 uA points along
       photocurrent sweeps, its VDDD-off one from a second deck that starts at the VDDD-off
       solution. ``stress`` and ``powerdown`` fail on a fallback
     - CI: no fallback note in ``signoff run``'s log
   * - LF-4 Recorded runs from an older circuit
     - low
     - Planned for the release: every recorded run at one commit, after steps 5 and 6
       change the circuit again
     - The recorded sections' commits
   * - LF-5 The results table has figures with no unit
     - low
     - Each worst figure with its unit; "no corner" for the rows of benches without
       corners (logic, flow), in the README's table and the datasheet's corner table
     - ``make datasheet``; tests/test_corner_table.py
   * - LF-6 Switches, shifters and the driver rail's clamp were shorter than the rating's
       devices (HV-NMOS 0.6 um, HV-PMOS 0.5 um)
     - high
     - Every hv device at least that long: the reset, range and S/H switches and their
       dummies (widths re-sized: reset Ron at most 9.21 kOhm at ss_cold_3v6, series range
       Ron at most 4.32 kOhm at ss_hot, reset injection at most 0.14 fC, S/H pedestal at
       most 0.052 mV), the level shifter (W/L kept, one inverter re-balanced) and the
       clamp; the core's switches redrawn (DRC 0, LVS match, ``pm_core_reset`` 70.29 deg,
       strays 2.639 and 0.327 fF). ``stress`` and ``powerdown`` read every device's length
       from the netlist they simulate and, on a shorter one, name it and print the count
       (row ``device_length``, at most 0) in place of a simulation. Planted fault: the
       core's switch NMOS PCell left at 0.45 um, caught by that row
     - CI: ``stress`` (rows ``device_length`` and ``stress``), fault
       ``tests/faults/switch_nmos_short.patch``, ``tests/test_devices.py``; the core's
       configuration
   * - PD-1 A photocurrent path at VSS would put VDD across OTA and buffer devices
     - high
     - The sink holds CTIA_OUT (and SUM, HOLD, OUT through the closed switches and the
       live buffer) at 0.88 to 1.83 V, and the keep-alive keeps every bias line off its
       rail: no device with gate and drain at opposite rails (largest 3.077 V)
     - CI: ``powerdown`` (``stress_powerdown``, ``powerdown_inside_rails``)
   * - PD-2 "Or VDDD off" did not give the safe state
     - medium
     - The order of the datasheet's section Power-down: RST_N low first, then IBIAS;
       VDDD may go after; exit in reverse. The bench takes VDDD off by a DC sweep from
       the point with it on, so the shifters keep the state RST_N set
     - CI: ``powerdown`` (VDDD on and off at each point)
   * - PD-3 A transient cannot show a state that lasts any time
     - high
     - The ratings at DC operating points (a transient fallback fails the bench), at both
       shunts; with the keep-alive every node carries nA, and the largest move between
       1e15 and 1e17 Ohm is 51 mV (an amplifier node of the driver rail, ss_cold, 3.0 V)
     - CI: ``powerdown`` (``powerdown_shunt_shift``, at most 100 mV)
   * - PD-4 The wake row could not be taken as written
     - medium
     - IBIAS steps on, RST_N released 5 us later, frame 1 (the first with READ) judged;
       the time from IBIAS to that READ is 232.8 us
     - CI: ``stress`` (``wake_fs_error``, ``wake_read_us``)
   * - PD-5 Two driver-rail targets contradicted each other
     - medium
     - The step-4 floor with the bias present (82.9 to 91.2 mV below VDD at 3.0 V); the
       unbiased VDRV its own range, at least 1.5 V and at most 3.3 V (1.94 to 2.63 V)
     - Recorded: ``make crossings`` (``share_vdrv_pd_low``, ``share_vdrv_pd_peak``);
       CI: ``powerdown`` (``vdrv_min_v``, ``vdrv_max_v``)
   * - L-8 An idle gate line was kicked past its rail by another phase through the core's
       wiring: g_s1_b's fall took g_s10 to -0.18 V (5.1 fF), g_rst_b's rise took g_s1 75 mV
       above VDRV (3.8 fF)
     - medium
     - Final inverters of 3 um and 3.6 um on every shifter output; VSS lines between the
       phases' line pairs in the core (no phase-to-phase coupling left in the extraction)
     - Recorded: ``make crossings`` (``blk_vdrv`` with the extracted line capacitances)
   * - L-9 The channel decks' edge searches had no end, so a missing edge would find the
       next frame's
     - low
     - Every search ends at its frame's end (figures unchanged: dark at tt 1.181 mV)
     - CI: every channel deck
   * - L-10 The loop benches held the switch gates at VDD after the gates moved to VDRV
     - medium
     - ``ota_loop`` and ``core_loop`` take the gates' level from the vdrv cell
       (pm_ota_reset 76.39 deg, pm_core_reset 71.95 deg at ss_hot, as before)
     - CI: ``ota_loop``, ``core_loop``
   * - L-11 ``powerup`` measured the safe state's gates against VDD, no longer their rail
     - low
     - Against VDRV: at most 0.473 V at tt, while VDRV lags VDD early in the 20 us ramp
       (VDD about 1.2 V); SUM stays at 2.300 V
     - CI: ``powerup`` (row powerup_fs_error); recorded: ``make powerup``
   * - L-12 With the driver rail the static decks of ``noise`` and ``model``, and ``frame``
       in CI, had no operating point at ss_cold (gmin and source stepping failed; SUM at
       1.93 V after the transient fallback in ``noise``); one mismatch sample of the S/H
       deck at ss_hot took VBN to -3e17 V
     - medium
     - Starting guesses for VDRV (``.nodeset``) in ``noise`` and ``model``; in the channel
       decks' fixture and the S/H deck 1e15 Ohm from every node to ground (``rshunt``, as
       the noise bench had), since starting guesses there mended one case and broke
       another (a mismatch sample of ``ratio`` at tt). A fallback still fails the
       project's command benches. Open: in ``ratio`` at tt one sample of 30 (seed 19)
       still reaches its operating point only through ngspice's transient fallback, which
       signoff accepts; its ratio lies inside the others' spread
     - CI: every channel deck at every corner; recorded: ``make sh-mismatch``
   * - L-13 Generators in no term of the noise estimate: at tt the bias cell (23.6 uV
       frozen, 15.2 uV at READ), the photodiode's own junction (34.3 / 6.2 uV), the driver
       rail (6.6 / 3.0 uV), and the S/H's and buffer's generators seen at CTIA_OUT in the
       frozen readout (44 and 41 uV); the frozen readout above 20 MHz reads about 2 % of the
       OTA's frozen term high
     - low
     - Mended with LF-2: every generator is in one term. The frozen readout's band above
       20 MHz is still counted as it is
     - CI: ``noise`` at every corner
   * - L-14 The extracted core gives the reset switch's dummy PMOS (source and drain on
       SUM) a junction of 13.9 um2 and 122.5 um of perimeter, where its drawn diffusion is
       far smaller (13.5 um2 before the longer switches)
     - medium
     - None yet: the extraction may overstate SUM's junction leakage and capacitance in
       every channel deck (the dark and noise rows read it as it stands). The drawn
       leaves show the same kind of junction on dummies whose terminals are all on a rail
       (L-21); on SUM it is not yet read against the drawing. Open: pending row
       ``extraction_sum_junction``
     - ``signoff extract signoff/ctia.toml ctia`` (the netlist's as/ps on that device)
   * - L-15 A fresh operating point of the standby block deck at 2 uA found a false
       solution at ss_hot (VBN at 5.6e16 V)
     - low
     - The deck takes its biased figures from the last point of its IBIAS sweep, a
       continuation; the channel decks start from their own operating point, which no
       row showed false
     - ``make block B=blk_standby`` at every corner and crossing
   * - L-16 A note on ngspice's standard error landed inside a printed figure of a
       command bench ("n56_iNote: Starting dynamic gmin stepping"), which then read as
       missing
     - medium
     - The command benches run ngspice with standard output line-buffered (``stdbuf
       -oL``), as signoff does
     - CI: every command bench
   * - L-17 The driver rail's frame deck (``blk_vdrv``) reaches its operating point only
       through the transient fallback at tt, ss_cold, ss_hot and two crossings
     - low
     - None yet (starting guesses on VDRV, VBN and the latches did not mend it); a block
       deck outside CI, whose figures are edge droops and residuals after a 2 us settle
     - ``make crossings``
   * - L-18 Since the standby cell's keep-alive joined the IBIAS node, ``frame`` and
       ``supply`` at ff_hot reach their operating point only through ngspice's transient
       fallback (signoff notes it); the noise bench's reset state and the model bench's
       feedback deck had none at ss_cold
     - medium
     - The keep-alive's output pair at l = 100 um (the l = 4 um pair lifted VBN along the
       stepping: 8.3 uA with its gate on VSS), and the driver rail's clamp four times
       wider (VDRV nearer VDD while the stepping's shunt loads it). Neither held once the
       leaves were extracted: the fold lies on the stepping's path, where its shunt crushes
       every bias line, and it moved to ss_hot and tt. Fix (LF-3): the channel decks start
       from the unpowered channel and power up as a chip does; the noise and model
       benches' decks start from the end of a 30 us transient of the same circuit, in
       place of their guesses for VBN and VDRV (the model's two transient decks on the
       driver rail cell with their shifter's input edge held off in it); the power-down
       bench finds its first point
       at the corner's VDD or else at 3.3 V and sweeps VDD, then the photocurrent and
       VDDD, each deck starting from the last one's solution
     - CI: no fallback note in ``signoff run``'s log; ``noise`` and ``model`` at every corner
   * - L-19 The standby sink's diodes on CTIA_OUT raise the dark output at ff_hot: CTIA_OUT
       rises 5.9 mV over the integration while SUM stays at VREF (dark_output 5.896 mV
       against 0.585 mV with the diodes taken out, the switch kept; fs_shift at ff_hot
       0.33 % FS, 0.02 % before); tt, ss_cold and ss_hot are unchanged (about 1 mV)
     - medium
     - Cause found, and it is not the sink: at ff_hot the operating point of ``dark`` (and
       of ``supply``'s 3.6 V point, ``standby`` and ``stress``) fails both gmin stepping
       methods and comes from ngspice 45's source stepping, which ends with 1e-12 S
       (gmin) left from every node to ground for the rest of the run, where the other
       methods put back gshunt (0). Through the on range switch and the reset switch the
       extra current leaves SUM through that shunt: 21.8 pA against 5.7 pA from a clean
       start. The same deck with a 0 V source in series with the sink reaches its point
       by gmin stepping and reads 0.585 mV; adding 1e-12 S from every node
       (``.option gshunt=1e-12``) brings back 5.896 mV. The sink only decides which
       route the operating point takes. Tried and withdrawn: the switch above the diodes
       (no 1 uA at ss_cold), the switch between them (``supply`` at ff_hot then had no
       operating point), a gated sink with no floating node (the route flipped with the
       netlist's line order). Fix: with the channel decks started from the unpowered
       channel (LF-3) none of them takes source stepping; ``dark`` at ff_hot reads
       0.572 mV and ``fs_shift`` 0.025 % FS (CI at 6597c3b). Left: ``stress`` at ss_hot
       starts its wake-up from a powered-down point that source stepping found, so its
       transient carries 1e-12 S from every node: 2.3 pA at SUM, about 0.35 mV on C1 over
       100 us (0.02 % FS), beside its 0.754 % wake-up error; the device voltages it reads
       are not moved by picoamperes (not run without the shunt)
     - CI: ``dark`` and ``supply`` at ff_hot; trials of ``dark`` at ff_hot with the cell
       changed (not project runs)
   * - L-20 The buffer's phase margin on 5 pF was 62.4 deg at ff_hot, the thinnest margin
       of any row (55 deg, 13 %), before the buffer is drawn
     - medium
     - Nulling resistor in rppd (0.5 x 46 um, 21 to 26 kOhm over the corners, against
       rhigh's 12 to 26 kOhm): 76.0 deg at ff_hot, 75.9 deg at ff_hot 3.0 V (block deck at
       the four corners and four crossings: 75.9 deg worst); current, A0 and the handover
       step unchanged; settling into 5 pF at most 4.54 us (ff_hot 3.0 V, weak), within
       the 5 us read; the buffer's noise term 85.2 to 93.6 uV at tt (document Design failures,
       section Buffer, item 11, with the three trials)
     - CI: ``pm_buffer``, ``pm_buffer_low_rail``, ``output_noise``; ``make crossings``
       (``share_buffer_pm``; not rerun in this step)
   * - L-21 The drawn leaves' extractions give some dummies a junction far larger than
       their diffusion: Magic puts a net's tie-strip diffusion on one device of that net
       (a VSS dummy in the buffer 422 um2, a 0.3/12 dummy in the standby cell 122 um2,
       a VDD dummy in the driver rail 37 um2)
     - low
     - None needed where every terminal of the device is on its rail (all the cases
       found); the one on SUM is L-14
     - ``signoff extract signoff/BLOCK.toml`` (the as/ps of those devices)
   * - L-22 The level shifter's output skew, extracted, is 110 ps at ss_cold against the
       cell's 120 ps (the schematic gave 70 ps): the wiring on X and the extracted
       junctions each add about 20 ps
     - low
     - Met; X's run on Metal4 in place of Metal2 lowered nothing and was undone. The
       crossings are not yet run on the extracted cell
     - ``signoff run signoff/lvlshift.toml`` (row ``lvlshift_skew``)
   * - L-23 The documents did not say that the 5 pF on OUT is static; a capacitor
       switched on only for READ does not settle (fails INL)
     - low
     - Datasheet and README say so; no circuit change
     - None (documents only)
