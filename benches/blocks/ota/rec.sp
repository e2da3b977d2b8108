* OTA reset recovery: OUT clipped low with SUM pulled up (over-range), then the reset loop closes
* at t = 10 us (10 kOhm switch; closed also before 0.5 us for the operating point); settling of OUT to within 0.1 mV of its final value, 4 us later.
* a: no bank; b: 6.67 pF across INN-OUT (brief's config b)
.csparam vddp={vdd}
VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 2.3
VCTL ctl 0 PWL(0 1 0.5u 1 0.501u 0 10u 0 10.001u 1)
* over-range photocurrent into SUM until 9 us; bench PD forward junction clamps SUM near VDD + 0.5 V
IOVa 0 inna PWL(0 0 1u 0 1.01u 2u 9u 2u 9.01u 0)
IOVb 0 innb PWL(0 0 1u 0 1.01u 6u 9u 6u 9.01u 0)
* PD forward junction: the kit p+/n-well diode, 400 um2
.model swr sw vt=0.5 vh=0 ron=10k roff=1e12
IBa vdd iba 2u
XBa vdd vss iba vbna vbnca vbpa vbpca bias
XOa vdd vss vref inna oa vbna vbnca vbpa vbpca ota
Cpda inna vdd 2p
XDpda inna vdd dpantenna w=20u l=20u
XCsa inna vss cparasitic c=300f
Rsha oa ha 5k
XCha ha vss cap_cmim w=36.45u l=36.45u
XCwa oa vss cparasitic c=200f
Sa oa inna ctl 0 swr
IBb vdd ibb 2u
XBb vdd vss ibb vbnb vbncb vbpb vbpcb bias
XOb vdd vss vref innb ob vbnb vbncb vbpb vbpcb ota
Cpdb innb vdd 2p
XDpdb innb vdd dpantenna w=20u l=20u
XCsb innb vss cparasitic c=300f
Rshb ob hb 5k
XChb hb vss cap_cmim w=36.45u l=36.45u
XCwb ob vss cparasitic c=200f
Sb ob innb ctl 0 swr
XCfb innb ob cap_cmim w=66.6u l=66.6u
.option method=gear reltol=1e-4 rshunt=1e13
.control
save oa ob inna innb
tran 2n 30u 0 5n
foreach k a b
 meas tran vclip_$k find v(o$k) at=9.9u
 meas tran vsum_$k find v(inn$k) at=9.9u
 meas tran vfin_$k avg v(o$k) from=25u to=30u
 let e = abs(v(o$k) - vfin_$k)
 meas tran tset_$k when e=1e-4 fall=last
 let ts = tset_$k - 10u
 meas tran err4 find e at=14u
 echo "tsettle_$k = $&ts"
 echo "err_4us_$k = $&err4"
end
wrdata rec_out.txt v(oa) v(ob) v(inna) v(innb)
.endc
.end
