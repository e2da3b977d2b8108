* cap_array: C1 and C10 by the charge each takes on a 1 V step (top plates driven, COM
* and VSS grounded), and their ratio
X1 0 c1 c10 0 cap_array
V1 c1 0 pwl(0 0 1u 0 1.1u 1)
V10 c10 0 pwl(0 0 1u 0 1.1u 1)
.control
tran 10n 2u
meas tran q1 integ i(v1) from=0 to=2u
meas tran q10 integ i(v10) from=0 to=2u
let c1_pf = -q1*1e12
let c10_pf = -q10*1e12
let c10_over_c1 = q10/q1
echo "c1_pf = $&c1_pf"
echo "c10_pf = $&c10_pf"
echo "c10_over_c1 = $&c10_over_c1"
.endc
.end
