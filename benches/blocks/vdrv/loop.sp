* vdrv loop gain on its own decoupling, by voltage injection (Middlebrook) between VDRV
* and SENSE, the divider's top (a gate-free resistive input, against the 15 pF driving
* side: the injection is exact to well above the crossover); T = -V(vdrv)/V(sense).
* VDD swept over the corner's process and temperature, 3.0 to 3.6 V: where the loop
* gain stays below 0 dB (the pass in dropout, VDRV = VDD less a few mV) no margin is
* read and loop_gain_db gives the low-frequency gain; pm_deg is the worst over the
* points in regulation. Levels at each VDD from the operating point, the bias cell on
* IBIAS = 2 uA from VDD, VREF through the fixture's 1 kOhm.
.option method=gear reltol=1e-4
VDDS vdd 0 {vdd}
VREFS vref_src 0 2.3
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias 2u
XB vdd 0 ibias vbn vbnc vbp vbpc bias
XV vdd 0 vref vdrv sense vbn vdrv
VAC sense vdrv dc 0 ac 1
.control
set num_threads=1
let pmmin = 1000
let ugfmax = 0
let vdmax = 0
let lagmax = 0
let k = 0
foreach vs 3.0 3.1 3.15 3.2 3.3 3.45 3.6
  alter vdds dc = $vs
  op
  let vd = v(vdrv)
  let lag = $vs - vd
  let lag_mv = lag*1e3
  echo "vdd_v_$&k = $vs"
  echo "vdrv_v_$&k = $&vd"
  echo "vdd_less_vdrv_mv_$&k = $&lag_mv"
  if vd > vdmax
    let vdmax = vd
  end
  if $vs < 3.21
    if lag > lagmax
      let lagmax = lag
    end
  end
  ac dec 20 100 1g
  let t = -v(vdrv)/v(sense)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let a0 = tdb[0]
  echo "loop_gain_db_$&k = $&a0"
  if a0 > 0
    unlet ugf
    unlet phu
    meas ac ugf when tdb=0 cross=1
    meas ac phu find tph at=ugf
    let pm = 180 + phu
    echo "ugf_hz_$&k = $&ugf"
    echo "pm_deg_$&k = $&pm"
    if pm < pmmin
      let pmmin = pm
    end
    if ugf > ugfmax
      let ugfmax = ugf
    end
  end
  destroy all
  let k = k + 1
end
let lagmax_mv = lagmax*1e3
* no point in regulation leaves no margin to print
if pmmin > 999
  unlet pmmin
end
echo "pm_deg = $&pmmin"
echo "ugf_max_hz = $&ugfmax"
echo "vdrv_max_dc_v = $&vdmax"
echo "vdd_less_vdrv_max_mv = $&lagmax_mv"
.endc
.end
