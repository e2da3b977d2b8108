* standby: supply currents with the bias taken away (row standby_current, at 3.6 V)
* The channel powers up with the fixture's ramp and RST_N held low (the sequencer's safe
* state, RST = SH = 1) and IBIAS on; IBIAS stops at 10 us, in the order of the
* architecture's part "Power-down: IBIAS absent" (RST_N low first, then IBIAS). idd_ua is
* VDD's current beside the photocurrent (none, dark current zero) and the stopped IBIAS,
* iddd_ua the magnitude of VDDD's, both averaged from 50 to 60 us after IBIAS stops.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=0
.option method=gear reltol=1e-4
VRNG  range 0 0
IPH   vdd in 0
.control
set num_threads=1
save i(vdds) i(vddd) v(xdut.vdrv) v(in) v(xdut.ctia_out)
alter @vrstn[pwl] = [ 0 0 1 0 ]
alter @ibias[pwl] = [ 0 0 $&tramp 2u 10u 2u 10.1u 0 ]
tran 20n 70u 0 100n
meas tran iavg avg i(vdds) from=60u to=70u
meas tran idavg avg i(vddd) from=60u to=70u
meas tran vdrv_v find v(xdut.vdrv) at=70u
meas tran sum_v find v(in) at=70u
let idd_ua = -iavg*1e6
let iddd_ua = abs(idavg)*1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
