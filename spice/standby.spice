* standby: what holds the channel inside its ratings while the chip keeps IBIAS off
* (architecture, "Power-down: IBIAS absent"). Unbiased, every PMOS bias line drifts to VDD
* and every NMOS one to VSS over seconds, so any node between two such devices floats to
* a rail and puts up to 3.6 V across a gate (PD-1, PD-3). A keep-alive current into IBIAS
* (4.2 to 5.5 nA over the corners) runs the whole channel at about 1/400 of its bias
* instead, every node defined as in operation; a detector on VBN switches a sink onto
* CTIA_OUT that carries up to 1 uA of photocurrent, which the OTA cannot at that bias, at
* about two thresholds above VSS. Biased, the keep-alive adds 0.25 % to IBIAS, and the
* cell takes 0.19 to 0.28 uA from VREF (0.10 to 0.14 uA without bias).
.subckt standby VDD VSS VREF IBIAS VBN CTIA_OUT
* KEEP-ALIVE
* reference: VREF with the gate on VSS, V_SG = 2.3 V whatever VDD is: 125 nA at tt,
* 95 to 172 nA over the corners (l = 100 um); its well on VREF, so no body effect
XKR  KA VSS VREF VREF sg13_hv_pmos w=0.3u l=100u ng=1
XKD  KA KA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* 1/20: W/L 0.025 against the diode's 0.5
XKM  KB KA VSS VSS sg13_hv_nmos w=0.3u l=12u ng=1
* output pair at l = 100 um: with KB pulled to VSS the output gives at most 0.32 uA
* (tt, ss_cold, ff_hot); at l = 4 um it gave 8.3 uA, four times the bias. KB carries
* only the 5 nA, so any shunt on it moves it far: in ngspice's gmin stepping the l = 4 um
* output lifted VBN (0.17 against 0.07 V at 1 uS), and the stepping then met a fold of
* the level shifters on VDRV (frame and supply at ff_hot took the transient fallback)
XKP  KB KB VDD VDD sg13_hv_pmos w=0.3u l=100u ng=1
XKO  IBIAS KB VDD VDD sg13_hv_pmos w=0.3u l=100u ng=1
* DETECTOR
* EN is VREF without bias and near VSS with it (10 to 12 mV): one bias unit on VBN sinks
* 1 uA against the pull-up's 125 nA when biased, a few nA from the keep-alive when not; EN
* crosses VREF/2 at 176 to 256 nA on the IBIAS pin
XEP  EN VSS VREF VREF sg13_hv_pmos w=0.3u l=100u ng=1
XEN  EN VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* SINK
* two diodes: CTIA_OUT at 1.44 to 1.83 V with 1 uA over the corners, 0.84 to 1.39 V with
* the 10 nA or less that the OTA sources at its keep-alive bias; on CTIA_OUT, which the
* OTA drives when biased, the off switch's leakage (at most 3.9 pA, ff_hot) costs nothing
XD1  CTIA_OUT CTIA_OUT S1 VSS sg13_hv_nmos w=2u l=2u ng=1
XD2  S1 S1 S2 VSS sg13_hv_nmos w=2u l=2u ng=1
XS   S2 EN VSS VSS sg13_hv_nmos w=2u l=1u ng=1
.ends standby
