* lvlshift bench: power-up in the safe state, then delay, crossing, supply current and the
* largest excursion of any node beyond its rails, on its rail from the vdrv cell
* VDD, VREF and IBIAS ramp together over 0 to 10 us (a reference follows its supply), VDDD
* over 20 to 30 us; IN rises at 35 us and falls at 37 us. The shifter is loaded as the
* range shifter is in the channel: a series and a shunt range switch on the C10 bank, the
* core's extracted line capacitances of that pair (to each other and to VSS) and the
* channel's 10 fF wiring estimate on each line.
.option method=gear reltol=1e-4
.csparam vdd_level={vdd}
VDDS vdd 0 PWL(0 0 10u {vdd})
VREFS vref_src 0 PWL(0 0 10u 2.3)
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias PWL(0 0 10u 2u)
XB vdd 0 ibias vbn vbnc vbp vbpc bias
* the shifter's rail through a 0 V source, for its charge
XV vdd 0 vref vdrv vdrv vbn vdrv
VQ vdrv vdrvl 0
VDDD vddd 0 PWL(0 0 20u 0 30u {vddd})
* logic bridge: 0/VDDD with 0.5 ns edges, through 1 kOhm
VIN inx 0 PWL(0 0 35u 0 35.0005u {vddd} 37u {vddd} 37.0005u 0)
RIN inx in 1k
X1 vdd vdrvl vddd 0 in out outb lvlshift
* loads: S switch SUM-T10 (EN = OUT), H switch T10-CTIA_OUT (EN = OUT_B), C10 bank
VSUM sum 0 2.3
VCO cout 0 2.3
XS sum t10 out outb vdd 0 sw_rng
XH t10 cout outb out vdd 0 sw_rng
CT t10 cout 6.67p
XWP out outb cparasitic c=8.5f
XWO out 0 cparasitic c=13.1f
XWB outb 0 cparasitic c=14.7f
.control
set num_threads=1
save v(vdd) v(vddd) v(in) v(vdrv) v(vdrvl) v(out) v(outb) i(vq) i(vddd)
+ v(x1.n1) v(x1.n2) v(x1.x) v(x1.w) v(x1.z) v(x1.inb) v(x1.inbb)
tran 0.02n 39u 0 10n
* safe state after the ramp, VDDD still 0
meas tran out_pu find v(out) at=19u
meas tran outb_pu find v(outb) at=19u
meas tran vdrv_pu find v(vdrv) at=19u
meas tran out_max_ramp max v(out) from=0 to=34u
meas tran outb_low_pu min v(outb) from=12u to=34u
meas tran vdrv_low_pu min v(vdrv) from=12u to=34u
meas tran outb_pu2 find v(outb) at=34u
meas tran out_pu2 find v(out) at=34u
let outb_pu_drop = vdrv_pu - outb_pu
let outb_drop_max = vdrv_low_pu - outb_low_pu
echo "out_pu_v = $&out_pu"
echo "outb_pu_v = $&outb_pu"
echo "vdrv_pu_v = $&vdrv_pu"
echo "outb_pu_drop_v = $&outb_pu_drop"
echo "out_max_before_vddd_v = $&out_max_ramp"
echo "outb_below_vdrv_after_pu_v = $&outb_drop_max"
echo "out_after_vddd_v = $&out_pu2"
echo "outb_after_vddd_v = $&outb_pu2"
* delays and crossing at half the rail
meas tran vrail find v(vdrv) at=34.9u
let vh = vrail/2
meas tran tin_r when v(in)=0.6 rise=1 from=34u
meas tran tout_r when v(out)=vh rise=1 from=34u
meas tran toutb_f when v(outb)=vh fall=1 from=34u
meas tran tin_f when v(in)=0.6 fall=1 from=36u
meas tran tout_f when v(out)=vh fall=1 from=36u
meas tran toutb_r when v(outb)=vh rise=1 from=36u
let d_r = tout_r - tin_r
let d_rb = toutb_f - tin_r
let d_f = tout_f - tin_f
let d_fb = toutb_r - tin_f
let skew_r_ps = (toutb_f - tout_r)*1e12
let skew_f_ps = (toutb_r - tout_f)*1e12
meas tran tcross1 when v(out)=v(outb) from=34.9u to=36u
meas tran vcross1 find v(out) at=tcross1
meas tran tcross2 when v(out)=v(outb) from=36.9u to=39u
meas tran vcross2 find v(out) at=tcross2
echo "vdrv_v = $&vrail"
echo "delay_out_rise_ns = $&d_r"
echo "delay_outb_fall_ns = $&d_rb"
echo "delay_out_fall_ns = $&d_f"
echo "delay_outb_rise_ns = $&d_fb"
echo "skew_rise_ps = $&skew_r_ps"
echo "skew_fall_ps = $&skew_f_ps"
let skews = vector(2)
let skews[0] = abs(skew_r_ps)
let skews[1] = abs(skew_f_ps)
let skew_ps = vecmax(skews)
echo "skew_max_ps = $&skew_ps"
echo "vcross_up_v = $&vcross1"
echo "vcross_dn_v = $&vcross2"
* supply current, static and per edge; VQ carries the shifter's VDRV current
meas tran irail_st avg i(vq) from=33.5u to=34.9u
meas tran iddd_st avg i(vddd) from=33.5u to=34.9u
meas tran irail_st2 avg i(vq) from=38u to=39u
meas tran q_up integ i(vq) from=34.9u to=36.9u
meas tran q_dn integ i(vq) from=36.9u to=38.9u
meas tran q_vddd integ i(vddd) from=34.9u to=38.9u
let q_rise = q_up - irail_st*2u
let q_fall = q_dn - irail_st2*2u
let qswd = -(q_vddd - iddd_st*4u)
echo "irail_static_a = $&irail_st"
echo "iddd_static_a = $&iddd_st"
echo "irail_static_high_a = $&irail_st2"
echo "q_rise_vdrv_c = $&q_rise"
echo "q_fall_vdrv_c = $&q_fall"
echo "q_cycle_vddd_c = $&qswd"
* excursions over both edges (34.9 to 39 us): latch, inner and output nodes above VDRV
* and below VSS; the input inverters' nodes against VDDD
let e_up_n1 = v(x1.n1)-v(vdrvl)
let e_up_n2 = v(x1.n2)-v(vdrvl)
let e_up_x = v(x1.x)-v(vdrvl)
let e_up_w = v(x1.w)-v(vdrvl)
let e_up_z = v(x1.z)-v(vdrvl)
let e_up_o = v(out)-v(vdrvl)
let e_up_ob = v(outb)-v(vdrvl)
let e_up_i1 = v(x1.inb)-v(vddd)
let e_up_i2 = v(x1.inbb)-v(vddd)
meas tran up_n1 max e_up_n1 from=34.9u to=39u
meas tran up_n2 max e_up_n2 from=34.9u to=39u
meas tran up_x max e_up_x from=34.9u to=39u
meas tran up_w max e_up_w from=34.9u to=39u
meas tran up_z max e_up_z from=34.9u to=39u
meas tran up_o max e_up_o from=34.9u to=39u
meas tran up_ob max e_up_ob from=34.9u to=39u
meas tran up_i1 max e_up_i1 from=34.9u to=39u
meas tran up_i2 max e_up_i2 from=34.9u to=39u
meas tran dn_n1 min v(x1.n1) from=34.9u to=39u
meas tran dn_n2 min v(x1.n2) from=34.9u to=39u
meas tran dn_x min v(x1.x) from=34.9u to=39u
meas tran dn_w min v(x1.w) from=34.9u to=39u
meas tran dn_z min v(x1.z) from=34.9u to=39u
meas tran dn_o min v(out) from=34.9u to=39u
meas tran dn_ob min v(outb) from=34.9u to=39u
meas tran dn_i1 min v(x1.inb) from=34.9u to=39u
meas tran dn_i2 min v(x1.inbb) from=34.9u to=39u
* (compose would read a list of negative values as one difference: fill vectors instead)
let ups = vector(9)
let dns = vector(9)
let ups[0] = up_n1
let ups[1] = up_n2
let ups[2] = up_x
let ups[3] = up_w
let ups[4] = up_z
let ups[5] = up_o
let ups[6] = up_ob
let ups[7] = up_i1
let ups[8] = up_i2
let dns[0] = dn_n1
let dns[1] = dn_n2
let dns[2] = dn_x
let dns[3] = dn_w
let dns[4] = dn_z
let dns[5] = dn_o
let dns[6] = dn_ob
let dns[7] = dn_i1
let dns[8] = dn_i2
let latch_up_mv = 1e3*vecmax(ups[0,1])
let latch_dn_mv = -1e3*vecmin(dns[0,1])
let out_up_mv = 1e3*vecmax(ups[5,6])
let out_dn_mv = -1e3*vecmin(dns[5,6])
let exc_up_mv = 1e3*vecmax(ups)
let exc_dn_mv = -1e3*vecmin(dns)
echo "latch_above_rail_mv = $&latch_up_mv"
echo "latch_below_vss_mv = $&latch_dn_mv"
echo "out_above_rail_mv = $&out_up_mv"
echo "out_below_vss_mv = $&out_dn_mv"
echo "excursion_above_rail_mv = $&exc_up_mv"
echo "excursion_below_vss_mv = $&exc_dn_mv"
.endc
.end
