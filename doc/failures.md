# Design failures

Each design failure met while building the channel, with its cause and its fix. Figures
are schematic simulations (signoff sim at the corner named) unless stated.

## OTA and bias

1. **DC gain short at the swing ends.** First cut with NMOS cascodes at l = 1 um and 4 uA
   branches: A0 83.7 / 82.7 dB at CTIA_OUT 0.6 / 2.35 V (tt), under the 86 dB target.
   Cause: the NMOS cascode's intrinsic gain (~70 to 130) set the output resistance. Fix:
   cascodes at l = 2 um and 3 uA output branches; A0 >= 93.3 dB at every corner.
2. **Integrating noise 147 uV with no output capacitor.** Cause: in the integrate loop the
   OTA's output noise is set by its load capacitance (out^2 ~ (1+k) 2kT gamma F / C_L),
   not by gm. Fix: 2 pF MIM at the OTA output, tail raised from 10 to 20 uA to keep the
   crossover and the ramp error; 113 uV at tt (133 to 135 uV at the hot corners).
3. **Reset-recovery block deck did not converge at ss_cold** (timestep too small, singular
   matrix at VBN) with an ideal diode and a floating summing node. Cause: bench, not
   circuit. Fix: the kit's p+/n-well diode for the photodiode and the reset closed for the
   operating point.
4. **DC-gain servo deck had no operating point**: the inverting input hung on an inductor
   only. Fix: 1 TOhm to ground at that input in the block deck.
5. **Loop-gain probe sign.** The first Tian-probe formula had a sign error. Fix:
   Middlebrook's T = (Tv Ti - 1)/(Tv + Ti + 2), checked against a one-pole loop with a
   known return ratio before use (the same formula serves ota_loop and buf_loop).

## Buffer

1. **Noise read 10 mV.** Cause: the square root of ngspice's onoise_total, which this build
   already gives in V rms. Fix: read it directly.
2. **Loop bench converged to a false state** at ss_cold, 2.35 V (output at 3 V, -79 dB)
   with the loop broken by a 1e9 H inductor and a 1 F capacitor. Fix: voltage injection,
   an operating-point check printed at each level.
3. **N/P handover at 1.9 to 2.0 V at ss_cold**, near the P pair's headroom limit. Cause:
   the switch-over reference sat on the cascode bias at 1.88 V. Fix: its own 1 uA branch
   (NMOS diode plus PMOS diode); 1.69 V at ss_cold.
4. **Settling 6.3 us** (limit: read 5 us into hold). Cause: slewing is limited by the
   smaller of the tail and the folding currents (5 uA tail against 3 uA sources). Fix:
   tail 4 uA, Cc 5 pF.
5. **Handover offset step 3.5 mV at 3 sigma.** Cause: the bottom mirror's current changes
   by the tail current between the two ranges, so its mismatch appears as a step. Fix:
   mirror 3u/12u x4 (144 um2) and input devices 240 um2; 2.6 mV at 3 sigma (30 seeds).
6. **Phase margin 56.7 deg at ff_hot** in the N-pair range after fix 5. Cause: the larger
   mirror's pole-zero pair. Fix: nulling resistor raised to about 13 kOhm; 62 deg.
7. **Phase margin 57 deg at ff_hot** at one stage: the N pair's gm was 1.2 times the P
   pair's. Fix: N devices at l = 6 um.

8. **Operating point only through ngspice's transient fallback** in `buf_loop` at
   ss_cold and the cold crossings, input 1.1 V. Cause: with the current switch off at
   -40 C, its mirror diode and the N pair's tail carried only fA of leakage; the fallback
   settled that node at 0.48 V where continuation gives 0.22 V. Fix: a ~28 nA trickle
   into the mirror (PMOS on VBP, w 0.6 um, l 16 um); every level converges directly.
9. **Phase margin under the 60 deg share** at ff_hot (59.1 to 59.3 deg) and at the fast,
   hot, low-rail crossing (59.4 deg). Fix: nulling resistor from about 13 to 16 kOhm;
   62.4 and 62.5 deg, kept in CI as the project row pm_buffer_low_rail.
10. **Bias deck printed 2 uA too much**: its total current took the test PMOS's current
    with the wrong sign. Fixed; 6.12 uA.

