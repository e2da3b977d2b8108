* frame: full-scale output in both ranges (rows function_typ and function)
* Frame 0 (first after RST_N, no READ) and frame 1 in the 10 nA range at 10 nA; frame 2
* in the 100 nA range at 100 nA. fs = OUT at the end of reset - OUT at READ, same frame.
* fs_error_pct: worst range against 1.5 V. gain_error_pct: worst range against
* I*T/C_f, with T measured between the reset and S/H gate edges inside the channel and
* C_f measured in this deck on a bench copy of cap_array (design review DR-8).
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
* range: 10 nA range (0) for frames 0-1, 100 nA range (1) taken at frame 2's cycle 0
VRNG  range 0 pwl(0 0 {tf(2)-10u} 0 {tf(2)-10u+1n} {vddd})
* photocurrent into IN, changed during frame 2's reset
IPH   vdd in pwl(0 10n {tf(2)+1u} 10n {tf(2)+1u+10n} 100n)
* bench copy of the feedback array (LR-3): C_f of this corner by charge on a 1 V step
.include $ROOT/spice/cap_array.spice
XCF   0 cf1 cf10 0 cap_array
VCF1  cf1 0 pwl(0 0 1u 0 1.1u 1)
VCF10 cf10 0 pwl(0 0 1u 0 1.1u 1)
.control
set num_threads=1
save out read rst sh v(xdut.ctia_out) v(xdut.g_rst) v(xdut.g_sh) i(vcf1) i(vcf10)
* three frames: tf(3) = 350.5 us
tran 20n 350.5u 0 100n
meas tran q1 integ i(vcf1) from=0 to=2u
meas tran q10 integ i(vcf10) from=0 to=2u
let cf1 = -q1
let cf10 = -q10
* frame 1 (10 nA range) and frame 2 (100 nA range)
* tf(1) = 120.5 us, tf(2) = 235.5 us
meas tran trst1 when v(rst)=0.5 fall=1 td=120.5u to=235.5u
meas tran trst2 when v(rst)=0.5 fall=1 td=235.5u to=350.5u
meas tran tread1 when v(read)=0.5 rise=1 td=120.5u to=235.5u
meas tran tread2 when v(read)=0.5 rise=1 td=235.5u to=350.5u
meas tran vrst1 find v(out) at=trst1
meas tran vrst2 find v(out) at=trst2
meas tran vread1 find v(out) at=tread1
meas tran vread2 find v(out) at=tread2
* integration time T: reset gate falls (switch opens) to S/H gate falls, frame 1
meas tran tg1 when v(xdut.g_rst)=1.5 fall=1 td=120.5u to=235.5u
meas tran th1 when v(xdut.g_sh)=1.5 fall=1 td=120.5u to=235.5u
let tint = th1 - tg1
let fs10 = vrst1 - vread1
let fs100 = vrst2 - vread2
let e10 = abs(fs10 - 1.5)/1.5*100
let e100 = abs(fs100 - 1.5)/1.5*100
let g10 = abs(fs10/(10n*tint/cf1) - 1)*100
let g100 = abs(fs100/(100n*tint/cf10) - 1)*100
let fserr = e10
if e100 > e10
  let fserr = e100
end
let gerr = g10
if g100 > g10
  let gerr = g100
end
echo "fs10_v = $&fs10"
echo "fs100_v = $&fs100"
echo "vreset10_v = $&vrst1"
let tint_us = tint*1e6
echo "tint_us = $&tint_us"
let cf1_pf = cf1*1e12
let cf10_pf = cf10*1e12
echo "cf1_pf = $&cf1_pf"
echo "cf10_pf = $&cf10_pf"
echo "fs_error_pct = $&fserr"
echo "gain_error_pct = $&gerr"
* waveforms of the run for the main job's plot (make acquire)
wrdata frame_wave.txt v(out) v(xdut.ctia_out) v(rst) v(sh) v(read)
.endc
.end
