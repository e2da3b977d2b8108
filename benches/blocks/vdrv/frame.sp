* vdrv bench: the rail through a frame's edges, with the four level shifters on their
* real switch cells as the channel wires them (RST and SH through lvinv, OUT_B the true
* drive), the core's extracted line capacitances (each line to VSS, to its complement and
* to the other phases' lines, and the reset line to VBN) and the channel's 10 fF wiring
* estimate on each line. Phases 0/VDDD with 0.5 ns edges through 1 kOhm, as the fixture
* drives them; cycle k at tc(k) = 2 us + k us, from the previous frame's hold (RST = SH =
* 0, SEL10 = 1): RST and SH rise at cycle 0, SEL10 falls at 1, SEL1 rises at 2, RST falls
* at 5, SH falls at 105. droop_mv_cK: level before the edge less the lowest in the 1 us
* after; residual_mv_cK: VDRV just before the edge against its settled level (40 to 100 us
* after cycle 5); q_pc_cK: charge drawn from VDRV by that edge; i_vdrv: the cell's own
* supply current over that quiet stretch, from the transient.
.option method=gear reltol=1e-4
.param t0=2u
.func tc(k) {t0 + k*1u}
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREFS vref_src 0 2.3
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias 2u
XB vdd 0 ibias vbn vbnc vbp vbpc bias
* the cell's supply through VMV, its rail to the shifters through VQ
VMV vdd vddv 0
XV vddv 0 vref vdrv vdrv vbn vdrv
VQ vdrv vdrvl 0
* phases
VRST brst 0 PWL(0 0 {tc(0)} 0 {tc(0)+0.5n} {vddd} {tc(5)} {vddd} {tc(5)+0.5n} 0)
VSH  bsh 0 PWL(0 0 {tc(0)} 0 {tc(0)+0.5n} {vddd} {tc(105)} {vddd} {tc(105)+0.5n} 0)
VS10 bs10 0 PWL(0 {vddd} {tc(1)} {vddd} {tc(1)+0.5n} 0)
VS1  bs1 0 PWL(0 0 {tc(2)} 0 {tc(2)+0.5n} {vddd})
RBR brst rst 1k
RBS bsh sh 1k
RB10 bs10 sel10 1k
RB1 bs1 sel1 1k
XIR vddd 0 rst rst_inv lvinv
XLR vdd vdrvl vddd 0 rst_inv g_rst_b g_rst lvlshift
XIS vddd 0 sh sh_inv lvinv
XLS vdd vdrvl vddd 0 sh_inv g_sh_b g_sh lvlshift
XL1 vdd vdrvl vddd 0 sel1 g_s1 g_s1_b lvlshift
XL10 vdd vdrvl vddd 0 sel10 g_s10 g_s10_b lvlshift
* switch cells on SUM and CTIA_OUT (held at the reset level), banks on their units
VSUM sum 0 2.3
VCO cout 0 2.3
XRST sum cout g_rst g_rst_b vdd 0 sw_rst
XS1 sum t1 g_s1 g_s1_b vdd 0 sw_rng
XH1 t1 cout g_s1_b g_s1 vdd 0 sw_rng
XS10 sum t10 g_s10 g_s10_b vdd 0 sw_rng
XH10 t10 cout g_s10_b g_s10 vdd 0 sw_rng
CT1 t1 cout 0.667p
CT10 t10 cout 6.67p
XSH vdd 0 cout hold g_sh g_sh_b sh
* lines: the core's extraction (to VSS with the lines' small couplings to other nets,
* and between a phase's two lines; VSS lines between the phases leave no coupling from
* one phase to another), plus 10 fF each of channel wiring
XWR   g_rst 0 cparasitic c=13.2f
XWRB  g_rst_b 0 cparasitic c=17.6f
XW1   g_s1 0 cparasitic c=22.0f
XW1B  g_s1_b 0 cparasitic c=21.8f
XW10  g_s10 0 cparasitic c=24.5f
XW10B g_s10_b 0 cparasitic c=16.6f
XWS   g_sh 0 cparasitic c=10f
XWSB  g_sh_b 0 cparasitic c=10f
XC10  g_s10 g_s10_b cparasitic c=8.68f
XC1   g_s1 g_s1_b cparasitic c=6.93f
XCR   g_rst g_rst_b cparasitic c=4.49f
XCRB  g_rst vbn cparasitic c=2.44f
.csparam t0={t0}
.control
set num_threads=1
save v(vdrv) v(vdrvl) i(vmv) i(vq) v(g_rst) v(g_rst_b) v(g_sh) v(g_sh_b) v(g_s1) v(g_s1_b)
+ v(g_s10) v(g_s10_b)
tran 0.02n 109u 0 5n
* level before the frame and its highest point, edges included
let tq0 = t0 - 1u
let tq1 = t0 - 0.05u
meas tran vlevel avg v(vdrv) from=$&tq0 to=$&tq1
meas tran vtop max v(vdrv) from=$&tq0 to=109u
echo "vdrv_level_v = $&vlevel"
echo "vdrv_max_v = $&vtop"
* settled level and the cell's own current over a quiet stretch
let ts0 = t0 + 45u
let ts1 = t0 + 105u
meas tran vset avg v(vdrv) from=$&ts0 to=$&ts1
meas tran ivdrv avg i(vmv) from=$&ts0 to=$&ts1
meas tran irail avg i(vq) from=$&ts0 to=$&ts1
let ivdrv_ua = ivdrv*1e6
echo "vdrv_settled_v = $&vset"
echo "i_vdrv_ua = $&ivdrv_ua"
* each edge: droop, residual just before it, charge drawn from VDRV
let dmax = 0
let rmax = 0
foreach k 0 1 2 5 105
  let te = t0 + $k*1u
  let tb0 = te - 0.2u
  let tb1 = te - 0.01u
  let ta1 = te + 1u
  let tq2 = te - 5n
  let tq3 = te + 300n
  unlet vb
  unlet vlo
  unlet qe
  meas tran vb avg v(vdrv) from=$&tb0 to=$&tb1
  meas tran vlo min v(vdrv) from=$&te to=$&ta1
  meas tran qe integ i(vq) from=$&tq2 to=$&tq3
  let droop = (vb - vlo)*1e3
  let resid = abs(vb - vset)*1e3
  let qpc = (qe - irail*305n)*1e12
  echo "droop_mv_c$k = $&droop"
  echo "residual_mv_c$k = $&resid"
  echo "q_pc_c$k = $&qpc"
  if droop > dmax
    let dmax = droop
  end
