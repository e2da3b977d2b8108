* standby block deck: the keep-alive current, the detector's threshold, the sink's level
* with 1 uA and its leakage when biased. The bias cell as in the channel; VREF 2.3 V
* through the fixture's 1 kOhm; VDD at the corner's level.
* keep_alive_na: current into IBIAS with the pin open; ibias_switch_na: pin current at
* which EN crosses VREF/2 (the sink lets go above it); vref_ua_on/_off: current from VREF
* biased and not (one cell); sink_1u_v, sink_10n_v: CTIA_OUT with 1 uA and 10 nA into it, unbiased;
* en_biased_mv: EN with 2 uA on the pin; leak_pa: the sink's current from CTIA_OUT at
* 2.35 V, biased (85 C is where it is largest; the OTA drives that node).
.option method=gear reltol=1e-4
VDD vdd 0 {vdd}
VREFS vref_src 0 2.3
RREF vref_src vref 1k
VMR vref vrefc 0
IBIAS vdd ibias 0
VMK ibias ibias_b 0
XB vdd 0 ibias_b vbn vbnc vbp vbpc bias
XS vdd 0 vrefc ibias vbn cout standby
VCO cout 0 2.35
* a second cell for the sink's level, a current into its CTIA_OUT; its keep-alive output
* goes to VSS, so that the pin sees one keep-alive
XS2 vdd 0 vref 0 vbn cin standby
ISINK 0 cin 1u
RCIN cin 0 1e12
.control
set num_threads=1
save all
op
let vsink = v(cin)
echo "sink_1u_v = $&vsink"
alter isink dc=10n
op
let vsink = v(cin)
echo "sink_10n_v = $&vsink"
alter isink dc=0
op
let keep = i(vmk)*1e9
let vref_off = i(vmr)*1e6
echo "keep_alive_na = $&keep"
echo "vref_ua_off = $&vref_off"
dc ibias 0 2u 1n
meas dc ibias_switch when v(xs.en)=1.15 fall=1
let isw = ibias_switch*1e9
echo "ibias_switch_na = $&isw"
* biased: the sweep's last point, 2 uA (a fresh operating point at 2 uA found a false
* solution at ss_hot, VBN at 1e16 V, that a continuation does not)
let last = length(v(xs.en)) - 1
let en_mv = v(xs.en)[last]*1e3
let leak = -i(vco)[last]*1e12
let vref_on = i(vmr)[last]*1e6
echo "en_biased_mv = $&en_mv"
echo "leak_pa = $&leak"
echo "vref_ua_on = $&vref_on"
.endc
.end
