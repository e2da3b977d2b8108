* buffer unity-gain DC transfer: error V(out)-V(inp) over 0.5..2.45 V, and the offset
* step across the N/P handover (error at 2.1 V minus error at 1.0 V).
VDD vdd 0 {vdd}
IBN vdd vbn 1u
XBN vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
IBP vbp 0 1u
XBP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u
VIN inp 0 1.5
XB vdd 0 inp out out vbn vbp buffer
CL out 0 5p
.option reltol=1e-6 vntol=1e-8
.control
dc vin 0.5 2.45 0.005
let err = (v(out)-v(inp))*1000
meas dc e060 find err at=0.6
meas dc e080 find err at=0.8
meas dc e100 find err at=1.0
meas dc e120 find err at=1.2
meas dc e150 find err at=1.5
meas dc e180 find err at=1.8
meas dc e210 find err at=2.1
meas dc e230 find err at=2.3
meas dc e235 find err at=2.35
meas dc emax max err from=0.6 to=2.35
meas dc emin min err from=0.6 to=2.35
let step_mv = e210 - e100
let span_mv = emax - emin
echo "step_mv = $&step_mv"
echo "span_mv = $&span_mv"
.endc
.end
