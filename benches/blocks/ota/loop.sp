* OTA loop gain (Tian probe at OUT) in the CTIA configurations a..e of the brief
* a: reset, no bank: OUT-10k-INN; INN 2 pF to VDD (PD) + 0.3 pF; OUT: 5k + 2 pF hold, 0.2 pF wire
* b: a + 6.67 pF INN-OUT   c: integrate 0.667 pF via 5k, 1 GOhm noisy=0 DC path, 0.8 nA -> OUT 1.5 V
* d: as c with 6.67 pF     e: a + 6.67 pF via 5k (series switch) across the 10k (information)
.csparam vddp={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 2.3
* --- a: reset, no bank
IBa vdd iba 2u
XBa vdd vss iba vbna vbnca vbpa vbpca bias
XOa vdd vss vref inna oa vbna vbnca vbpa vbpca ota
Via oa ya dc 0 ac 1
Iia 0 ya dc 0 ac 0
Cpda inna vdd 2p
XCsa inna vss cparasitic c=300f
Rsha ya ha 5k
XCha ha vss cap_cmim w=36.45u l=36.45u
XCwa ya vss cparasitic c=200f
Rrsta ya inna 10k
* --- b: reset, 6.67 pF across
IBb vdd ibb 2u
XBb vdd vss ibb vbnb vbncb vbpb vbpcb bias
XOb vdd vss vref innb ob vbnb vbncb vbpb vbpcb ota
Vib ob yb dc 0 ac 1
Iib 0 yb dc 0 ac 0
Cpdb innb vdd 2p
XCsb innb vss cparasitic c=300f
Rshb yb hb 5k
XChb hb vss cap_cmim w=36.45u l=36.45u
XCwb yb vss cparasitic c=200f
Rrstb yb innb 10k
XCfb innb yb cap_cmim w=66.6u l=66.6u
* --- c: integrate 10 nA (0.667 pF + 5k)
IBc vdd ibc 2u
XBc vdd vss ibc vbnc vbncc vbpc vbpcc bias
XOc vdd vss vref innc oc vbnc vbncc vbpc vbpcc ota
Vic oc yc dc 0 ac 1
Iic 0 yc dc 0 ac 0
Cpdc innc vdd 2p
XCsc innc vss cparasitic c=300f
Rshc yc hc 5k
XChc hc vss cap_cmim w=36.45u l=36.45u
XCwc yc vss cparasitic c=200f
XCfc innc mc cap_cmim w=21.04u l=21.04u
Rsc mc yc 5k
Rdcc innc yc 1g noisy=0
Iphc 0 innc 0.8n
XCbc yc vss cparasitic c=200f
* --- d: integrate 100 nA (6.67 pF + 5k)
IBd vdd ibd 2u
XBd vdd vss ibd vbnd vbncd vbpd vbpcd bias
XOd vdd vss vref innd od vbnd vbncd vbpd vbpcd ota
Vid od yd dc 0 ac 1
Iid 0 yd dc 0 ac 0
Cpdd innd vdd 2p
XCsd innd vss cparasitic c=300f
Rshd yd hd 5k
XChd hd vss cap_cmim w=36.45u l=36.45u
XCwd yd vss cparasitic c=200f
XCfd innd md cap_cmim w=66.6u l=66.6u
Rsd md yd 5k
Rdcd innd yd 1g noisy=0
Iphd 0 innd 0.8n
XCbd yd vss cparasitic c=200f
* --- e: reset, C10 through its 5k series switch (info)
IBe vdd ibe 2u
XBe vdd vss ibe vbne vbnce vbpe vbpce bias
XOe vdd vss vref inne oe vbne vbnce vbpe vbpce ota
Vie oe ye dc 0 ac 1
Iie 0 ye dc 0 ac 0
Cpde inne vdd 2p
XCse inne vss cparasitic c=300f
Rshe ye he 5k
XChe he vss cap_cmim w=36.45u l=36.45u
XCwe ye vss cparasitic c=200f
Rrste ye inne 10k
XCfe inne me cap_cmim w=66.6u l=66.6u
Rse me ye 5k
.option method=gear reltol=1e-4
.control
save oa ya inna via#branch ob yb innb vib#branch oc yc innc vic#branch od yd innd vid#branch oe ye inne vie#branch
op
echo "op_a: out = $&v(oa) sum = $&v(inna)"
echo "op_b: out = $&v(ob) sum = $&v(innb)"
echo "op_c: out = $&v(oc) sum = $&v(innc)"
echo "op_d: out = $&v(od) sum = $&v(innd)"
echo "op_e: out = $&v(oe) sum = $&v(inne)"
ac dec 40 10 1g
alter via acmag=0
alter iia acmag=1
alter vib acmag=0
alter iib acmag=1
alter vic acmag=0
alter iic acmag=1
alter vid acmag=0
alter iid acmag=1
alter vie acmag=0
alter iie acmag=1
ac dec 40 10 1g
let tv = -ac1.v(oa)/ac1.v(ya)
let ti = -ac2.i(via)/(1+ac2.i(via))
let ta = (tv*ti-1)/(tv+ti+2)
let tm = db(ta)
let tp = 180/pi*cph(ta)
meas ac ugf_a when tm=0 fall=1
meas ac ph_a find tp when tm=0 fall=1
let pm_a = 180 + ph_a
meas ac t0_a find tm at=10
meas ac f180_a when tp=-180
meas ac gm_a find tm when tp=-180
let gmarg_a = -gm_a
echo "gain_margin_db_a = $&gmarg_a"
echo "pm_a = $&pm_a"
echo "ugf_a_hz = $&ugf_a" 
let tv = -ac1.v(ob)/ac1.v(yb)
let ti = -ac2.i(vib)/(1+ac2.i(vib))
let tb = (tv*ti-1)/(tv+ti+2)
let tm = db(tb)
let tp = 180/pi*cph(tb)
meas ac ugf_b when tm=0 fall=1
meas ac ph_b find tp when tm=0 fall=1
let pm_b = 180 + ph_b
meas ac t0_b find tm at=10
meas ac f180_b when tp=-180
meas ac gm_b find tm when tp=-180
let gmarg_b = -gm_b
echo "gain_margin_db_b = $&gmarg_b"
echo "pm_b = $&pm_b"
echo "ugf_b_hz = $&ugf_b" 
let tv = -ac1.v(oc)/ac1.v(yc)
let ti = -ac2.i(vic)/(1+ac2.i(vic))
let tc = (tv*ti-1)/(tv+ti+2)
let tm = db(tc)
let tp = 180/pi*cph(tc)
meas ac ugf_c when tm=0 fall=1
meas ac ph_c find tp when tm=0 fall=1
let pm_c = 180 + ph_c
meas ac t0_c find tm at=10
meas ac f180_c when tp=-180
meas ac gm_c find tm when tp=-180
let gmarg_c = -gm_c
echo "gain_margin_db_c = $&gmarg_c"
echo "pm_c = $&pm_c"
echo "ugf_c_hz = $&ugf_c" 
let tv = -ac1.v(od)/ac1.v(yd)
let ti = -ac2.i(vid)/(1+ac2.i(vid))
let td = (tv*ti-1)/(tv+ti+2)
let tm = db(td)
let tp = 180/pi*cph(td)
meas ac ugf_d when tm=0 fall=1
meas ac ph_d find tp when tm=0 fall=1
let pm_d = 180 + ph_d
meas ac t0_d find tm at=10
meas ac f180_d when tp=-180
meas ac gm_d find tm when tp=-180
let gmarg_d = -gm_d
echo "gain_margin_db_d = $&gmarg_d"
echo "pm_d = $&pm_d"
echo "ugf_d_hz = $&ugf_d" 
let tv = -ac1.v(oe)/ac1.v(ye)
let ti = -ac2.i(vie)/(1+ac2.i(vie))
let te = (tv*ti-1)/(tv+ti+2)
let tm = db(te)
let tp = 180/pi*cph(te)
meas ac ugf_e when tm=0 fall=1
meas ac ph_e find tp when tm=0 fall=1
let pm_e = 180 + ph_e
meas ac t0_e find tm at=10
meas ac f180_e when tp=-180
meas ac gm_e find tm when tp=-180
let gmarg_e = -gm_e
echo "gain_margin_db_e = $&gmarg_e"
echo "pm_e = $&pm_e"
echo "ugf_e_hz = $&ugf_e" 
let pm_min = pm_a
if pm_b < pm_min
  let pm_min = pm_b
end
if pm_c < pm_min
  let pm_min = pm_c
end
if pm_d < pm_min
  let pm_min = pm_d
end
echo "pm_min_deg = $&pm_min"
.endc
.end
