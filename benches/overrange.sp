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
* The device voltages of an over-range frame are the row stress's (benches/stress.sp).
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
* fresh names and a window of one frame in each pass: a failed meas keeps the old value
* of its name, an unbounded one finds the next frame's edge; a figure that rests on a
* missing one prints empty
foreach k 1 3 5
  let td = 5.5u + $k*115u
  let tend = td + 115u
  * td = tf(k) of the fixture: frame k starts there
  meas tran trst_$k when v(rst)=0.5 fall=1 td=$&td to=$&tend
  meas tran tread_$k when v(read)=0.5 rise=1 td=$&td to=$&tend
  meas tran vrst_$k find v(out) at=trst_$k
  meas tran vread_$k find v(out) at=tread_$k
end
let clean2_fs_v = vrst_1 - vread_1
let after150_pct = abs(vrst_3 - vread_3 - clean2_fs_v)/1.5*100
let after1000_pct = abs(vrst_5 - vread_5 - clean2_fs_v)/1.5*100
echo "clean2_fs_v = $&clean2_fs_v"
echo "after150_pct = $&after150_pct"
echo "after1000_pct = $&after1000_pct"
let rstlevel_after150_mv = (vrst_3 - vrst_1)*1e3
let rstlevel_after1000_mv = (vrst_5 - vrst_1)*1e3
let read_after150_pct = abs(vread_3 - vread_1)/1.5*100
let read_after1000_pct = abs(vread_5 - vread_1)/1.5*100
echo "rstlevel_after150_mv = $&rstlevel_after150_mv"
echo "rstlevel_after1000_mv = $&rstlevel_after1000_mv"
echo "read_after150_pct = $&read_after150_pct"
echo "read_after1000_pct = $&read_after1000_pct"
* recovery in the resets of frames 1 (after a 2% frame), 3 and 5
foreach k 1 3 5
  let td = 5.5u + $k*115u - 0.6u
  let tend = td + 115u
  meas tran tclose_$k when v(rst)=0.5 rise=1 td=$&td to=$&tend
  meas tran topen_$k when v(rst)=0.5 fall=1 td=$&td to=$&tend
  meas tran vfin_$k find v(xdut.ctia_out) at=topen_$k
  let err_$k = abs(v(xdut.ctia_out) - vfin_$k)
  meas tran tset_$k when err_$k=1e-4 fall=last from=tclose_$k to=topen_$k
end
let recovery_clean_us = (tset_1 - tclose_1)*1e6
let recovery_after150_us = (tset_3 - tclose_3)*1e6
let recovery_after1000_us = (tset_5 - tclose_5)*1e6
let select_after1000_us = (tset_5 - tclose_5 - 2u)*1e6
let margin_after1000_us = (topen_5 - tset_5)*1e6
echo "recovery_clean_us = $&recovery_clean_us"
echo "recovery_after150_us = $&recovery_after150_us"
echo "recovery_after1000_us = $&recovery_after1000_us"
echo "from_select_after1000_us = $&select_after1000_us"
echo "margin_after1000_us = $&margin_after1000_us"
meas tran sum_max_v max v(in) from=235.5u to=695.5u
meas tran ctia_out_min_v min v(xdut.ctia_out) from=235.5u to=695.5u
.endc
.end
