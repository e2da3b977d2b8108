* supply: full-scale shift from VDD 3.0 to 3.6 V at the corner's process and
* temperature (row fs_shift). Three frames at each rail: frame 1 at 10 nA in the 10 nA
* range, frame 2 at 100 nA in the 100 nA range (frame 0 gives no READ).
* fs_shift_pct = worst range |fs(3.6 V) - fs(3.0 V)| over the 1.5 V full scale, in %.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 pwl(0 0 {tf(2)-10u} 0 {tf(2)-10u+1n} {vddd})
IPH   vdd in pwl(0 10n {tf(2)+1u} 10n {tf(2)+1.01u} 100n)
.control
set num_threads=1
save out read rst
let fs = vector(4)
let k = 0
foreach rail 3.0 3.6
  alterparam vdd = $rail
  reset
  * three frames: tf(3) = 350.5 us
  tran 20n 350.5u 0 100n
  * frames 1 and 2 from tf(1) = 120.5 us and tf(2) = 235.5 us
  meas tran trst1 when v(rst)=0.5 fall=1 td=120.5u to=235.5u
  meas tran tread1 when v(read)=0.5 rise=1 td=120.5u to=235.5u
  meas tran trst2 when v(rst)=0.5 fall=1 td=235.5u to=350.5u
  meas tran tread2 when v(read)=0.5 rise=1 td=235.5u to=350.5u
  meas tran vrst1 find v(out) at=trst1
  meas tran vread1 find v(out) at=tread1
  meas tran vrst2 find v(out) at=trst2
  meas tran vread2 find v(out) at=tread2
  let fs[k] = vrst1 - vread1
  let fs[k+1] = vrst2 - vread2
  let k = k + 2
end
let fs10_30 = fs[0]
let fs100_30 = fs[1]
let fs10_36 = fs[2]
let fs100_36 = fs[3]
let s10 = abs(fs[2] - fs[0])/1.5*100
let s100 = abs(fs[3] - fs[1])/1.5*100
let shift = s10
if s100 > s10
  let shift = s100
end
echo "fs10_3v0_v = $&fs10_30"
echo "fs10_3v6_v = $&fs10_36"
echo "fs100_3v0_v = $&fs100_30"
echo "fs100_3v6_v = $&fs100_36"
echo "fs_shift_pct = $&shift"
.endc
.end
