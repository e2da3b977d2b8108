* channel (parent): the Neclume photodiode channel.
* IN is the photodiode's anode (photocurrent flows in); VREF = 2.3 V and IBIAS = 2 uA
* (sunk) are pins fed by the chip; RST SH SEL1 SEL10 are the sequencer's phases in the
* 1.2 V domain (VDDD). Each phase is level-shifted to 0/VDRV true and complement, VDRV
* being the driver rail (at most 3.2 V, so no gate sees more than the kit's 3.3 V). Every
* lvlshift powers up with OUT = 0: the select switches then power up open, and the reset
* and S/H phases go through lvinv first and use the shifter's OUT_B as their true drive,
* so reset and track power up closed (architecture, decision 5; DR-9).
* The S/H tracks through reset and integrate and opens at hold; the buffer drives the
* ADC in unity gain (INN tied to OUT).
.subckt channel VDD VSS VDDD IN VREF IBIAS OUT RST SH SEL1 SEL10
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
* wiring between the blocks, as extracted from the drawn channel (signoff run
* signoff/channel_top.toml at commit e9c3135), less the blocks' own: HOLD (S/H to
* buffer), OUT (to the pin; 21 fF of it to VSS, the rest to the quiet lines beside it),
* and the gate lines from the shifters to the core's and the S/H's pins, each pair with
* its coupling
XWH   HOLD VSS cparasitic c=3f
XWO   OUT VSS cparasitic c=55f
XWR   g_rst VSS cparasitic c=8.4f
XWRB  g_rst_b VSS cparasitic c=8.2f
XWRP  g_rst g_rst_b cparasitic c=4.9f
XWS   g_sh VSS cparasitic c=0.5f
XWSB  g_sh_b VSS cparasitic c=0.5f
XWSP  g_sh g_sh_b cparasitic c=0.9f
XW1   g_s1 VSS cparasitic c=6.9f
XW1B  g_s1_b VSS cparasitic c=6.5f
XW1P  g_s1 g_s1_b cparasitic c=3.9f
XW10  g_s10 VSS cparasitic c=3.9f
XW10B g_s10_b VSS cparasitic c=3.6f
XW10P g_s10 g_s10_b cparasitic c=2.1f
.ends channel
