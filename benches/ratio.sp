* ratio: range ratio, gain of the 10 nA range over that of the 100 nA range (row
* range_ratio, 30 mismatch samples). Each gain is taken from 10% and 90% of full scale,
* so offsets and the dark output cancel: gain = (fs(90%) - fs(10%)) / (0.8 I_FS).
* Frames: 0 (no READ) and 1 at 1 nA, 2 at 9 nA in the 10 nA range; 3 at 10 nA and
* 4 at 90 nA in the 100 nA range (RANGE taken at frame 3's cycle 0).
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 pwl(0 0 {tf(3)-10u} 0 {tf(3)-10u+1n} {vddd})
IPH   vdd in pwl(0 1n {tf(2)+1u} 1n {tf(2)+1.01u} 9n {tf(3)+1u} 9n {tf(3)+1.01u} 10n
+                {tf(4)+1u} 10n {tf(4)+1.01u} 90n)
.control
set num_threads=1
save out read rst
* five frames: tf(5) = 580.5 us
tran 20n 580.5u 0 100n
let fs = vector(5)
let k = 1
repeat 4
  let td = 5.5u + k*115u
  let tend = td + 115u
  * td = tf(k) of the fixture: frame k starts there
  meas tran trst when v(rst)=0.5 fall=1 td=$&td to=$&tend
  meas tran tread when v(read)=0.5 rise=1 td=$&td to=$&tend
  meas tran vrst find v(out) at=trst
  meas tran vread find v(out) at=tread
  let fs[k] = vrst - vread
  let k = k + 1
end
let g10 = (fs[2] - fs[1])/8n
let g100 = (fs[4] - fs[3])/80n
let ratio = g10/g100
echo "ratio = $&ratio"
.endc
.end