11. **Phase margin 62.4 deg at ff_hot**, against the 70 deg wanted before the buffer is
   drawn (the issue "Every leaf drawn", part 1). Cause: in the N pair's range the bottom
   mirror carries about 1 uA (9.4 uS at ff_hot), a pole-zero pair near the 1 MHz
   crossover, and rhigh's spread (12 kOhm at ff_hot, 26 at ss_cold) left the nulling
   zero too high at ff_hot. Three trials: a longer rhigh (8.5 um: 71.8 deg) slowed the
   settling at ss_cold from 4.0 to 4.5 us; Cc 5.7 pF (72.8 deg) settled in 5.0 us, the
   whole read; a 60 um output device (68.4 deg) added 5 uV of noise. Fix: the nulling
   resistor in rppd, 0.5 x 46 um (21 to 26 kOhm): 75.9 deg worst (ff_hot at 3.0 V),
   settling 4.54 us worst (ff_hot at 3.0 V, weak), the buffer's noise term 85.2 to 93.6 uV
   at tt.

## Switches, S/H and level shifters

1. **Level-shifter outputs overlapped.** With OUT and OUT_B taken from the two latch
   nodes, the slow rising node delayed OUT_B by about 3 ns, so both were high together
   (crossing near VDD) and a TG driven by them was briefly half-on both ways. Fix: both
   outputs from one latch node, one through two inverters, the other through one inverter
   and an always-on TG of matching delay; crossing now 1.3 to 2.1 V.
2. **Power-up state not defined by sizing alone.** Without bias capacitors an asymmetric
   latch left OUT at about 0.23 V after the VDD ramp. Fix: 24 fF MIM from one latch node to
   VDD and from the other to VSS; OUT <= 33 mV for ramps of 0.1 us to 1 ms at every corner
   and in 30 mismatch samples a corner.
3. **Reset-switch dummy over-cancelled.** A 0.7 um dummy gave -0.6 to -0.9 fC (the bare
   switch leaves +1.6 fC). Fix: 0.5 um; |Q| <= 0.21 fC at every corner.
4. **S/H lagged the ramp** by 0.44 mV at 15 mV/us at ss_cold with 0.6 um devices, in the
   1.8 to 2.0 V region where both devices are weak. Fix: 1 um devices with 0.5 um dummies;
   the pedestal stays below 0.11 mV.

## Channel and benches

1. **Node-name clash in the channel.** The 1.2 V phase pins RST, SH and the VDD-domain gate
   nets were first both named rst, sh: SPICE node names ignore case, so the level
   shifter's output drove the logic pin. Fix: gate nets named g_*.
2. **Operating point failed in every channel deck** once the final S/H and level shifters
   were in (dark and current first). Cause: before the co-simulation's first event its
   flops hold 0, so at the operating point RST = SH = 0: the reset switch, the S/H and both
   banks are open, and SUM and HOLD float. A starting value on SUM (.ic) was not enough.
   Fix: the co-simulation top passes rst and sh inverted and the deck inverts them back,
   so the operating point sees RST = SH = 1, the state RST_N holds the real logic in; CLK
   starts high, so the first event is an edge under RST_N and no runt phase follows.
3. **Per-device noise totals.** ngspice's integrated per-device noise of the kit's OSDI
   transistors did not equal the sum of their own mechanisms (0.6 V against 18 uV for one
   switch). Fix: the noise bench integrates every term itself from the per-device
   spectral densities.
4. **Noise plots overwritten.** Successive .noise runs in one deck make new plots
   (noise3, noise4, ...), so a fixed plot name read the first run again. Fix: the plots
   are cleared before each .noise run.
5. **ota_loop had no operating point at ss_cold** in the 100 nA integrate state (timestep
   too small) with the 1 GOhm DC path across C_f. Cause: the high-gain loop closed only
   through 1 GOhm. Fix: 100 MOhm (noisy=0, within the plan's <= 1 GOhm); its pole, 2.4
   kHz with C1, lies three decades below the crossover, so the phase margin is unchanged.

6. **Two deck traps.** `{vdd}` inside `.control` is the node vector, not the parameter
   (use `.csparam`), and `reset` undoes an earlier `alter` (alter after reset).
7. **Over-range left the loop open.** Both over-range frames clipped CTIA_OUT at 0 V; SUM
   climbed to the photodiode's forward junction above VDD (4.12 V across S1's PMOS at
   3.6 V), the buffer followed HOLD below its input range and slewed back too slowly, and
   the 2 % frame after 1000 % read 8.8 to 18.2 % FS off. Fix: the anti-saturation clamp
   in the core (NMOS from SUM to CTIA_OUT, gate on VBN); within 0.0034 % FS.

