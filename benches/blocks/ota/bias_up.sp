* bias power-up: VDD ramps 0 -> {vdd} in 20 us with the IBIAS source from VDD; the bias nets settle
* to their DC values (no zero-current state: VBNC's feed is an uncascoded mirror from VBN).
VDD vdd 0 PWL(0 0 20u {vdd})
VSS vss 0 0
IB vdd ibias 2u
XB vdd vss ibias vbn vbnc vbp vbpc bias
.option method=gear reltol=1e-4
.control
tran 20n 60u
let vdd_end = v(vdd)[length(v(vdd))-1]
meas tran vbn_end find v(vbn) at=60u
meas tran vbnc_end find v(vbnc) at=60u
meas tran vbp_end find v(vbp) at=60u
meas tran vbpc_end find v(vbpc) at=60u
meas tran idd_end find i(vdd) at=60u
.endc
.end
