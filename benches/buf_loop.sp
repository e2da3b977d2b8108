* buf_loop: the buffer's loop gain in unity gain on the ADC's 5 pF, by a Tian probe
* between its output and the output net (row pm_buffer). The held level on INP is swept
* over the signal range, 0.6 to 2.35 V, where the complementary input pair hands over
* from one half to the other (DR-5); pm_deg is the worst level.
.param vin=1.5
VDDS vdd 0 {vdd}
IBIAS vdd ibias 2u
XBIAS vdd 0 ibias vbn vbnc vbp vbpc bias
VIN  hold 0 {vin}
XBUF vdd 0 hold o_fb bo vbn vbp buffer
* probe: driver side bo (buffer output), load side o_fb (pin wiring, ADC, INN)
VTIAN bo o_fb dc 0 ac 0
ITIAN 0 o_fb dc 0 ac 0
XWO  o_fb 0 cparasitic c=50f
CADC o_fb 0 5p
.control
set num_threads=1
let pm = vector(8)
let lv = vector(8)
let k = 0
foreach v 0.6 0.85 1.1 1.35 1.6 1.85 2.1 2.35
  alter vin dc=$v
  destroy all
  alter vtian acmag=1
  alter itian acmag=0
  ac dec 40 10 1g
  alter vtian acmag=0
  alter itian acmag=1
  ac dec 40 10 1g
  alter itian acmag=0
  let tv = -ac1.v(bo)/ac1.v(o_fb)
  let ti = -ac2.i(vtian)/(1+ac2.i(vtian))
  let tl = (tv*ti-1)/(tv+ti+2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tmag=1 fall=1
  meas ac phc find tph at=fc
  let pm[k] = 180 + phc
  let lv[k] = $v
  let k = k + 1
end
let pmw = vecmin(pm)
let k = 0
repeat 8
  let p = pm[k]
  let l = lv[k]
  echo "level_v_$&k = $&l"
  echo "pm_deg_level_$&k = $&p"
  let k = k + 1
end
echo "pm_deg = $&pmw"
.endc
.end
