* sh bench: pedestal vs input level, droop in 5 us, tracking lag on a 15 mV/us ramp
* the bias cell, driver rail and level shifter are bench copies of the channel's cells
.include $ROOT/spice/bias.spice
.include $ROOT/spice/vdrv.spice
.include $ROOT/spice/lvlshift.spice
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
* driver rail from the vdrv cell (bias cell on IBIAS = 2 uA from VDD, VREF through the
* fixture's 1 kOhm)
VREFS vref_src 0 2.3
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias 2u
XB vdd 0 ibias vbn vbnc vbp vbpc bias
XV vdd 0 vref vdrv vdrv vbn vdrv
* 1e15 Ohm from every node to ground: in one mismatch sample at ss_hot ngspice's operating
* point took VBN to -3e17 V and the transient could not start
.option rshunt=1e15
* gate drive from the level shifter; the channel's VDDD inverter makes SH = 1 -> IN = 0,
* so EN = OUT_B and EN_B = OUT; opening at 1 us
VIN inx 0 PWL(0 0 1u 0 1.0005u {vddd})
RIN inx lin 1k
XL vdd vdrv vddd 0 lin en_b en lvlshift
* DC level copy (CTIA_OUT modelled as an ideal source)
VSIG sig 0 1.5
X1 vdd 0 sig hold en en_b sh
* ramp copy: CTIA_OUT falls at 15 mV/us (full scale), ends at the opening at level vend
.param vend=0.8
VR rsig 0 PWL(0 {vend+0.015} 1u {vend} 2u {vend-0.015})
X2 vdd 0 rsig rhold en en_b sh
.control
compose lv values 0.6 0.8 1.2 1.5 1.8 2.0 2.2 2.35
let n = length(lv)
let ped = vector(n)
let droop = vector(n)
let i = 0
while i < n
  let x = lv[i]
  alter VSIG dc = $&x
  tran 0.02n 6.4u 0 5n
  meas tran h0 find v(hold) at=0.99u
  meas tran h1 find v(hold) at=1.3u
  meas tran h2 find v(hold) at=6.3u
  let p = (h1 - h0)*1e3
  let dr = (h2 - h1)*1e3
  let tr = (h0 - x)*1e3
  let ped[i] = p
  let droop[i] = abs(dr)
  echo "level_v_$&i = $&x"
  echo "ped_mv_$&i = $&p"
  echo "droop_5us_mv_$&i = $&dr"
  echo "track_err_mv_$&i = $&tr"
  let i = i + 1
end
let pmax = maximum(ped)
let pmin = minimum(ped)
let pchg = pmax - pmin
echo "ped_max_mv = $&pmax"
echo "ped_min_mv = $&pmin"
echo "ped_change_0v6_2v35_mv = $&pchg"
let pabs = vecmax(abs(ped))
let dmax = vecmax(droop)
echo "ped_abs_max_mv = $&pabs"
echo "droop_max_mv = $&dmax"
* ramp copy: lag while tracking, and held value against the input at the opening
foreach ve 0.8 1.9 2.2
  alterparam vend = $ve
  reset
  tran 0.02n 1.4u 0 5n
  meas tran lag find v(rhold) at=0.99u
  meas tran vr find v(rsig) at=0.99u
  meas tran vi find v(rsig) at=1.0u
  meas tran hh find v(rhold) at=1.3u
  let lagmv = (lag - vr)*1e3
  let herr = (hh - vi)*1e3
  echo "ramp_end_v = $ve"
  echo "ramp_lag_mv = $&lagmv"
  echo "ramp_held_err_mv = $&herr"
end
.endc
.end
