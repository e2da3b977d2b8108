* sw_rst bench: Ron, off leakage into SUM, off capacitance A-B, charge injection at opening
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
* closed copy: Ron at A = B
VA a 0 2.3
VB b a 1m
X1 a b en off vdd 0 sw_rst
* open copy: A (SUM) held at 2.3 V, B (CTIA_OUT) swept; current into SUM = i(VAO)
VAO ao 0 2.3
VBO bo 0 2.3 ac 1
X2 ao bo off en vdd 0 sw_rst
* injection copy: SUM on 2.7 pF to ground and 0.667 pF to the held output
VBI bi 0 2.3
CIN ai 0 2.7p
CF ai bi 0.667p
X3 ai bi eni eni_b vdd 0 sw_rst
VIN inx 0 PWL(0 0 1u 0 1.0005u {vddd})
RIN inx lin 1k
XL vdd vdrv vddd 0 lin eni_b eni lvlshift
.control
op
let ron = 1m/abs(i(VB))
echo "ron_2v3_ohm = $&ron"
dc VA 2.0 2.6 0.1
let r = 1m/abs(i(VB))
print v(a) r
meas dc ron_max max r
echo "ron_max_2v0_2v6_ohm = $&ron_max"
dc VBO 0.3 2.6 0.1
let il = i(VAO)
print v(bo) il
meas dc ileak_sum find il at=2.3
meas dc ileak_max max il
meas dc ileak_min min il
meas dc il_lo find il at=0.5
let ileak_sig = ileak_max - ileak_min
echo "ileak_into_sum_a = $&ileak_sum"
echo "ileak_sig_0v3_2v6_a = $&ileak_sig"
let ileak_pa = abs(ileak_sum)*1e12
let ileak_sig_pa = ileak_sig*1e12
echo "ileak_abs_pa = $&ileak_pa"
echo "ileak_sig_pa = $&ileak_sig_pa"
ac lin 1 1meg 1meg
let coff = abs(imag(i(VAO)))/(2*pi*1e6)
echo "coff_ab_f = $&coff"
tran 0.02n 1.4u 0 5n
meas tran v0 find v(ai) at=0.95u
meas tran v1 find v(ai) at=1.3u
meas tran enb_end find v(eni_b) at=1.3u
meas tran en_end find v(eni) at=1.3u
echo "en_after_v = $&en_end"
echo "en_b_after_v = $&enb_end"
meas tran vmin find v(ai) at=1.01u
meas tran vpk max v(ai) from=0.95u to=1.3u
meas tran vlo min v(ai) from=0.95u to=1.3u
let qinj = (v1 - v0)*(2.7p+0.667p)
let dvuv = (v1-v0)*1e6
echo "dv_sum_uv = $&dvuv"
echo "qinj_sum_c = $&qinj"
let qinj_fc = abs(qinj)*1e15
echo "qinj_abs_fc = $&qinj_fc"
.endc
.end
