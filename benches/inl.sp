* inl: integral nonlinearity in both ranges (rows inl_10n, inl_100n)
* Six levels, 60, 2, 100, 20, 80 and 40% of full scale, in successive frames (out of
* order, so that memory from one frame to the next shows, DR-6), first in the 10 nA
* range (frames 1-6), then in the 100 nA range (frames 7-12; RANGE taken at frame 7's
* cycle 0). Frame 0 (the first after RST_N, no READ) runs at 60%.
* fs = OUT at the end of reset - OUT at READ. A least-squares line through (I, fs);
* inl = largest residual over min(1.5 V, fitted swing at full scale), in % (DR-12).
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 pwl(0 0 {tf(7)-10u} 0 {tf(7)-10u+1n} {vddd})
IPH   vdd in pwl(0 6n {tf(1)+1u} 6n {tf(1)+1.01u} 6n {tf(2)+1u} 6n {tf(2)+1.01u} 0.2n
+     {tf(3)+1u} 0.2n {tf(3)+1.01u} 10n {tf(4)+1u} 10n {tf(4)+1.01u} 2n
+     {tf(5)+1u} 2n {tf(5)+1.01u} 8n {tf(6)+1u} 8n {tf(6)+1.01u} 4n
+     {tf(7)+1u} 4n {tf(7)+1.01u} 60n {tf(8)+1u} 60n {tf(8)+1.01u} 2n
+     {tf(9)+1u} 2n {tf(9)+1.01u} 100n {tf(10)+1u} 100n {tf(10)+1.01u} 20n
+     {tf(11)+1u} 20n {tf(11)+1.01u} 80n {tf(12)+1u} 80n {tf(12)+1.01u} 40n)
.control
set num_threads=1
save out read rst
* thirteen frames: tf(13) = 1500.5 us
tran 20n 1500.5u 0 100n
let x = vector(6)
let x[0] = 0.6
let x[1] = 0.02
let x[2] = 1.0
let x[3] = 0.2
let x[4] = 0.8
let x[5] = 0.4
let r = 0
repeat 2
  let y = vector(6)
  let j = 0
  repeat 6
    let k = 1 + 6*r + j
    let td = 5.5u + k*115u
    let tend = td + 115u
    * td = tf(k) of the fixture: frame k starts there
    meas tran trst when v(rst)=0.5 fall=1 td=$&td to=$&tend
    meas tran tread when v(read)=0.5 rise=1 td=$&td to=$&tend
    meas tran vrst find v(out) at=trst
    meas tran vread find v(out) at=tread
    let y[j] = vrst - vread
    let j = j + 1
  end
  source $ROOT/benches/lib/inl_fit.ctl
  * for the datasheet's plot
  echo "residuals of range $&r in % FS: $&inl_res_pct"
  if r = 0
    let inl10 = inl_pct
  else
    let inl100 = inl_pct
  end
  let r = r + 1
end
echo "inl10_pct = $&inl10"
echo "inl100_pct = $&inl100"
.endc
.end
