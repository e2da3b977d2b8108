* lvlshift bench: power-up in the safe state, then delay, crossing and supply current
.option method=gear reltol=1e-4
.param tr=10u
VDD vdd 0 PWL(0 0 10u {vdd})
VDDD vddd 0 PWL(0 0 12u 0 22u {vddd})
* logic bridge: 0/VDDD with 0.5 ns edges, through 1 kOhm
VIN inx 0 PWL(0 0 25u 0 25.0005u {vddd} 27u {vddd} 27.0005u 0)
RIN inx in 1k
X1 vdd vddd 0 in out outb lvlshift
CL1 out 0 50f
CL2 outb 0 50f
.control
tran 0.05n 29u 0 10n
meas tran out_pu find v(out) at=11u
meas tran outb_pu find v(outb) at=11u
meas tran out_max_ramp max v(out) from=0 to=24u
meas tran outb_min_post min v(outb) from=11u to=24u
meas tran outb_pu2 find v(outb) at=24u
meas tran out_pu2 find v(out) at=24u
let vh = {vdd}/2
meas tran tin_r when v(in)=0.54 rise=1 from=24u
meas tran tout_r when v(out)=vh rise=1 from=24u
meas tran toutb_f when v(outb)=vh fall=1 from=24u
meas tran tin_f when v(in)=0.54 fall=1 from=26u
meas tran tout_f when v(out)=vh fall=1 from=26u
meas tran toutb_r when v(outb)=vh rise=1 from=26u
let d_r = tout_r - tin_r
let d_rb = toutb_f - tin_r
let d_f = tout_f - tin_f
let d_fb = toutb_r - tin_f
meas tran tcross1 when v(out)=v(outb) from=24.9u to=26u
meas tran vcross1 find v(out) at=tcross1
meas tran tcross2 when v(out)=v(outb) from=26.9u to=29u
meas tran vcross2 find v(out) at=tcross2
meas tran idd_st avg i(VDD) from=23.5u to=24.9u
meas tran iddd_st avg i(VDDD) from=23.5u to=24.9u
meas tran idd_st2 avg i(VDD) from=28u to=29u
meas tran q_vdd integ i(VDD) from=24.9u to=28.9u
meas tran q_vddd integ i(VDDD) from=24.9u to=28.9u
let qsw = -(q_vdd - idd_st*4u)
let qswd = -(q_vddd - iddd_st*4u)
echo "out_pu_v = $&out_pu"
echo "outb_pu_v = $&outb_pu"
meas tran vdd_pu find v(vdd) at=11u
let outb_pu_drop = vdd_pu - outb_pu
echo "outb_pu_drop_v = $&outb_pu_drop"
echo "out_max_before_vddd_v = $&out_max_ramp"
echo "outb_min_after_pu_v = $&outb_min_post"
echo "out_after_vddd_v = $&out_pu2"
echo "outb_after_vddd_v = $&outb_pu2"
echo "delay_out_rise_ns = $&d_r"
echo "delay_outb_fall_ns = $&d_rb"
echo "delay_out_fall_ns = $&d_f"
echo "delay_outb_rise_ns = $&d_fb"
echo "vcross_up_v = $&vcross1"
echo "vcross_dn_v = $&vcross2"
echo "idd_static_a = $&idd_st"
echo "iddd_static_a = $&iddd_st"
echo "idd_static_high_a = $&idd_st2"
echo "q_cycle_vdd_c = $&qsw"
echo "q_cycle_vddd_c = $&qswd"
.endc
.end
