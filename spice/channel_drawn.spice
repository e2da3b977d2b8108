* channel as drawn: the parent's blocks without its estimated wiring (the extracted layout
* holds the real one), with every block's schematic, so that LVS sees the whole channel
.include bias.spice
.include ctia.spice
.include sh.spice
.include buffer.spice
.include vdrv.spice
.include standby.spice
.include lvinv.spice
.include lvlshift.spice

.subckt channel VDD VSS VDDD IN VREF IBIAS OUT RST SH SEL1 SEL10
.include channel_blocks.inc
.ends channel
