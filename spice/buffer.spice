* buffer: unity-gain output buffer of the Neclume channel, HOLD (2 pF) -> OUT -> ADC (5 pF).
* Two-stage Miller amplifier: complementary input pair (NMOS + PMOS) with a current switch
* (the P pair's tail is steered to the N pair above VREF, so gm stays near constant and the
* phase margin is set for one pair), folded-cascode summing stage, class-A NMOS output stage,
* Miller Cc with a nulling resistor. Bias from the `bias` cell's VBN / VBP 1 uA units only.
* The channel ties INN to OUT.
.subckt buffer VDD VSS INP INN OUT VBN VBP
* ---- internal bias: cascode gates and the current-switch reference (3 uA)
XPB1  VCN VBP VDD VDD sg13_hv_pmos w=6u l=4u m=1           $ 1 PMOS unit (1 uA) into the VCN diode
XNCB  VCN VCN VSS VSS sg13_hv_nmos w=1u l=10u              $ long diode: VCN = Vgs_casc + ~0.35 V, room for the 3u/12u mirror
XPB2  VREF VBP VDD VDD sg13_hv_pmos w=6u l=4u m=1          $ 1 PMOS unit into the VREF stack
XPR   VA VA VREF VREF sg13_hv_pmos w=20u l=2u              $ VREF = Vgs_n + Vsg_p = 1.48 V tt (1.69 ss_cold, 1.27 ff_hot):
XNR   VA VA VSS VSS sg13_hv_nmos w=2u l=4u                 $   handover mid-range, VSS-referenced so it does not move with VDD
XNB1  VCP VBN VSS VSS sg13_hv_nmos w=2u l=4u m=1           $ 1 NMOS unit (1 uA) out of the VCP diode
XPCB  VCP VCP VDD VDD sg13_hv_pmos w=1u l=12u              $ long diode: VCP = VDD - (Vsg_casc + ~0.4 V)
* ---- input pairs and current switch
XPT   TP VBP VDD VDD sg13_hv_pmos w=6u l=4u m=4            $ 4 PMOS units: 4 uA tail, shared by the P pair and the switch
XP1   FN2 INP TP TP sg13_hv_pmos w=80u l=3u                $ 240 um2 (>= 150, DR-5); own well at the tail, no body effect
XP2   FN1 INN TP TP sg13_hv_pmos w=80u l=3u                $ 240 um2, separate instance (own mismatch draw)
XSW   NT VREF TP TP sg13_hv_pmos w=80u l=3u                $ current switch, pair-sized: takes the tail for inputs above VREF
XNT1  NT NT VSS VSS sg13_hv_nmos w=2u l=4u m=4             $ 1:1 mirror of the switch current ...
XNT2  TN NT VSS VSS sg13_hv_nmos w=2u l=4u m=4             $ ... into the N pair's tail (0..4 uA)
XPK   NT VBP VDD VDD sg13_hv_pmos w=0.6u l=16u             $ ~28 nA trickle: with the switch off, NT and TN otherwise float on fA of leakage at -40 C
XN1   FP2 INP TN VSS sg13_hv_nmos w=40u l=6u               $ 240 um2 (DR-5); L=6u sets gm near the P pair's (equal UGF both ends)
XN2   FP1 INN TN VSS sg13_hv_nmos w=40u l=6u               $ 240 um2, separate instance
* ---- folded-cascode summing stage
XPS1  FP1 VBP VDD VDD sg13_hv_pmos w=6u l=4u m=3           $ 3 PMOS units: 3 uA > the N pair's 2 uA per side
XPS2  FP2 VBP VDD VDD sg13_hv_pmos w=6u l=4u m=3           $ 3 PMOS units
XPC1  D1 VCP FP1 VDD sg13_hv_pmos w=10u l=1u               $ PMOS cascode, 1..3 uA, short: small cap on the fold node
XPC2  Y  VCP FP2 VDD sg13_hv_pmos w=10u l=1u               $ PMOS cascode
XNC1  D1 VCN FN1 VSS sg13_hv_nmos w=10u l=1u               $ NMOS cascode
XNC2  Y  VCN FN2 VSS sg13_hv_nmos w=10u l=1u               $ NMOS cascode
XNM1  FN1 D1 VSS VSS sg13_hv_nmos w=3u l=12u m=4           $ bottom mirror, 1 uA (N mode) .. 5 uA (P mode): long and 144 um2,
XNM2  FN2 D1 VSS VSS sg13_hv_nmos w=3u l=12u m=4           $   low gm/Id for noise and for the handover offset step
* ---- output stage and compensation
XPO   OUT VBP VDD VDD sg13_hv_pmos w=6u l=4u m=10          $ 10 PMOS units: 10 uA class-A source, ~1.4 V/us rising on 5 pF
XNO   OUT Y VSS VSS sg13_hv_nmos w=20u l=1u                $ output device, gm ~150 uS at tt: second pole ~5 MHz on 5 pF
XRZ   Y YZ VSS rppd w=0.5u l=46u                           $ nulling resistor, 21 kOhm at ff_hot .. 26 kOhm at ss_hot: zero into the LHP.
*                                                            rppd spreads 1.2x over the corners, rhigh 2.2x (12 kOhm at ff_hot, 26 at ss_cold)
XCC   YZ OUT cap_cmim w=58u l=58u                          $ Cc ~5 pF: GBW ~1 MHz, slew 4 uA/5 pF, noise ~kT/Cc; bottom plate on OUT
.ends buffer