end
let res5 = 0
let res105 = 0
let tr5 = t0 + 5u - 0.01u
let tr105 = t0 + 105u - 0.01u
meas tran v5 find v(vdrv) at=$&tr5
meas tran v105 find v(vdrv) at=$&tr105
let res5 = abs(v5 - vset)*1e3
let res105 = abs(v105 - vset)*1e3
let resmax = res5
if res105 > res5
  let resmax = res105
end
echo "droop_max_mv = $&dmax"
echo "residual_release_mv = $&res5"
echo "residual_hold_mv = $&res105"
echo "residual_max_mv = $&resmax"
* gate lines beyond their rails over the frame
let lines_up = vector(8)
let lines_dn = vector(8)
let n = 0
foreach g g_rst g_rst_b g_sh g_sh_b g_s1 g_s1_b g_s10 g_s10_b
  let e_up = v($g) - v(vdrvl)
  unlet gu
  unlet gd
  meas tran gu max e_up from=$&tq0 to=109u
  meas tran gd min v($g) from=$&tq0 to=109u
  let lines_up[n] = gu
  let lines_dn[n] = gd
  let gu_mv = gu*1e3
  let gd_mv = -gd*1e3
  echo "above_rail_mv_$g = $&gu_mv"
  echo "below_vss_mv_$g = $&gd_mv"
  let n = n + 1
end
let gate_up_mv = 1e3*vecmax(lines_up)
let gate_dn_mv = -1e3*vecmin(lines_dn)
echo "gate_above_rail_mv = $&gate_up_mv"
echo "gate_below_vss_mv = $&gate_dn_mv"
.endc
.end
