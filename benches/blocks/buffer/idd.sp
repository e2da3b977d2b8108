* buffer supply current from a transient (bench bias diodes' 2 uA removed), input at
* 0.6, 1.5 and 2.35 V in turn.
VDD vdd 0 {vdd}
IBN vdd vbn 1u
XBN vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
IBP vbp 0 1u
XBP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u
VIN inp 0 pwl(0 0.6 10u 0.6 10.1u 1.5 20u 1.5 20.1u 2.35 30u 2.35)
XB vdd 0 inp out out vbn vbp buffer
CL out 0 5p
.option method=gear reltol=1e-4
.control
save i(vdd) v(out)
tran 10n 30u
meas tran i06 avg i(vdd) from=8u to=10u
meas tran i15 avg i(vdd) from=18u to=20u
meas tran i235 avg i(vdd) from=28u to=30u
let idd_06_ua = -i06*1e6-2
let idd_15_ua = -i15*1e6-2
let idd_235_ua = -i235*1e6-2
echo "idd_06_ua = $&idd_06_ua"
echo "idd_15_ua = $&idd_15_ua"
echo "idd_235_ua = $&idd_235_ua"
.endc
.end
