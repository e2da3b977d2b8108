* lvinv: output with VDDD still at 0 (IN high, as the sequencer's safe-state RST and SH
* would be once VDDD is up), then levels and delay into a level shifter's input
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VDDD vddd 0 pwl(0 0 10u 0 12u {vddd})
* driver rail from the vdrv cell (bias cell on IBIAS = 2 uA from VDD, VREF through the
* fixture's 1 kOhm)
VREFS vref_src 0 2.3
RREF vref_src vref 1k
CREF vref 0 100p
IBIAS vdd ibias 2u
XB vdd 0 ibias vbn vbnc vbp vbpc bias
XV vdd 0 vref vdrv vdrv vbn vdrv
* logic bridge: 0/VDDD with 0.5 ns edges, through 1 kOhm
VIN inx 0 pwl(0 {vddd} 15u {vddd} 15.0005u 0 17u 0 17.0005u {vddd})
RIN inx a 1k
X1 vddd 0 a y lvinv
XL vdd vdrv vddd 0 y out outb lvlshift
CL1 out 0 50f
CL2 outb 0 50f
.control
tran 0.05n 19u 0 10n
meas tran y_vddd_off max v(y) from=0 to=9u
meas tran y_low find v(y) at=14.9u
meas tran y_high find v(y) at=16.9u
meas tran ta when v(a)=v(vddd)/2 fall=1 from=14u
meas tran ty when v(y)=v(vddd)/2 rise=1 from=14u
meas tran ta2 when v(a)=v(vddd)/2 rise=1 from=16u
meas tran ty2 when v(y)=v(vddd)/2 fall=1 from=16u
let y_low_mv = y_low*1e3
let y_off_mv = y_vddd_off*1e3
let y_high_v = y_high
let delay_rise_ns = (ty - ta)*1e9
let delay_fall_ns = (ty2 - ta2)*1e9
echo "y_vddd_off_mv = $&y_off_mv"
echo "y_low_mv = $&y_low_mv"
echo "y_high_v = $&y_high_v"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