## Layout of the CTIA core

1. **Array COM links beside C10's top-plate edges.** The bottom-plate (COM) links between
   neighbouring C10 units were first drawn on Metal5 across the gaps, next to the C10 top
   plates, which C1 never sees: C10 to COM outside the units 2.97 fF on the array alone
   (ratio +0.035 %). Fix: the links on Metal4 under the gaps; 2.17 fF (+0.023 %).
2. **OTA well ties: NW.e1.** The first DRC of the OTA failed eight times: an ntap1 inside
   ThickGateOx needs 0.62 um of NWell around its diffusion, and the PCell draws 0.24 um.
   Fix: the OTA's NWell reaches 0.7 um beyond its ntap1 strips. The ntap1's own nBuLay
   (0.24 um around it; NBL.b asks 1.5 um between pieces) keeps separate tie strips at
   least 2 um apart, joined by Metal1.
3. **Switch port labels shorted the switch.** The first switch cell labelled VDD, EN and
   EN_B on Metal2 boxes that crossed the B stub, and LVS found B shorted to all three.
   Cause: the pin dictionary named the wrong metal for the rails and the gate stubs.
   Fix: each pin on the metal of its stub (rails Metal1, gates Metal4).
4. **Off switch A-B capacitance 0.33 fF.** The A terminal's Metal3 bar ran over the B bar
   (Metal2) from the NMOS to the PMOS; in the 10 nA range that capacitance of the shunt
   switch H1 adds to C1. Fix: A joins the two devices on Metal1 below the diffusions;
   0.27 fF, and the core's stray across C1 from 2.82 to 2.66 fF.
5. **Noise bench at ss_cold on the extracted core.** The integrate state's operating
   point failed (gmin and source stepping), and ngspice's transient fallback had not
   settled the 1 GOhm DC path: CTIA_OUT at 1.19 V and a 36.5 mV estimate. Fix: the DC
   path at 100 MOhm (k then read at 30 kHz, 12 times above its pole; read at 10 kHz the
   estimate moved by 1.2 % between 100 MOhm and 1 GOhm), and a transient operating point
   now fails the run. Once the clamp was in, the reset state's operating point failed the
   same way at ss_cold; rshunt = 1e15 Ohm (2.3 fA at SUM) lets both converge.

## Model, logic and measurement code

1. **The noise bench read the OTA's term 9 % low.** Its weight |(1+k) - k e^(-j2 pi f T)|^2
   swings with a period of 1/T = 10 kHz in frequency, and the bench sampled it on the
   .noise grid of 20 points a decade: above 10 kHz the samples fall at arbitrary phases
   of the swing (123.6 uV at tt, 136.4 uV integrated properly). The model's own term
   (133.3 uV) showed it. Fix: the density interpolated onto 40 points a period up to
   50/T, the weight's mean over a period above; a test on the bench's own grid holds it.
