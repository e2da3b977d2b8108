* overrange: 150% and 1000% of full scale in the 10 nA range, each followed by a 2% frame
* (DR-6). Frames 0 and 1 at 2% (frame 1 is the clean 2% frame), 2 at 150%, 3 at 2%, 4 at
* 1000%, 5 at 2%; the photocurrent changes during each frame's reset.
* after150_pct, after1000_pct: the 2% frame after each over-range frame against the clean
* one, in % of the 1.5 V full scale (INL limit 0.2%); split into OUT at the end of that
* frame's reset (rstlevel_after*_mv, the held and buffered reset level) and OUT at its READ
* (read_after*_pct), each against the clean frame.
* recovery: CTIA_OUT within 0.1 mV of its level at the reset's opening, timed from the
* reset closing (cycle 0) and from the bank re-select (cycle 2); margin_us is what is
* left of the 5 us reset. sum_max_v: highest V(SUM) over the over-range frames.
* Run as a deck it gives these figures; benches/overrange.py runs it with the largest
* voltage across every hv device added.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 0
IPH   vdd in pwl(0 0.2n {tf(2)+1u} 0.2n {tf(2)+1.01u} 15n {tf(3)+1u} 15n {tf(3)+1.01u} 0.2n
+     {tf(4)+1u} 0.2n {tf(4)+1.01u} 100n {tf(5)+1u} 100n {tf(5)+1.01u} 0.2n)
.control
set num_threads=1
save out read rst in v(xdut.ctia_out)
* six frames: tf(6) = 695.5 us
tran 20n 695.5u 0 100n
let fs = vector(6)
let vr = vector(6)
let vd = vector(6)
let k = 1
repeat 5
  let td = 5.5u + k*115u
  * td = tf(k) of the fixture: frame k starts there
  meas tran trst when v(rst)=0.5 fall=1 td=$&td
  meas tran tread when v(read)=0.5 rise=1 td=$&td
  meas tran vrst find v(out) at=trst
  meas tran vread find v(out) at=tread
  let fs[k] = vrst - vread
  let vr[k] = vrst
  let vd[k] = vread
  let k = k + 1
end
let clean2_fs_v = fs[1]
let after150_pct = abs(fs[3] - fs[1])/1.5*100
let after1000_pct = abs(fs[5] - fs[1])/1.5*100
echo "clean2_fs_v = $&clean2_fs_v"
echo "after150_pct = $&after150_pct"
echo "after1000_pct = $&after1000_pct"
let rstlevel_after150_mv = (vr[3] - vr[1])*1e3
let rstlevel_after1000_mv = (vr[5] - vr[1])*1e3
let read_after150_pct = abs(vd[3] - vd[1])/1.5*100
let read_after1000_pct = abs(vd[5] - vd[1])/1.5*100
echo "rstlevel_after150_mv = $&rstlevel_after150_mv"
echo "rstlevel_after1000_mv = $&rstlevel_after1000_mv"
echo "read_after150_pct = $&read_after150_pct"
echo "read_after1000_pct = $&read_after1000_pct"
* recovery in the resets of frames 1 (after a 2% frame), 3 and 5
let rec = vector(6)
let sel = vector(6)
let mar = vector(6)
foreach k 1 3 5
  let td = 5.5u + $k*115u - 0.6u
  meas tran tclose when v(rst)=0.5 rise=1 td=$&td
  meas tran topen when v(rst)=0.5 fall=1 td=$&td
  meas tran vfin find v(xdut.ctia_out) at=topen
  let err = abs(v(xdut.ctia_out) - vfin)
  meas tran tset when err=1e-4 fall=last from=$&tclose to=$&topen
  let rec[$k] = (tset - tclose)*1e6
  let sel[$k] = (tset - tclose - 2u)*1e6
  let mar[$k] = (topen - tset)*1e6
end
let recovery_clean_us = rec[1]
let recovery_after150_us = rec[3]
let recovery_after1000_us = rec[5]
let select_after1000_us = sel[5]
let margin_after1000_us = mar[5]
echo "recovery_clean_us = $&recovery_clean_us"
echo "recovery_after150_us = $&recovery_after150_us"
echo "recovery_after1000_us = $&recovery_after1000_us"
echo "from_select_after1000_us = $&select_after1000_us"
echo "margin_after1000_us = $&margin_after1000_us"
meas tran sum_max_v max v(in) from=235.5u to=695.5u
meas tran ctia_out_min_v min v(xdut.ctia_out) from=235.5u to=695.5u
.endc
.end
