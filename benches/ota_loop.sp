* ota_loop: the OTA's loop gain in the CTIA by a Tian probe at CTIA_OUT (rows pm_ota_*)
* The loop is the ctia cell (extracted where drawn) with the probe between its ports
* OTA_O and CTIA_OUT, which the channel joins (LR-4), loaded as in the channel: the S/H
* tracking into 2 pF and the buffer on the ADC's 5 pF.
* The photodiode (2 pF, forward junction, dark current) is on SUM; VREF through its
* source impedance. Switch gates are held at 0/VDRV by the bench, VDRV from the channel's
* driver rail cell.
* States: reset with no bank, with C1 and with C10 (pm_reset_deg = worst, DR-4);
* integrate in each range, with a noiseless 100 MOhm DC path across C_f to set the
* operating point (DR-1); V(CTIA_OUT) and V(SUM) are printed there.
.param dark=1
VDDS vdd 0 {vdd}
VREFS vref_src 0 2.3
RREF  vref_src vref 1k
CREF  vref 0 100p
IBIAS vdd ibias 2u
CPD   vdd sum 2p
XDPD  sum vdd dpantenna w=20u l=20u
BDARK vdd sum I = {dark}*20p*pwr(2, (temper-85)/10)
* gate drives: kr, k1, k10 in 0..1 select the state
VKR kr 0 dc 1
VK1 k1 0 dc 0
VK10 k10 0 dc 0
BGR  grst  0 V = v(kr)*v(vdrv)
BGRB grstb 0 V = (1-v(kr))*v(vdrv)
BG1  gs1   0 V = v(k1)*v(vdrv)
BG1B gs1b  0 V = (1-v(k1))*v(vdrv)
BG10 gs10  0 V = v(k10)*v(vdrv)
BG10B gs10b 0 V = (1-v(k10))*v(vdrv)
XBIAS vdd 0 ibias vbn vbnc vbp vbpc bias
XVDRV vdd 0 vref vdrv vdrv vbn vdrv
BSHON gsh 0 V = v(vdrv)
XL    vdd 0 sum vref ota_o ctia_out grst grstb gs1 gs1b gs10 gs10b vbn vbnc vbp vbpc ctia
* Tian probe: 0 V and 0 A sources for AC injection
VTIAN ota_o ctia_out dc 0 ac 0
ITIAN 0 ctia_out dc 0 ac 0
XSH   vdd 0 ctia_out hold gsh 0 sh
XBUF  vdd 0 hold out out vbn vbp buffer
CADC  out 0 5p
* convergence aid for the operating points: the loop's own levels (a starting guess only)
.nodeset v(sum)=2.3 v(ctia_out)=2.3 v(vbn)=0.8
* noiseless DC path across C_f for the integrate states, 100 MOhm (1e15 = absent in reset);
* its pole, 2.4 kHz with C1, lies three decades below the loop crossover
RDC   sum ctia_out 1e15 noisy=0
.control
set num_threads=1
let pm = vector(5)
let vo = vector(5)
let vs = vector(5)
let st = 0
repeat 5
  if st = 0
    alter vkr dc=1
    alter vk1 dc=0
    alter vk10 dc=0
    alter rdc 1e15
  end
  if st = 1
    alter vk1 dc=1
  end
  if st = 2
    alter vk1 dc=0
    alter vk10 dc=1
  end
  if st = 3
    alter vkr dc=0
    alter vk1 dc=1
    alter vk10 dc=0
    alter rdc 1e8
  end
  if st = 4
    alter vk1 dc=0
    alter vk10 dc=1
  end
  destroy all
  op
  let vop_out = v(ctia_out)
  let vop_sum = v(sum)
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
  let vo[st] = op1.vop_out
  let vs[st] = op1.vop_sum
  let st = st + 1
end
let pmr = pm[0]
if pm[1] < pmr
  let pmr = pm[1]
end
if pm[2] < pmr
  let pmr = pm[2]
end
let pm0 = pm[0]
let pm1 = pm[1]
let pm2 = pm[2]
let pmi10 = pm[3]
let pmi100 = pm[4]
let vout10 = vo[3]
let vsum10 = vs[3]
let vout100 = vo[4]
let vsum100 = vs[4]
echo "pm_reset_none_deg = $&pm0"
echo "pm_reset_c1_deg = $&pm1"
echo "pm_reset_c10_deg = $&pm2"
echo "pm_reset_deg = $&pmr"
echo "pm_int10_deg = $&pmi10"
echo "pm_int100_deg = $&pmi100"
echo "int10_ctia_out_v = $&vout10"
echo "int10_sum_v = $&vsum10"
echo "int100_ctia_out_v = $&vout100"
echo "int100_sum_v = $&vsum100"
.endc
.end
