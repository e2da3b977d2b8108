* lvlshift power-up over VDD ramp times 0.1 us .. 1 ms on the vdrv cell's rail (VDDD and
* IN at 0 during the ramp), with IBIAS ramping with VDD and with IBIAS absent; VREF
* follows VDD. out_max: OUT's highest level; outb_low: OUT_B's largest drop below VDRV
* from 10 us after the ramp on (the rail itself is slew-limited to ~0.6 V/us by the vdrv
* cell, so after the fastest ramps it is still coming up at the ramp's end); vdrv_lag:
* VDD - VDRV at the ramp's end. With IBIAS absent the vdrv cell's clamp alone holds VDRV,
* one body-biased threshold below VDD.
.option method=gear reltol=1e-4
.param tr=10u ib=2u
VDD vdd 0 PWL(0 0 {tr} {vdd})
VREFS vref_src 0 PWL(0 0 {tr} 2.3)
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias PWL(0 0 {tr} {ib})
XB vdd 0 ibias vbn vbnc vbp vbpc bias
XV vdd 0 vref vdrv vdrv vbn vdrv
VDDD vddd 0 PWL(0 0 {1.2*tr+10u} 0 {1.2*tr+20u} {vddd})
VIN inx 0 0
RIN inx in 1k
X1 vdd vdrv vddd 0 in out outb lvlshift
CL1 out 0 50f
CL2 outb 0 50f
.control
set num_threads=1
let k = 0
foreach ib_level 2e-6 0
  foreach t 1e-7 1e-6 1e-5 1e-4 1e-3
    alterparam tr = $t
    alterparam ib = $ib_level
    reset
    let tstop = 1.2*$t + 22u
    let tmx = tstop/400
    tran 1n $&tstop 0 $&tmx
    let drop = v(vdrv) - v(outb)
    let vdd_lag = v(vdd) - v(vdrv)
    let tsettle = $t + 10u
    let tend = tstop - tmx
    unlet omax
    unlet oblow
    unlet vend
    unlet vlag
    meas tran omax max v(out)
    meas tran oblow max drop from=$&tsettle to=$&tend
    meas tran vend find v(vdrv) at=$&tend
    meas tran vlag find vdd_lag at=$t
    let ib_ua = $ib_level*1e6
    let tr_us = $t*1e6
    echo "ibias_ua_$&k = $&ib_ua"
    echo "tr_us_$&k = $&tr_us"
    echo "out_max_v_$&k = $&omax"
    echo "outb_low_v_$&k = $&oblow"
    echo "vdrv_end_v_$&k = $&vend"
    echo "vdrv_lag_v_$&k = $&vlag"
    let k = k + 1
  end
end
.endc
.end
