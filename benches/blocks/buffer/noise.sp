* buffer output noise on 5 pF in unity gain, integrated 1 Hz .. 10 MHz
* (the bench bias diodes' noise is included, as a real bias cell's would be).
VDD vdd 0 {vdd}
IBN vdd vbn 1u
XBN vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
IBP vbp 0 1u
XBP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u
VIN inp 0 dc 1.5 ac 1
XB vdd 0 inp out out vbn vbp buffer
CL out 0 5p
.control
set nmax = 0
foreach vin 0.8 1.5 2.3
alter vin dc = $vin
noise v(out) vin dec 20 1 10meg
let vn = onoise_total*1e6
echo "level $vin : noise_uv = $&vn"
if vn > $nmax
  set nmax = $&vn
end
noise v(out) vin dec 20 1k 10meg
let vnw = onoise_total*1e6
echo "level $vin : noise_1k_10m_uv = $&vnw"
destroy all
end
echo "noise_uv = $nmax"
.endc
.end
