* ratio_ibias: range ratio at IBIAS = 2 uA and with IBIAS doubled to 4 uA (DR-10: the
* finite-gm ramp error moves the ratio by less than 0.05%). Frames and gains as in the
* ratio deck: 1 nA and 9 nA in the 10 nA range (frames 1, 2), 10 nA and 90 nA in the
* 100 nA range (frames 3, 4); a second source of 2 uA beside the fixture's doubles IBIAS.
* ibias_shift_pct = |ratio(4 uA) / ratio(2 uA) - 1| in %.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 pwl(0 0 {tf(3)-10u} 0 {tf(3)-10u+1n} {vddd})
IPH   vdd in pwl(0 1n {tf(2)+1u} 1n {tf(2)+1.01u} 9n {tf(3)+1u} 9n {tf(3)+1.01u} 10n
+                {tf(4)+1u} 10n {tf(4)+1.01u} 90n)
IBIAS2 vdd ibias pwl(0 0 {tramp} 0)
.control
set num_threads=1
save out read rst
let ratio = vector(2)
let r = 0
foreach extra 0 2u
  reset
  alter @ibias2[pwl] = [ 0 0 $&tramp $extra ]
  * five frames: tf(5) = 580.5 us
  tran 20n 580.5u 0 100n
  let fs = vector(5)
  let k = 1
  repeat 4
    let td = 5.5u + k*115u
    let tend = td + 115u
    * td = tf(k) of the fixture: frame k starts there
    meas tran trst when v(rst)=0.5 fall=1 td=$&td to=$&tend
    meas tran tread when v(read)=0.5 rise=1 td=$&td to=$&tend
    meas tran vrst find v(out) at=trst
    meas tran vread find v(out) at=tread
    let fs[k] = vrst - vread
    let k = k + 1
  end
  let g10 = (fs[2] - fs[1])/8n
  let g100 = (fs[4] - fs[3])/80n
  let ratio[r] = g10/g100
  let r = r + 1
end
let ratio_2u = ratio[0]
let ratio_4u = ratio[1]
let ibias_shift_pct = abs(ratio_4u/ratio_2u - 1)*100
echo "ratio_2u = $&ratio_2u"
echo "ratio_4u = $&ratio_4u"
echo "ibias_shift_pct = $&ibias_shift_pct"
.endc
.end
