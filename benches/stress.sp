* stress: every device's gate voltages over a wake-up, a clean frame and an over-range frame
* The channel starts powered down at its DC operating point (IBIAS off, RST_N low); IBIAS
* steps to 2 uA at 2.7 us and RST_N is released 5 us later (architecture, "Power-down:
* IBIAS absent", waking), so frame n starts at tw(n) = tf(n) + 5 us. Frame 0 at 10% FS in
* the 10 nA range, frame 1 (the first with READ) at full scale in that range, frame 2 at
* 1000% FS (100 nA) in the same range, frame 3 at 50% FS in the 100 nA range (both banks
* change), frame 4 back in the 10 nA range, run to the end of its reset, so every shifter
* switches both ways and the reset after the over-range frame is in. The photocurrent
* changes during each frame's reset; RANGE mid-frame, a frame ahead of the cycle 0 that
* takes it. benches/stress.py adds the device measures over the whole run and picks the
* worst.
* Waking: wake_fs_error_pct, frame 1's swing from the end of its reset to READ against
* I*T/C_f, T between the reset and S/H gate edges and C_f of this corner on a bench copy
* of cap_array (as the row function takes it); wake_read_us, from IBIAS to that READ.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.include $ROOT/spice/cap_array.spice
.param dark=1
.option method=gear reltol=1e-4
.func tw(n) {tf(n) + 5u}
.csparam tw1={tw(1)} tw2={tw(2)} tend={tw(4) + 7u}
VRNG  range 0 pwl(0 0 {tw(2)+50u} 0 {tw(2)+50.01u} {vddd} {tw(3)+50u} {vddd}
+     {tw(3)+50.01u} 0)
IPH   vdd in pwl(0 1n {tw(1)+1u} 1n {tw(1)+1.01u} 10n {tw(2)+1u} 10n {tw(2)+1.01u} 100n
+     {tw(3)+1u} 100n {tw(3)+1.01u} 50n {tw(4)+1u} 50n {tw(4)+1.01u} 1n)
XCF   0 cf1 cf10 0 cap_array
VCF1  cf1 0 pwl(0 0 1u 0 1.1u 1)
VCF10 cf10 0 pwl(0 0 1u 0 1.1u 1)
.control
set num_threads=1
save out read rst in v(xdut.ctia_out) v(xdut.vdrv) v(xdut.g_rst) v(xdut.g_sh) i(vcf1)
* supplies and reference at their levels from t = 0: the fixture's ramps as steps
alter @vdds[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @vddd[pwl] = [ 0 $&vddd_level 1 $&vddd_level ]
alter @vrefs[pwl] = [ 0 2.3 1 2.3 ]
alter @ibias[pwl] = [ 0 0 2.7u 0 2.8u 2u ]
alter @vrstn[pwl] = [ 0 0 7.7u 0 7.701u $&vddd_level ]
* from the powered-down state through frames 0 to 4, to 1 us past frame 4's release
tran 20n $&tend 0 100n
meas tran ctia_out_min_v min v(xdut.ctia_out) from=0 to=$&tend
meas tran sum_max_v max v(in) from=0 to=$&tend
* waking: frame 1
meas tran cq1 integ i(vcf1) from=0 to=2u
let cf1 = -cq1
meas tran trst1 when v(rst)=0.5 fall=1 td=$&tw1 to=$&tw2
meas tran tread1 when v(read)=0.5 rise=1 td=$&tw1 to=$&tw2
meas tran vrst1 find v(out) at=trst1
meas tran vread1 find v(out) at=tread1
meas tran tg1 when v(xdut.g_rst)=v(xdut.vdrv)/2 fall=1 td=$&tw1 to=$&tw2
meas tran th1 when v(xdut.g_sh)=v(xdut.vdrv)/2 fall=1 td=$&tw1 to=$&tw2
let tint = th1 - tg1
let wake_fs_error_pct = abs((vrst1 - vread1)/(10n*tint/cf1) - 1)*100
let wake_read_us = (tread1 - 2.7u)*1e6
echo "wake_fs_error_pct = $&wake_fs_error_pct"
echo "wake_read_us = $&wake_read_us"
.endc
.end
