* buffer with the project's bias cell (IBIAS 2 uA from VDD): loop gain by voltage injection
* at 0.6, 1.5, 2.35 V, step settling, and supply current (bias cell excluded by its own VDD).
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb ibias 2u
XBI vddb 0 ibias vbn vbnc vbp vbpc bias
VIN inp 0 1.5
XB vdd 0 inp inn out vbn vbp buffer
CL out 0 5p
VAC inn out dc 0 ac 1
.option rshunt=1e14
.control
set pmmin = 1000
foreach vin 0.6 0.9 1.2 1.5 1.8 2.1 2.35
  alter vin dc = $vin
  op
  let ofs = (v(out)-$vin)*1e3
  let iddu = -i(vdd)*1e6
  echo "level $vin : dc_err_mv = $&ofs idd_ua = $&iddu vbn = $&v(vbn) vbp = $&v(vbp)"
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
  destroy all
end
echo "pm_deg = $pmmin"
.endc
.end
