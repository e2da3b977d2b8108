* Ramp error: the integrator's summing-node step while the OTA drives C_L + C_f at full-scale slope.
* c: 10 nA range (0.667 pF via 5k), 10 nA; d: 100 nA range (6.67 pF via 5k), 100 nA.
* Reset (10 kOhm) until 5 us, then integrate; SUM shift dV = V(SUM, 60 us) - V(SUM, 4.9 us);
* output error (1+k) dV is read against the ideal ramp by comparing OUT slope with I/C_f.
.csparam vddp={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 2.3
VCTL ctl 0 PWL(0 1 5u 1 5.001u 0)
.model swr sw vt=0.5 vh=0 ron=10k roff=1e12
IBc vdd ibc 2u
XBc vdd vss ibc vbnc_n vbncc vbpc_n vbpcc bias
XOc vdd vss vref innc oc vbnc_n vbncc vbpc_n vbpcc ota
Cpdc innc vdd 2p
XCsc innc vss cparasitic c=300f
Rshc oc hc 5k
XChc hc vss cap_cmim w=36.45u l=36.45u
XCwc oc vss cparasitic c=200f
XCbc oc vss cparasitic c=200f
XCfc innc mc cap_cmim w=21.04u l=21.04u
Rsc mc oc 5k
Sc oc innc ctl 0 swr
Iphc 0 innc 10n
IBd vdd ibd 2u
XBd vdd vss ibd vbnd vbncd vbpd vbpcd bias
XOd vdd vss vref innd od vbnd vbncd vbpd vbpcd ota
Cpdd innd vdd 2p
XCsd innd vss cparasitic c=300f
Rshd od hd 5k
XChd hd vss cap_cmim w=36.45u l=36.45u
XCwd od vss cparasitic c=200f
XCbd od vss cparasitic c=200f
XCfd innd md cap_cmim w=66.6u l=66.6u
Rsd md od 5k
Sd od innd ctl 0 swr
Iphd 0 innd 100n
.option method=gear reltol=1e-4
.control
save oc od innc innd
tran 10n 100u 0 50n
foreach k c d
 meas tran s0_$k find v(inn$k) at=4.9u
 meas tran s1_$k find v(inn$k) at=60u
 let dv = s1_$k - s0_$k
 echo "dsum_v_$k = $&dv"
 meas tran o1 find v(o$k) at=20u
 meas tran o2 find v(o$k) at=80u
 let slope = (o1 - o2)/60u
 echo "slope_$k = $&slope"
end
.endc
.end
