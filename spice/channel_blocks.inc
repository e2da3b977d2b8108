* gate nets g_* (VDRV domain); the 1.2 V phase pins keep their own names (SPICE node
* names ignore case, so the two must differ)
XBIAS VDD VSS IBIAS VBN VBNC VBP VBPC bias
XCTIA VDD VSS IN VREF CTIA_OUT CTIA_OUT g_rst g_rst_b g_s1 g_s1_b g_s10 g_s10_b VBN VBNC VBP VBPC ctia
XSH   VDD VSS CTIA_OUT HOLD g_sh g_sh_b sh
XBUF  VDD VSS HOLD OUT OUT VBN VBP buffer
* driver rail from VREF, SENSE tied to its output
XVDRV VDD VSS VREF VDRV VDRV VBN vdrv
* keep-alive bias and photocurrent sink while IBIAS is off
XSTBY VDD VSS VREF IBIAS VBN CTIA_OUT standby
* phase drivers (identical paths for RST and SH, so T = RST fall to SH fall is exact)
XIR   VDDD VSS RST rst_inv lvinv
XLR   VDD VDRV VDDD VSS rst_inv g_rst_b g_rst lvlshift
XIS   VDDD VSS SH sh_inv lvinv
XLS   VDD VDRV VDDD VSS sh_inv g_sh_b g_sh lvlshift
XL1   VDD VDRV VDDD VSS SEL1 g_s1 g_s1_b lvlshift
XL10  VDD VDRV VDDD VSS SEL10 g_s10 g_s10_b lvlshift
