* lvlshift power-up over VDD ramp times 0.1 us .. 1 ms (VDDD and IN at 0 during the ramp)
.option method=gear reltol=1e-4
.param tr=10u
VDD vdd 0 PWL(0 0 {tr} {vdd})
VDDD vddd 0 PWL(0 0 {1.2*tr} 0 {1.2*tr+10u} {vddd})
VIN inx 0 0
RIN inx in 1k
X1 vdd vddd 0 in out outb lvlshift
CL1 out 0 50f
CL2 outb 0 50f
.control
let k = 0
foreach t 0.1u 1u 10u 100u 1m
  alterparam tr = $t
  reset
  let tstop = 1.2*$t + 12u
  let tmx = tstop/200
  tran 1n $&tstop 0 $&tmx
  meas tran omax max v(out)
  meas tran obmin min v(outb) from=$t to=$&tstop
  echo "tr_$&k = $t"
  echo "out_max_v_$&k = $&omax"
  echo "outb_min_after_ramp_v_$&k = $&obmin"
  let k = k + 1
end
.endc
.end
