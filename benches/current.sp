* current: supply current averaged over one whole frame, from a transient (row
* supply_current; the row holds at 3.3 V, 27 C, typical). VDD's source carries every
* block, the IBIAS reference current (fed from VDD) and the photocurrent. Frame 1 at
* half of full scale in the 10 nA range; the average runs from tf(1) to tf(2).
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 0
IPH   vdd in 5n
.control
set num_threads=1
save i(vdds) read
* two frames: tf(2) = 235.5 us; one whole frame from tf(1) = 120.5 us
tran 20n 235.5u 0 100n
meas tran iavg avg i(vdds) from=120.5u to=235.5u
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