2. **Model's full scale 0.15 % off the transistors.** The model first took C_f from a
   bench copy of the array (LR-3), which lacks the extracted core's strays across the
   bank (Magic's plate fringe and the wiring: 2.7 fF on C1, 15 fF on C10). Fix: C_f is
   measured in the core, SUM held and CTIA_OUT driven; the copy's figure is printed
   beside it. 100 nA full scale then within 0.08 % at tt, 10 nA within 0.04 %.
3. **Model's dark output 1.62 mV against the dark bench's 1.18 mV.** The leakage deck held
   SUM without the photodiode, whose own junction leaks about 3 pA at 27 C against the
   bench dark current's 0.36 pA. Fix: the photodiode's junction in the leakage deck;
   1.176 mV.
4. **Model bench hid the model package.** Python puts the bench's own folder first on the
   path, so `benches/model.py` imported itself as `model`. Fix: the bench drops its folder
   from the path and loads the noise bench by file.
5. **Sinc bench's DC frame carried the cosine.** At f = 0 the cosine is 1 for the whole
   frame, so the reference frame held 9 nA and every amplitude came out I_ac T/C_f short.
   Fix: the cosine starts at frame 2.
6. **Logic bench: checks on times failed on a correct design.** Exact equality of
   `$realtime` differences; now within 1 ns. The break-before-make check first measured
   from a stale time set at an earlier reset and missed a direct change of bank (a copy
   of the RTL with the bank switched at one edge showed it); a change now counts only
   after a whole cycle with both selects low.
7. **The raw reader accepted a file cut inside its last number** (0.0247 read as 2.47);
   the file must now end with a newline, and a binary file, a bad point index or a
   complex value in a real plot fail.
8. **The INL fit gave a figure from a y of the wrong length** (ngspice pads the shorter
   vector), and the old result vector started as [0, 1], so a failed assignment printed a
   passing 0. Fix: `benches/lib/inl_fit.ctl` checks the lengths and a positive swing and
   leaves no figure on bad input.
9. **The recorded-runs writer appended a second section when a marker was missing.** It
   now fails and leaves the document alone.
10. **The corner table listed tied worst corners in the file's order**, which the
    either-order test caught; ties are listed in corner order.
11. **The noise sum accepted NaN, an empty table or a mismatched grid** (a NaN term
    printed noise_uv = nan); it now fails the bench.
12. **Flow script read the flow's tool paths with a leading space** (from `make
    print-VAR`), so it found no OpenROAD and every flow row failed; the key and the
    spaces after it are now stripped.

## Driver rail and level shifters (step 4)

1. **A level shifter's latch node went below VSS on every edge (LD-1).** At tt a clean
   frame put 3.425 V gate-source on `xlr.xp1`. Cause, in the waveform of `ls.sp`: each
   pull-down lets go of its node while the other pull-down is still fighting the latch
   PMOS, for about 1 ns; INB's fall first pulled N2 down 30 mV through M2's gate-drain
   charge, then N1's 3.3 V fall, through P1's gate, took the floating N2 (about 30 fF) to
   -0.12 V until P2 turned on (N1 -0.09 V on the other edge). Fix: cross-coupled NMOS
   keepers (2 um) that hold each node at VSS until the other is down; latch nodes within
   32 mV of VSS and 13 mV of the rail at every corner and crossing.
2. **An idle shifter's output was kicked below VSS by another phase.** The 3.484 V
   gate-drain on `xl10.xt_n` in the same frame came from no edge of its own: at cycle 2
   g_s1_b's fall coupled through 5.1 fF of the core's wiring (s1_b beside s10) and took
   g_s10 to -0.18 V against its ~9 kOhm driver (an inverter and the always-on TG in
   series). Fix: both outputs from final inverters (3 um NMOS, 3.6 um PMOS), the TG moved
   ahead of OUT_B's inverter; g_s10 now within 22 mV of VSS. Then g_rst_b's rise, through
   3.8 fF of the core's gate lines, still lifted an idle g_s1 64 to 91 mV above the rail
   (`blk_vdrv`, 75.5 mV in the channel at tt). Fix in the core: a VSS line on Metal5
   between the phases' line pairs (rst/rst_b, s1/s1_b, s10/s10_b); no coupling from one
   phase to another is left in the extraction, and every gate line stays within 32 mV of
   its rails (`blk_vdrv`, tt and ss_cold_3v6).
3. **Shifter wells on VDD skewed its outputs at the high rail.** With the PMOS wells on
   VDD and sources on VDRV, their 0.5 V reverse bias at VDD = 3.6 V slowed OUT's fall,
   OUT_B rose first and, through the pair's 6.9 fF, took OUT 109 mV above the rail
   (ss_cold, 3.6 V). Fix: every well on VDRV; the skew is then the same at 3.0 and 3.6 V.
4. **The OUT path's inverter E kicked its own output node.** At 1.5/0.75 um, l = 1 um,
   E's gate-drain charge took W 120 mV above the rail at tt. Fix: E at 0.6/0.3 um,
   l = 0.6 um; W within 40 mV.
5. **The input inverters' outputs left VDDD.** At 1/0.5 um their own gate-drain charge
   and M1's took INBB 50 to 65 mV past VDDD and VSS at ss_cold. Fix: 0.6/0.3 um; 39 mV.
6. **Driver rail loop with a larger pass mirror.** With the pass at 16x and 24x its gate
   diode (75 fF feed-forward) the margin was 56 and 40 deg at tt, and after each edge the
   rail overshot by 5 to 13 mV, which only the divider's 0.5 uA takes back down (12x: 4.5
   mV still 0.9 us after the edge). Fix: 10x and 0.15 pF; 72 to 77 deg, residual before
   the release edge at most 0.027 mV.
7. **Deck traps met here.** `compose v values` with negative entries reads them as one
   difference (the worst of -21 and -11 mV came out as -32 mV): the excursion figures
   fill their vectors element by element. `meas ... max` takes a vector, not an
   expression: the difference is a `let` first.

## Noise estimate, corrected (step 4)

1. **The OTA's release sample was read from the wrong loop (LD-4).** The bench weighted
   the OTA's integrate-state density by |(1+k) - k e^(-j2 pi f T)|^2 and left its
   reset-state generators out, so the sample frozen at release went through the integrate
   loop (1.19 MHz) instead of the reset loop (about 6.6 MHz): 136.9 against 188.8 uV at
   tt. Fix: the OTA's reset-state generators in the frozen term, its integrate-state
   density at READ, and a cross-term only below 10/T where both loops pass the same 1/f
   noise. The seeded transient (`make ota-noise`) gives 186.3 uV against 180.9 uV (new
   method) and 133.5 uV (old), with a standard error of 5 %.
2. **The READ density carried the bench's DC path.** Below the pole of the noiseless
   100 MOhm across C_f the integrate-state gain is 1, not 1 + k, which tied the READ and
   cross terms to `NOISE_RDC`. Fix: the path's transfer is divided out before the terms
   are formed; the estimate then moves 0.16 % at tt with the DC path and start frequency.
3. **The cross-term's grid read 1.2 % high under 1/f noise** until its log grid reached
   down to 1/T; it now starts there.
4. **The driver rail left the static decks without an operating point at ss_cold.** With
   the vdrv cell in `noise` and `model`, gmin and source stepping failed and ngspice's
   transient fallback settled SUM at 1.93 V (the benches fail on that fallback). Fix in
   the decks: a starting guess at the rail's level (`.nodeset`, as for SUM and CTIA_OUT).
   The first CI run after it found `frame` alike at ss_cold, and one mismatch sample of
   the S/H deck at ss_hot had taken VBN to -3e17 V. Starting guesses in the fixture mended
   those and broke a mismatch sample of `ratio` at tt; 1e15 Ohm from every node to ground
   (`rshunt`) mends all three, and is what the channel decks' fixture and the S/H deck
   use.

## Ratings in every state (step 4b)

1. **The driver rail's default-on path put VDD on its rail without bias (LF-1).** With
   IBIAS absent the path pulled the pass fully on: VDRV reached VDD (3.597 V at ff_hot),
   over the 3.3 V rating of every device on VDRV, and its own PMOS saw VDD gate to source.
   Fix: the path is removed; without bias the clamp alone holds VDRV, one body-biased
   threshold below VDD, against the divider.
2. **An unbiased channel had no operating point at all.** With IBIAS at 0 and the OTA off,
   gmin and source stepping failed and the transient fallback failed too (or, with a
   larger gmin, settled OUT at 0.07 V with VBP at 3.50 V: the buffer's output PMOS at
   3.43 V gate to drain). Every node between an off PMOS bias device and an off NMOS one
   rests on leakage and drifts to a rail. Fix: the standby cell's keep-alive of about
   5 nA into IBIAS runs the whole channel at 1/400 of its bias; a trial with 3 nA and
   10 nA on the pin found every device under 2.9 V at tt, 3.6 V.
3. **1 uA of photocurrent into the keep-alive channel took SUM to 3.72 V.** The OTA at
   1/400 of its bias sources and sinks a few nA. Fix: the standby cell's two-diode sink on
   CTIA_OUT, switched on by a detector on VBN only without bias (1.44 to 1.83 V at 1 uA).
4. **Nodesets alone did not hold the level shifters' latches with VDDD off.** Operating
   points from scratch with VDDD at 0 failed every stepping method, with the latches
   metastable, at every trial (VDDD 0, 0.05 and 0.3 V). Fix: the power-down bench takes
   VDDD off by a DC sweep of its source from the point with it on, each point starting
   from the last, as the latches keep their state when VDDD falls.
5. **The longer shifter's outputs came apart.** With every device at the rated length,
   OUT rose 0.23 ns after OUT_B fell (ss_cold, 3.6 V): the larger final inverters slowed
   E's path more than the transmission gate's. Fix: E's NMOS 0.3 to 0.4 um.
6. **Operating points got harder to find.** With about 5 nA of keep-alive beside the
   2 uA source on the IBIAS node, the noise bench's reset state had no operating point at
   ss_cold, and `frame` and `supply` at ff_hot started from the transient fallback; with
   the longer switches the model bench's feedback deck had none at ss_cold either. A
   starting guess for VBN mends the noise bench and the feedback deck; in the fixture,
   guesses for VBN and VDRV left the ff_hot fallback as it was and were taken out. Cause,
   in the stepping's trace (`set ngdebug`): gmin stepping stalls at 0.978 uS, where the
   four level shifters on the clamp-held VDRV have two solutions; the stepping's shunt on
   every gate loads the latch node that P1 alone holds, and with VBN crushed the clamp
   alone holds VDRV. The keep-alive decided the branch: its mirror node KB carries 5 nA,
   the shunt pulled it low, and its l = 4 um output pair (8.3 uA with its gate on VSS)
   lifted VBN along the stepping. Fix: that pair at l = 100 um (at most 0.32 uA). `frame`
   and `supply` at ff_hot then converged by gmin stepping, until the buffer's new
   resistor changed the netlist: in CI `inl` at ff_hot falls back instead. A `.nodeset`
   cannot steer gmin stepping (it acts only at the first, 1e-3 S, iterations), and a
   clamp four times wider moved the fold to ss_cold. The fold stays open (item 7).
7. **The dark output at ff_hot rose with the standby sink, through the simulator.** With
   the sink's diodes under an off switch, the channel's operating point at ff_hot, 3.6 V,
   failed both gmin stepping methods and came from ngspice 45's source stepping, which
   leaves gmin (1e-12 S) from every node to ground for the rest of the run; at SUM it
   pulls tens of pA, and CTIA_OUT ramped 5.9 mV over an integration (dark 5.896 mV,
   fs_shift 0.33 % FS). The same deck with a 0 V source in series with the sink reached its
   point by gmin stepping (0.585 mV), and 1e-12 S added from every node gave 5.896 mV
   again. Three cells were tried: the switch above the diodes (no 1 uA at ss_cold), the
   switch between them (`supply` at ff_hot without an operating point), a gated sink with
   no floating node (the route flipped with the netlist's line order). Open (review table
   L-19): the cell is kept, both rows are met.

## A complete noise sum

1. **The closed range switch was in no noise term.** The former sum took the core's
   devices outside the OTA and the reset switch as off at both operating points; the
   10 nA range's series switch is on in both, in series with C_f, and its thermal noise
   is frozen at release and seen again at READ: 86.0 uV at tt, the third largest term.
   Fix: every generator of the .noise runs goes to one term by its block, and the bench
   fails when the generators in no term hold over 1 % of the variance.
2. **The S/H's frozen part first went into its kT/C term.** With the S/H's and buffer's
   generators frozen at release added to their own terms, the model's S/H term read
   51.8 uV at tt, over the 50 uV share that the row `model_sh_noise` holds for the S/H's
   kT/C. Fix: a term of its own for what the S/H and the buffer leave frozen on SUM, so
   the row keeps judging the hold capacitor.
3. **The powered operating point was a matter of luck (LF-3).** Items 6 and 7 of
   "Ratings in every state" left the fold open, and every change of netlist moved it: a
   clamp four times wider took every deck at ff_hot through gmin stepping, but with the
   leaves extracted `frame`, `inl`, `ratio`, `dark` and `standby` fell back at ss_hot and
   `dark` at tt; the former clamp failed `frame` and `dark` at tt instead. Swapping any
   one extracted leaf for its schematic flipped the power-down point between converging
   and not. The fold lies on the stepping's path, where its shunt crushes every bias
   line. Fix: every channel deck that runs a frame starts from the unpowered channel, the
   fixture's supplies, reference and bias ramping up over the first microsecond, as a
   chip powers up; its operating point at t = 0 has every supply at 0. The noise and
   model benches' static decks start from the end of a 30 us transient of the same
   circuit (every node as a nodeset); at 100 ns steps that transient stalled on the
   photodiode's junction at tt, at 20 ns it runs. The clamp stays four times wider (VDRV
   nearer VDD while the stepping loads it).
4. **The power-down bench's points had no operating point.** With every leaf extracted,
   the point at 1 uA failed at ss_cold, 3.6 V, and the point with no photocurrent at tt,
   3.0 and 3.6 V: every stepping method and the transient fallback (the keep-alive's 5 nA
   nodes under the stepping's shunt). A start from the end of a transient after IBIAS
   stops did not help (20 us there is far from the state that settles over seconds),
   nor did a sweep of IBIAS to 0 (it stalled at 0.23 uA, inside the range where the
   standby detector switches, 176 to 256 nA).
   Fix: the point with no photocurrent is found at the corner's VDD or else at 3.3 V and
   swept there; 1 uA is reached along a sweep of the photocurrent; the point with VDDD
   off and 1 uA from a second deck that starts at the VDDD-off solution.

## Every leaf drawn

Leaves drawn by their own scripts in `layout/`, each checked alone by `signoff run
signoff/BLOCK.toml` (DRC, LVS, its own row on the extracted cell).

1. **Well enclosure of the ties inside thick oxide (NW.e1), in four cells.** The kit's
   ntap1 has 0.24 um of N-well round it, and 0.5 um was drawn in places, where the rule
   inside ThickGateOx asks 0.62 um (buffer: 10 errors; vdrv, standby). Fix: 0.62 to 1.0 um
   of well round every tie.
2. **pSD notches between PMOS PCells (buffer, 21 errors).** The fill between neighbouring
   PMOS stopped 0.18 um past the diffusion, but the PCell's pSD reaches 0.4 um past its
   ends: 0.22 um notches. Fix: the fill spans -0.4 to W + 0.4.
3. **The buffer's high-impedance node Y at 47 fF.** Y and OUT first ran down a channel
   on the far side from the cascodes and the output device: three Metal2 wires of about
   80 um on Y. Fix: that channel, with the resistor and the Miller MIM, on the devices'
   side; Y 13 fF (the schematic estimated 20), and 0.2 deg more margin at ff_hot.
4. **The S/H's pedestal doubled by its gate wiring.** The first cut gave -0.087 mV against
   -0.039 mV on the schematic (tt): EN's contacts and line sat nearer the HOLD strips than
   EN_B's (0.130 against 0.096 fF to HOLD). Fix: all four gate contacts at one height
   beside the row, the EN and EN_B lines further off: 0.108 against 0.093 fF, -0.059 mV.
5. **Contacts too close where tie strips abut (bias, Cnt.b), and an nBuLay notch
   (NBL.b).** Fix: the side strips stop 0.5 um short and Metal1 joins them; nBuLay drawn
   across the gap.
6. **The driver rail's decoupling plates in three nets (LVS).** Four MIMs 52 um apart left
   0.8 um between neighbouring bottom plates. Fix: Metal5 straps across both gaps.
7. **The driver rail's divider off the 5 nm grid.** 1691 / 17 = 99.471 um put every
   segment top off the grid (18 DRC rule sets). Fix: 16 x 99.47 and one 99.48 um segment.
8. **Metal1 under its minimum area at single vias on 0.3 um strips (standby, M1.d), and
   the latch-up rule (LU.a).** The far ends of the 100 um PMOS lay more than 20 um from the
   only well tie. Fix: 0.4 x 0.3 um pads at such vias; a tie along the whole VREF well.
9. **The shifter's output skew after extraction.** The rise skew moved 40 to 60 ps toward
   OUT being late at every corner: -110 ps at ss_cold against the 120 ps row, mostly the
   3.3 fF of wiring on X (about 20 ps) and the extracted junctions (about 20 ps). Moving
   X's run from Metal2 to Metal4 did not lower its load and was undone. Met, with 10 ps of
   margin.
