* OTA input offset (mismatch runs): servo sets OUT = 1.5 V, offset = V(INN) - V(INP); bias included
VDD vdd 0 {vdd}
VSS vss 0 0
IB vdd ibias 2u
XB vdd vss ibias vbn vbnc vbp vbpc bias
VREF inp 0 2.3
XO vdd vss inp inn out vbn vbnc vbp vbpc ota
ES fb 0 VOL='2.3 + (v(out) - 1.5)'
LS fb inn 1e9
RG inn 0 1e12
.control
op
let vos = v(inn) - v(inp)
echo "vos = $&vos"
.endc
.end
