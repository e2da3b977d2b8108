* OTA noise in the integrate 10 nA configuration (c): C_f 0.667 pF via 5 kOhm, 1 GOhm noisy=0 DC path,
* 0.8 nA into SUM so OUT sits at 1.5 V. Sources: OTA and bias only (stand-in resistors noiseless).
* Input-referred density = output noise / |V(OUT)/V(VREF)|, i.e. referred to the OTA's (+) input.
.csparam vddp={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 dc 2.3 ac 1
IB vdd ib 2u
XB vdd vss ib vbn vbnc vbp vbpc bias
XO vdd vss vref inn o vbn vbnc vbp vbpc ota
Cpd inn vdd 2p
XCs inn vss cparasitic c=300f
Rsh o h 5k noisy=0
XCh h vss cap_cmim w=36.45u l=36.45u
XCw o vss cparasitic c=200f
XCb o vss cparasitic c=200f
XCf inn m cap_cmim w=21.04u l=21.04u
Rs m o 5k noisy=0
Rdc inn o 1g noisy=0
Iph 0 inn 0.8n
.option method=gear reltol=1e-4
.control
op
echo "op: out = $&v(o) sum = $&v(inn)"
let gm1 = @n.xo.xm1.nsg13_hv_nmos[gm]
let id1 = @n.xo.xm1.nsg13_hv_nmos[ids]
echo "gm_pair_us = $&gm1"
echo "id_pair = $&id1"
ac lin 1 10k 10k
let k = abs(v(o)/v(vref)) - 1
echo "k = $&k"
noise v(o) VREF dec 100 1 1e8
setplot noise1
let vn1k = inoise_spectrum[300]
let vn100k = inoise_spectrum[500]
let vnw = inoise_spectrum[600]
let f1k = frequency[300]
echo "check_f1k = $&f1k"
echo "vn_1k_nv = $&vn1k"
echo "vn_100k_nv = $&vn100k"
echo "vn_1m_nv = $&vnw"
wrdata noise_out.txt onoise_spectrum inoise_spectrum
setplot noise2
echo "out_int_1_100M_v = $&onoise_total"
noise v(o) VREF dec 100 1 1e7 1
setplot noise4
echo "vn_int_1_10M_v = $&inoise_total"
print all > noise_contrib.txt
.endc
.end
