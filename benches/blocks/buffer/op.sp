* buffer operating point in unity gain
VDD vdd 0 {vdd}
IBN vdd vbn 1u
XBN vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
IBP vbp 0 1u
XBP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u
VIN inp 0 1.5
XB vdd 0 inp out out vbn vbp buffer
CL out 0 5p
.option rshunt=1e14
.control
foreach vin 0.6 1.2 1.5 1.8 2.35
alter vin dc = $vin
op
let idd = -i(vdd)-2u
echo "vin=$vin out=$&v(out) idd=$&idd vref=$&v(xb.vref) vcn=$&v(xb.vcn) vcp=$&v(xb.vcp) tp=$&v(xb.tp) tn=$&v(xb.tn) y=$&v(xb.y) d1=$&v(xb.d1) fn1=$&v(xb.fn1) fp1=$&v(xb.fp1) nt=$&v(xb.nt)"
end
.endc
.end
