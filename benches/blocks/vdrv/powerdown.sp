* vdrv bench: the driver rail with its bias taken away, at DC operating points
* Power-down as the architecture orders it: RST_N low (RST = SH = 1, SEL1 = SEL10 = 0),
* then IBIAS stops (VBN at 0); VREF stays at 2.3 V; VDDD on or off. The bias cell on
* IBIAS = 0, the cell wired as the channel wires it (SENSE on VDRV) and its four level
* shifters as the channel drives them (RST and SH through lvinv). VDD at 3.6 V (the
* ratings) and 3.0 V (the safe state's lowest rail), at the corner's process and
* temperature. With VDDD off no input holds the latches: the nodesets and the sweep of
* VDDD below keep the state that RST_N left (N1 high, OUT = 0). Each point is taken with
* the shunt from every node at 1e15 Ohm and again at 1e17 Ohm: shift_mv is the largest
* move of VDRV and the eight gate lines, inner_shift_mv that of the cell's inner nodes
* (D, M, TAIL, FB), which sit on leakage currents with the tail off: at -40 C the 1e15 Ohm
* shunt is larger than the leakage that sets TAIL.
* vdrv_v: VDRV; i_vdd_ua: the cell's own current from VDD; stress_v_DEVICE: a device's
* larger of |V_GS| and |V_GD| at 3.6 V, VDDD on or off, at either shunt; safe_departure_mv:
* the largest departure of a gate line from its safe-state rail (VSS or VDRV).
.option method=gear reltol=1e-4 rshunt=1e15
VDDS vdd 0 3.6
VSS vss 0 0
VREF vref 0 2.3
IBIAS vdd ibias 0
XB vdd vss ibias vbn vbnc vbp vbpc bias
* the cell's supply through VMV, its rail to the shifters through VQ
VMV vdd vddv 0
XV vddv vss vref vdrv vdrv vbn vdrv
VQ vdrv vdrvl 0
* phases with RST_N low, 0/VDDD through the fixture's 1 kOhm
VDDD vddd 0 {vddd}
VRST brst vddd 0
VSH bsh vddd 0
VS1 bs1 0 0
VS10 bs10 0 0
RBR brst rst 1k
RBS bsh sh 1k
RB1 bs1 sel1 1k
RB10 bs10 sel10 1k
XIR vddd vss rst rst_inv lvinv
XLR vdd vdrvl vddd vss rst_inv g_rst_b g_rst lvlshift
XIS vddd vss sh sh_inv lvinv
XLS vdd vdrvl vddd vss sh_inv g_sh_b g_sh lvlshift
XL1 vdd vdrvl vddd vss sel1 g_s1 g_s1_b lvlshift
XL10 vdd vdrvl vddd vss sel10 g_s10 g_s10_b lvlshift
.nodeset v(xlr.n1)=2 v(xlr.n2)=0 v(xls.n1)=2 v(xls.n2)=0
.nodeset v(xl1.n1)=2 v(xl1.n2)=0 v(xl10.n1)=2 v(xl10.n2)=0
.nodeset v(vdrv)=2.4
.csparam vddd_level={vddd}
.control
set num_threads=1
* OPERATING POINTS
* VDDD swept from its level to 0 (RST and SH follow it), each point from the one before,
* so the latches keep the state that VDDD left: with nodesets alone, gmin stepping lost
* it (tt, 3.6 V: every latch at 0.7 V, 35 uA from VDRV) and a direct solution flipped it
* (tt, 3.0 V). The sweep's first point is VDDD on, its last VDDD off.
set names = ( at3v6_on at3v6_off at3v0_on at3v0_off )
set near = ( )
set far = ( )
foreach level 3.6 3.0
  alter vdds dc = $level
  option rshunt = 1e17
  dc vddd $&vddd_level 0 -0.04
  set far = ( $far $curplot $curplot )
  option rshunt = 1e15
  dc vddd $&vddd_level 0 -0.04
  set near = ( $near $curplot $curplot )
end
setplot const
* DEVICES OF THE CELL (drain, gate, source)
set devices = ( xt xm1 xm2 xm3 xm4 xpd xp xnb )
set drains = ( xv.tail xv.m xv.d xv.m xv.d xv.d vdrv vddv )
set gates = ( vbn xv.fb vref xv.m xv.m xv.d xv.d vddv )
set sources = ( vss xv.tail xv.tail vddv vddv vddv vddv vdrv )
set lines = ( vdrv g_rst g_rst_b g_sh g_sh_b g_s1 g_s1_b g_s10 g_s10_b )
set inner = ( xv.d xv.m xv.tail xv.fb )
let stress = vector(8)*0
let vdrv_top = 0
let vdrv_bottom = 10
let idd_top = 0
let shift_top = 0
let inner_top = 0
let departure_top = 0
let j = 0
foreach name $names
  let j = j + 1
  set p = $near[$&j]
  set q = $far[$&j]
  * VDDD on: the sweep's first point; off: its last
  let at = 0
  if j = 2 | j = 4
    let at = length({$p}.v(vdrv)) - 1
  end
  let vd = {$p}.v(vdrv)[at]
  let idd_ua = {$p}.i(vmv)[at]*1e6
  let irail_ua = {$p}.i(vq)[at]*1e6
  let iddd_ua = -{$p}.i(vddd)[at]*1e6
  echo "vdrv_v_$name = $&vd"
  echo "i_vdd_ua_$name = $&idd_ua"
  echo "i_shifters_ua_$name = $&irail_ua"
  echo "i_vddd_ua_$name = $&iddd_ua"
  if vd > vdrv_top
    let vdrv_top = vd
  end
  if vd < vdrv_bottom
    let vdrv_bottom = vd
  end
  if idd_ua > idd_top
    let idd_top = idd_ua
  end
  * the point against the same point at 1e17 Ohm: the rail and the gate lines, and the
  * cell's inner nodes, which sit on leakage currents
  let shift = 0
  foreach node $lines
    let move = abs({$p}.v($node)[at] - {$q}.v($node)[at])
    if move > shift
      let shift = move
    end
  end
  let inner_shift = 0
  foreach node $inner
    let move = abs({$p}.v($node)[at] - {$q}.v($node)[at])
    if move > inner_shift
      let inner_shift = move
    end
  end
  let shift_mv = shift*1e3
  let inner_mv = inner_shift*1e3
  echo "shift_mv_$name = $&shift_mv"
  echo "inner_shift_mv_$name = $&inner_mv"
  if shift_mv > shift_top
    let shift_top = shift_mv
  end
  if inner_mv > inner_top
    let inner_top = inner_mv
  end
  * safe state: RST and SH closed (true line at VDRV), SEL1 and SEL10 open
  let departure = vector(8)
  let departure[0] = abs({$p}.v(vdrv)[at] - {$p}.v(g_rst)[at])
  let departure[1] = abs({$p}.v(g_rst_b)[at])
  let departure[2] = abs({$p}.v(vdrv)[at] - {$p}.v(g_sh)[at])
  let departure[3] = abs({$p}.v(g_sh_b)[at])
  let departure[4] = abs({$p}.v(g_s1)[at])
  let departure[5] = abs({$p}.v(vdrv)[at] - {$p}.v(g_s1_b)[at])
  let departure[6] = abs({$p}.v(g_s10)[at])
  let departure[7] = abs({$p}.v(vdrv)[at] - {$p}.v(g_s10_b)[at])
  let departure_mv = 1e3*vecmax(departure)
  echo "safe_departure_mv_$name = $&departure_mv"
  if departure_mv > departure_top
    let departure_top = departure_mv
  end
  * device voltages at 3.6 V, at either shunt
  if j < 3
    foreach r $p $q
      let k = 0
      foreach device $devices
        let i = k + 1
        let vgs = abs({$r}.v($gates[$&i])[at] - {$r}.v($sources[$&i])[at])
        let vgd = abs({$r}.v($gates[$&i])[at] - {$r}.v($drains[$&i])[at])
        let worst = (vgs + vgd + abs(vgs - vgd))/2
        if worst > stress[k]
          let stress[k] = worst
        end
        let k = k + 1
      end
    end
  end
end
let k = 0
foreach device $devices
  let worst = stress[k]
  echo "stress_v_$device = $&worst"
  let k = k + 1
end
let stress_top = vecmax(stress)
echo "vdrv_max_v = $&vdrv_top"
echo "vdrv_min_v = $&vdrv_bottom"
echo "i_vdd_max_ua = $&idd_top"
echo "stress_max_v = $&stress_top"
echo "shift_max_mv = $&shift_top"
echo "inner_shift_max_mv = $&inner_top"
echo "safe_departure_max_mv = $&departure_top"
.endc
.end
