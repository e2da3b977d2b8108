* dark: dark output in the 10 nA range with no photocurrent and no dark current (rows
* dark_output, dark_output_hot): charge injection of the reset switch, the S/H pedestal
* and switch leakage, untrimmed. dark_mv = |OUT at READ - OUT at the end of reset|,
* frame 1 (frame 0 is the first after RST_N and gives no READ).
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=0
.option method=gear reltol=1e-4
VRNG  range 0 0
IPH   vdd in 0
.control
set num_threads=1
save out read rst
* two frames: tf(2) = 235.5 us
tran 20n 235.5u 0 100n
* frame 1 from tf(1) = 120.5 us
meas tran trst1 when v(rst)=0.5 fall=1 td=120.5u to=235.5u
meas tran tread1 when v(read)=0.5 rise=1 td=120.5u to=235.5u
meas tran vrst1 find v(out) at=trst1
meas tran vread1 find v(out) at=tread1
let dark_mv = abs(vread1 - vrst1)*1000
echo "dark_mv = $&dark_mv"
.endc
.end
