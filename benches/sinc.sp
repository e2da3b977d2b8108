* sinc: sinusoidal photocurrents on the transistors, 10 nA range (make sinc, recorded)
* Frame n carries 5 nA + 4 nA cos(2 pi f_n (t - t_c)), its cosine at its peak in the
* middle of frame n's integration window (t_c = tf(n) + 55 us), so that the frame's swing
* above the DC frame's is 4 nA T/C_f sinc(f_n T). The offset keeps the photodiode in
* reverse. The cosine fades in during the reset (cycles 1 to 3) and out after READ
* (cycles 111 to 113), so the current has no step. Frame 0 gives no READ; frame 1 is
* the DC frame (offset alone); frames 2 to 9 run below, at and between the nulls of
* sinc(fT).
* swing_n_v = OUT at the end of reset - OUT at READ, frame n; f_n_hz its frequency.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1 idc=5n iac=4n
.option method=gear reltol=1e-4
.func fsig(n) {n < 1.5 ? 0 : n < 2.5 ? 1k : n < 3.5 ? 5k : n < 4.5 ? 8k : n < 5.5 ? 10k :
+ n < 6.5 ? 15k : n < 7.5 ? 20k : n < 8.5 ? 25k : 30k}
.func frame(t) {floor((t - t0)/tframe)}
.func phase(t) {t - t0 - frame(t)*tframe}
.func fade(t) {max(0, min(1, min((phase(t) - 1u)/2u, (113u - phase(t))/2u)))}
VRNG  range 0 0
BPH   vdd in I = {idc} + {iac}*(frame(time) > 1.5 ? fade(time) : 0)*cos(2*pi*fsig(frame(time))*(phase(time) - 55u))
.control
set num_threads=1
save out read rst
* ten frames: tf(10) = 1155.5 us
tran 20n 1155.5u 0 100n
compose freqs values 0 0 1k 5k 8k 10k 15k 20k 25k 30k
let n = 1
repeat 9
  let td = 5.5u + n*115u
  let tend = td + 115u
  let fn = freqs[n]
  meas tran trst when v(rst)=0.5 fall=1 td=$&td to=$&tend
  meas tran tread when v(read)=0.5 rise=1 td=$&td to=$&tend
  meas tran vrst find v(out) at=trst
  meas tran vread find v(out) at=tread
  let swing = vrst - vread
  echo f_{$&n}_hz = $&fn
  echo swing_{$&n}_v = $&swing
  let n = n + 1
end
.endc
.end
