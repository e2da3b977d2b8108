* buffer unity-gain step response on 5 pF: 1.5 V steps up (0.8 -> 2.3 V) and down,
* settling time to 0.1 mV of the final value (taken 15 us after the step).
VDD vdd 0 {vdd}
IBN vdd vbn 1u
XBN vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
IBP vbp 0 1u
XBP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u
VIN inp 0 pwl(0 0.8 2u 0.8 2.01u 2.3 22u 2.3 22.01u 0.8 42u 0.8)
XB vdd 0 inp out out vbn vbp buffer
CL out 0 5p
.option method=gear reltol=1e-5 vntol=1e-7
.control
save v(out) v(inp)
tran 2n 42u 0 5n
let fup = v(out)[length(v(out))-1]
meas tran fup find v(out) at=21.9u
meas tran fdn find v(out) at=41.9u
let eup = abs(v(out)-fup)
let edn = abs(v(out)-fdn)
meas tran tup when eup=1e-4 cross=last from=2u to=21.9u
meas tran tdn when edn=1e-4 cross=last from=22u to=41.9u
let ts_up_us = (tup-2u)*1e6
let ts_dn_us = (tdn-22u)*1e6
meas tran t10 when v(out)=1.05 rise=1
meas tran t90 when v(out)=2.05 rise=1
let sr_up = 1/(t90-t10)
meas tran t90d when v(out)=2.05 fall=1
meas tran t10d when v(out)=1.05 fall=1
let sr_dn = 1/(t10d-t90d)
echo "ts_up_us = $&ts_up_us"
echo "ts_dn_us = $&ts_dn_us"
echo "sr_up_vus = $&sr_up"
echo "sr_dn_vus = $&sr_dn"
let err_up_mv = (fup-2.3)*1000
let err_dn_mv = (fdn-0.8)*1000
echo "err_up_mv = $&err_up_mv"
echo "err_dn_mv = $&err_dn_mv"
.endc
.end
