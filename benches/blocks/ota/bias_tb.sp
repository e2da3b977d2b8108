* bias bench: bias voltages, unit currents and unit Vds with cascodes
.csparam vddp={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 2u
XB vdd vss ibias vbn vbnc vbp vbpc bias
* test NMOS unit + cascode into 1.5 V
XTN1 tn vbn vss vss sg13_hv_nmos w=2u l=4u
XTN2 tnd vbnc tn vss sg13_hv_nmos w=8u l=2u
VTN tnd 0 1.5
XTP1 tp vbp vdd vdd sg13_hv_pmos w=6u l=4u
XTP2 tpd vbpc tp vdd sg13_hv_pmos w=12u l=1u
VTP tpd 0 1.5
.control
op
let ibt = -i(VDD)
let itn = i(VTN)
let itp = -i(VTP)
* the test PMOS unit draws from VDD too: take its current out
let ibias_self = ibt - abs(itp)
let vdsp = vddp - v(tp)
echo "vbn = $&v(vbn)"
echo "vbnc = $&v(vbnc)"
echo "vbp = $&v(vbp)"
echo "vbpc = $&v(vbpc)"
echo "i_nunit = $&itn"
echo "i_punit = $&itp"
echo "vds_nunit = $&v(tn)"
echo "vsd_punit = $&vdsp"
echo "i_bias_total = $&ibias_self"
let i_nunit_ua = abs(itn)*1e6
let i_punit_ua = abs(itp)*1e6
let i_bias_total_ua = ibias_self*1e6
echo "i_nunit_ua = $&i_nunit_ua"
echo "i_punit_ua = $&i_punit_ua"
echo "i_bias_total_ua = $&i_bias_total_ua"
.endc
.end
