* powerup: VDD ramps with VDDD low, then VDDD, then RST_N (DR-9; row powerup_fs_error)
* The fixture's supply and reference sources are turned into ramps here: VDD, VREF and
* IBIAS rise together over 0 to 20 us (a reference follows its supply), VDDD over 30 to
* 35 us, and RST_N is released at 42.7 us, so frame n starts at 45.5 us + n*115 us.
* The co-simulation's outputs do not follow VDDD: while VDDD is 0 they reach only the
* gates of VDDD-powered inverters (lvinv, the shifters' input stages), whose outputs
* stay at 0 either way.
* Safe state, from VDD = 1 V until the sequencer first moves (SEL1 rising in frame 0,
* cycle 2): RST and SH closed (g_rst and g_sh at the driver rail VDRV, their complements
* at 0), SEL1 and SEL10 open; unsafe_max_v is the largest departure of any of those eight
* gates from its safe rail, sum_max_v the highest V(SUM) until then.
* Frame 1, the first with READ, at 10 nA in the 10 nA range: fs_error_pct against
* I*T/C_f with T taken between the reset and S/H gate edges and C_f of this corner on a
* bench copy of cap_array, as the row function does; frame 2 repeats it
* (frame1_frame2_pct, against the 1.5 V full scale).
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.include $ROOT/spice/cap_array.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 0
IPH   vdd in 10n
XCF   0 cf1 cf10 0 cap_array
VCF1  cf1 0 pwl(0 0 1u 0 1.1u 1)
VCF10 cf10 0 pwl(0 0 1u 0 1.1u 1)
.control
set num_threads=1
save vdd vddd v(xdut.vdrv) in out read rst sel1 v(xdut.g_rst) v(xdut.g_rst_b) v(xdut.g_sh) v(xdut.g_sh_b)
+ v(xdut.g_s1) v(xdut.g_s1_b) v(xdut.g_s10) v(xdut.g_s10_b) i(vcf1)
alter @vdds[pwl] = [ 0 0 20u $&vdd_level ]
alter @vrefs[pwl] = [ 0 0 20u 2.3 ]
alter @ibias[pwl] = [ 0 0 20u 2u ]
alter @vddd[pwl] = [ 0 0 30u 0 35u $&vddd_level ]
alter @vrstn[pwl] = [ 0 0 42.7u 0 42.701u $&vddd_level ]
* three frames: frame 3 would start at 390.5 us
tran 20n 390.5u 0 100n
meas tran cq1 integ i(vcf1) from=0 to=2u
let cf1 = -cq1
* safe state
meas tran ton when v(vdd)=1 rise=1
meas tran tmove when v(sel1)=0.5 rise=1
let d1 = v(xdut.vdrv) - v(xdut.g_rst)
let d2 = v(xdut.g_rst_b)
let d3 = v(xdut.vdrv) - v(xdut.g_sh)
let d4 = v(xdut.g_sh_b)
let d5 = v(xdut.g_s1)
let d6 = v(xdut.vdrv) - v(xdut.g_s1_b)
let d7 = v(xdut.g_s10)
let d8 = v(xdut.vdrv) - v(xdut.g_s10_b)
let m12 = (d1 + d2 + abs(d1 - d2))/2
let m34 = (d3 + d4 + abs(d3 - d4))/2
let m56 = (d5 + d6 + abs(d5 - d6))/2
let m78 = (d7 + d8 + abs(d7 - d8))/2
let ma = (m12 + m34 + abs(m12 - m34))/2
let mb = (m56 + m78 + abs(m56 - m78))/2
let unsafe = (ma + mb + abs(ma - mb))/2
meas tran unsafe_max_v max unsafe from=ton to=tmove
meas tran sum_max_v max v(in) from=0 to=tmove
let tmove_us = tmove*1e6
echo "sequencer_moves_us = $&tmove_us"
* frames 1 and 2 from 160.5 us and 275.5 us
meas tran trst1 when v(rst)=0.5 fall=1 td=160.5u to=275.5u
meas tran tread1 when v(read)=0.5 rise=1 td=160.5u to=275.5u
meas tran trst2 when v(rst)=0.5 fall=1 td=275.5u to=390.5u
meas tran tread2 when v(read)=0.5 rise=1 td=275.5u to=390.5u
meas tran vrst1 find v(out) at=trst1
meas tran vread1 find v(out) at=tread1
meas tran vrst2 find v(out) at=trst2
meas tran vread2 find v(out) at=tread2
meas tran tg1 when v(xdut.g_rst)=v(xdut.vdrv)/2 fall=1 td=160.5u to=275.5u
meas tran th1 when v(xdut.g_sh)=v(xdut.vdrv)/2 fall=1 td=160.5u to=275.5u
let tint = th1 - tg1
let fs1 = vrst1 - vread1
let fs2 = vrst2 - vread2
let fs_error_pct = abs(fs1/(10n*tint/cf1) - 1)*100
let frame1_frame2_pct = abs(fs1 - fs2)/1.5*100
let tint_us = tint*1e6
let cf1_pf = cf1*1e12
echo "fs1_v = $&fs1"
echo "fs2_v = $&fs2"
echo "tint_us = $&tint_us"
echo "cf1_pf = $&cf1_pf"
echo "fs_error_pct = $&fs_error_pct"
echo "frame1_frame2_pct = $&frame1_frame2_pct"
.endc
.end
