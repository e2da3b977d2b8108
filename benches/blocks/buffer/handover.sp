* buffer unity-gain DC error over the held range, for mismatch runs (DR-5): bias cell on
* IBIAS = 2 uA from VDD, 5 pF and the pin wiring on OUT. err = V(OUT) - V(INP).
* step_mv: error in the N pair's range (2.1 V) less that in the P pair's (1.0 V), the
* handover step. inl6_mv: largest residual of the error at the inl bench's six output
* levels (2.3 V less 60, 2, 100, 20, 80, 40% of 1.5 V) from their least-squares line, the
* buffer's share of the INL row.
VDD vdd 0 {vdd}
IBIAS vdd ibias 2u
XBIAS vdd 0 ibias vbn vbnc vbp vbpc bias
VIN inp 0 1.5
XB vdd 0 inp out out vbn vbp buffer
XWO out 0 cparasitic c=50f
CL out 0 5p
.option reltol=1e-6 vntol=1e-8
.control
dc vin 0.6 2.35 0.005
let err = (v(out)-v(inp))*1000
meas dc e100 find err at=1.0
meas dc e210 find err at=2.1
meas dc emax max err
meas dc emin min err
let x = vector(6)
let x[0] = 1.4
let x[1] = 2.27
let x[2] = 0.8
let x[3] = 2.0
let x[4] = 1.1
let x[5] = 1.7
let y = vector(6)
meas dc y0 find err at=1.4
meas dc y1 find err at=2.27
meas dc y2 find err at=0.8
meas dc y3 find err at=2.0
meas dc y4 find err at=1.1
meas dc y5 find err at=1.7
let y[0] = y0
let y[1] = y1
let y[2] = y2
let y[3] = y3
let y[4] = y4
let y[5] = y5
let xm = mean(x)
let ym = mean(y)
let b = mean((x-xm)*(y-ym))/mean((x-xm)*(x-xm))
let a = ym - b*xm
let inl6 = vecmax(abs(y - (a + b*x)))
let step_mv = e210 - e100
let span_mv = emax - emin
echo "err_1v0_mv = $&e100"
echo "err_2v1_mv = $&e210"
echo "step_mv = $&step_mv"
echo "span_mv = $&span_mv"
echo "inl6_mv = $&inl6"
.endc
.end
