* stress: every device's gate voltages over a clean frame and an over-range frame (LD-2)
* Frame 0 at 10% FS in the 10 nA range, frame 1 at 1000% FS (100 nA) in the same range,
* frame 2 at 50% FS in the 100 nA range (both banks change), frame 3 back in the 10 nA
* range, run to the end of its reset, so every shifter switches both ways and the reset
* after the over-range frame is in. The photocurrent changes during each frame's reset;
* RANGE mid-frame, two frames of synchroniser ahead of the cycle 0 that takes it.
* benches/stress.py adds the device measures over the window below and picks the worst.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 pwl(0 0 {tf(1)+50u} 0 {tf(1)+50.01u} {vddd} {tf(2)+50u} {vddd}
+     {tf(2)+50.01u} 0)
IPH   vdd in pwl(0 1n {tf(1)+1u} 1n {tf(1)+1.01u} 100n {tf(2)+1u} 100n {tf(2)+1.01u} 50n
+     {tf(3)+1u} 50n {tf(3)+1.01u} 1n)
.control
set num_threads=1
save out read rst in v(xdut.ctia_out)
* frames 0 to 3, to 1 us past frame 3's release (cycle 5)
tran 20n 357.5u 0 100n
meas tran ctia_out_min_v min v(xdut.ctia_out) from=5.5u to=357.5u
meas tran sum_max_v max v(in) from=5.5u to=357.5u
.endc
.end
