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
* anti-saturation clamp (DR-6): conducts only once CTIA_OUT falls a threshold below VBN
* (about 0.15 V), carrying an over-range photocurrent from SUM into the OTA's output, so
* the loop never opens and SUM stays at VREF; l = 2 um keeps its leakage at the lowest
* read level (0.63 V) inside the signal-dependent leakage budget
XCLAMP SUM VBN CTIA_OUT VSS sg13_hv_nmos w=1u l=2u ng=1
.ends ctia
