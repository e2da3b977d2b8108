* OTA open-loop DC gain at OUT = 0.6, 1.5, 2.35 V (servo through a 1e9 H choke; gain read at 0.1 Hz)
.csparam vddp={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 2u
XB vdd vss ibias vbn vbnc vbp vbpc bias
VREF inp 0 2.3
VDDO vddo 0 {vdd}
XO vddo vss inp inn out vbn vbnc vbp vbpc ota
* servo: fb = VREF + (OUT - VT); the choke passes DC only
VT vt 0 1.5
ES fb 0 VOL='2.3 + (v(out) - v(vt))'
LS fb inn 1e9
RG inn 0 1e12
CS inn ac 1
VAC ac 0 dc 0 ac 1
CL out 0 5p
.control
save out inn inp vdd#branch vddo#branch xo.fa xo.fb xo.xa xo.ya xo.yb xo.tail
let a0min = 1000
foreach vt 0.6 1.5 2.35
 alter VT dc = $vt
 op
 let iota = -i(vddo)
 let ibias = -i(vdd)
 let vos = v(inn) - v(inp)
 let vo = v(out)
 echo "vout = $&vo  vos = $&vos  iota = $&iota ibias_incl_ibias = $&ibias fa=$&v(xo.fa) fb=$&v(xo.fb) xa=$&v(xo.xa) yb=$&v(xo.yb) tail=$&v(xo.tail)"
 ac dec 5 0.1 0.2
 let a = vdb(out) - vdb(inn)
 meas ac a0 find a at=0.1
 echo "a0_db_at_$vt = $&a0"
 if a0 < a0min
  let a0min = a0
 end
end
echo "a0_db_min = $&a0min"
.endc
.end
