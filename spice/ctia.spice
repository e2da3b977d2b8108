* ctia: the drawn CTIA core (OTA, reset switch, range switches, feedback array)
.include ota.spice
.include sw_rst.spice
.include sw_rng.spice
.include cap_array.spice

* OTA_O is the OTA's output; the channel joins it to CTIA_OUT, and a loop bench probes
* between the two
.subckt ctia VDD VSS SUM VREF OTA_O CTIA_OUT rst rst_b s1 s1_b s10 s10_b VBN VBNC VBP VBPC
XOTA  VDD VSS VREF SUM OTA_O VBN VBNC VBP VBPC ota
XRST  SUM CTIA_OUT rst rst_b VDD VSS sw_rst
* range banks: series switch to SUM, shunt to CTIA_OUT when deselected (DR-10)
XS1   SUM T1 s1 s1_b VDD VSS sw_rng
XH1   T1 CTIA_OUT s1_b s1 VDD VSS sw_rng
XS10  SUM T10 s10 s10_b VDD VSS sw_rng
XH10  T10 CTIA_OUT s10_b s10 VDD VSS sw_rng
XCAP  CTIA_OUT T1 T10 VSS cap_array
.ends ctia
