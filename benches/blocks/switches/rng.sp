* sw_rng bench: Ron vs level, off leakage, off capacitance A-B, injection (information)
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
* driver rail from the vdrv cell (bias cell on IBIAS = 2 uA from VDD, VREF through the
* fixture's 1 kOhm)
VREFS vref_src 0 2.3
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias 2u
XB vdd 0 ibias vbn vbnc vbp vbpc bias
XV vdd 0 vref vdrv vdrv vbn vdrv
* closed copies' gate at the rail
VEN en vdrv 0
VOFF off 0 0
VA a 0 2.3
VB b a 1m
X1 a b en off vdd 0 sw_rng
VAO ao 0 2.3
VBO bo 0 2.3 ac 1
X2 ao bo off en vdd 0 sw_rng
* injection copy: top plate side A on 0.667 pF + 2.7 pF, B held (information only)
VBI bi 0 2.3
CIN ai 0 2.7p
CF ai bi 0.667p
X3 ai bi eni eni_b vdd 0 sw_rng
VIN inx 0 PWL(0 0 1u 0 1.0005u {vddd})
RIN inx lin 1k
XL vdd vdrv vddd 0 lin eni_b eni lvlshift
.control
op
let ron = 1m/abs(i(VB))
echo "ron_2v3_ohm = $&ron"
dc VA 0.5 2.4 0.1
let r = 1m/abs(i(VB))
print v(a) r
meas dc ron_max max r
meas dc ron_min min r
meas dc r05 find r at=0.5
meas dc r10 find r at=1.0
meas dc r15 find r at=1.5
meas dc r18 find r at=1.8
meas dc r20 find r at=2.0
meas dc r24 find r at=2.4
echo "ron_max_0v5_2v4_ohm = $&ron_max"
echo "ron_0v5_ohm = $&r05"
echo "ron_1v0_ohm = $&r10"
echo "ron_1v5_ohm = $&r15"
echo "ron_1v8_ohm = $&r18"
echo "ron_2v0_ohm = $&r20"
echo "ron_2v4_ohm = $&r24"
dc VBO 0.3 2.6 0.1
let il = i(VAO)
meas dc ileak_a find il at=2.3
meas dc ileak_max max il
meas dc ileak_min min il
let ileak_sig = ileak_max - ileak_min
echo "ileak_into_a_a = $&ileak_a"
echo "ileak_sig_0v3_2v6_a = $&ileak_sig"
let ileak_pa = abs(ileak_a)*1e12
let ileak_sig_pa = ileak_sig*1e12
echo "ileak_abs_pa = $&ileak_pa"
echo "ileak_sig_pa = $&ileak_sig_pa"
ac lin 1 1meg 1meg
let coff = abs(imag(i(VAO)))/(2*pi*1e6)
echo "coff_ab_f = $&coff"
tran 0.02n 1.4u 0 5n
meas tran v0 find v(ai) at=0.95u
meas tran v1 find v(ai) at=1.3u
let qinj = (v1 - v0)*(2.7p+0.667p)
echo "qinj_a_c = $&qinj"
.endc
.end
