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
* the blocks and the nets between them, shared with the drawn channel's schematic, which
* leaves out the estimated wiring below
.include channel_blocks.inc
* estimated wiring: HOLD (S/H to buffer, short and shielded), OUT (to the pin), and the
* gate lines from the shifters to the core's and the S/H's pins
XWH   HOLD VSS cparasitic c=20f
XWO   OUT VSS cparasitic c=50f
XWR   g_rst VSS cparasitic c=10f
XWRB  g_rst_b VSS cparasitic c=10f
XWS   g_sh VSS cparasitic c=10f
XWSB  g_sh_b VSS cparasitic c=10f
XW1   g_s1 VSS cparasitic c=10f
XW1B  g_s1_b VSS cparasitic c=10f
XW10  g_s10 VSS cparasitic c=10f
XW10B g_s10_b VSS cparasitic c=10f
.ends channel
