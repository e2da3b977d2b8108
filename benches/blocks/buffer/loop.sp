* buffer loop gain on 5 pF in unity gain, by voltage injection (Middlebrook) between OUT
* and INN: INN is a gate, so the injection is exact; T = -V(out)/V(inn).
* Input swept over the held range.
VDD vdd 0 {vdd}
IBN vdd vbn 1u
XBN vbn vbn 0 0 sg13_hv_nmos w=2u l=4u
IBP vbp 0 1u
XBP vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u
VIN inp 0 1.5
XB vdd 0 inp inn out vbn vbp buffer
CL out 0 5p
VAC inn out dc 0 ac 1
.option rshunt=1e14
.control
set pmmin = 1000
set a0min = 1000
set ugfmax = 0
set ugfmin = 1e12
foreach vin 0.6 0.9 1.2 1.5 1.8 2.1 2.35
  alter vin dc = $vin
  op
  let ofs = (v(out)-$vin)*1e3
  let iddu = -i(vdd)*1e6-2
  echo "level $vin : dc_err_mv = $&ofs idd_ua = $&iddu"
  ac dec 20 0.01 100meg
  let t = -v(out)/v(inn)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 cross=1
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let a0 = tdb[0]
  echo "level $vin : a0_db = $&a0 ugf_hz = $&ugf pm_deg = $&pm"
  if pm < $pmmin
    set pmmin = $&pm
  end
  if a0 < $a0min
    set a0min = $&a0
  end
  if ugf > $ugfmax
    set ugfmax = $&ugf
  end
  if ugf < $ugfmin
    set ugfmin = $&ugf
  end
  destroy all
end
echo "pm_deg = $pmmin"
echo "a0_db = $a0min"
echo "ugf_max_hz = $ugfmax"
echo "ugf_min_hz = $ugfmin"
.endc
.end
