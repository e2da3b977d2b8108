* core_loop: the drawn CTIA core alone, OTA loop gain in reset (row pm_core_reset)
* Tian probe between the core's ports OTA_O and CTIA_OUT (LR-4); the bench photodiode on
* SUM, the S/H tracking into its 2 pF on CTIA_OUT; bias and S/H are bench copies of the
* channel's cells, and so is the driver rail that sets the gates' high level. Worst of no
* bank, C1 and C10 selected (DR-4).
.include $ROOT/spice/bias.spice
.include $ROOT/spice/sh.spice
.include $ROOT/spice/vdrv.spice
.param dark=1
.option method=gear reltol=1e-4
VDDS vdd 0 {vdd}
VREFS vref_src 0 2.3
RREF  vref_src vref 1k
CREF  vref 0 100p
IBIAS vdd ibias 2u
CPD   vdd sum 2p
XDPD  sum vdd dpantenna w=20u l=20u
BDARK vdd sum I = {dark}*20p*pwr(2, (temper-85)/10)
* gate drives: reset closed; k1, k10 select a bank
VK1 k1 0 dc 0
VK10 k10 0 dc 0
BGR  grst  0 V = v(vdrv)
VGRB grstb 0 0
BG1  gs1   0 V = v(k1)*v(vdrv)
BG1B gs1b  0 V = (1-v(k1))*v(vdrv)
BG10 gs10  0 V = v(k10)*v(vdrv)
BG10B gs10b 0 V = (1-v(k10))*v(vdrv)
XBIAS vdd 0 ibias vbn vbnc vbp vbpc bias
XVDRV vdd 0 vref vdrv vdrv vbn vdrv
BSHON gsh 0 V = v(vdrv)
XCORE vdd 0 sum vref ota_o ctia_out grst grstb gs1 gs1b gs10 gs10b vbn vbnc vbp vbpc ctia
VTIAN ota_o ctia_out dc 0 ac 0
ITIAN 0 ctia_out dc 0 ac 0
XSH   vdd 0 ctia_out hold gsh 0 sh
.control
set num_threads=1
let pm = vector(3)
let st = 0
repeat 3
  if st = 1
    alter vk1 dc=1
  end
  if st = 2
    alter vk1 dc=0
    alter vk10 dc=1
  end
  destroy all
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 40 10 1g
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 40 10 1g
  alter itian acmag=0
  let tv = -ac1.v(ota_o)/ac1.v(ctia_out)
  let ti = -ac2.i(vtian)/(1+ac2.i(vtian))
  let tl = (tv*ti-1)/(tv+ti+2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm[st] = 180 + phc
  let st = st + 1
end
let pm0 = pm[0]
let pm1 = pm[1]
let pm2 = pm[2]
let pmr = pm0
if pm1 < pmr
  let pmr = pm1
end
if pm2 < pmr
  let pmr = pm2
end
echo "pm_reset_none_deg = $&pm0"
echo "pm_reset_c1_deg = $&pm1"
echo "pm_reset_c10_deg = $&pm2"
echo "pm_reset_deg = $&pmr"
.endc
.end
