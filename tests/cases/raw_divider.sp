* raw_divider: a 3:1 divider swept over DC and an RC low-pass in AC, written as raw files
* Run in a scratch folder; writes divider.raw and lowpass.raw (ASCII) and divider_binary.raw.
VIN in 0 dc 0 ac 1
R1 in mid 2k
R2 mid 0 1k
R3 in lp 1k
C1 lp 0 1n
.control
set num_threads=1
dc vin 0 3 0.5
set filetype=ascii
write divider.raw v(in) v(mid) i(vin)
set filetype=binary
write divider_binary.raw v(in) v(mid) i(vin)
set filetype=ascii
ac dec 2 1k 1meg
write lowpass.raw v(lp)
.endc
.end
