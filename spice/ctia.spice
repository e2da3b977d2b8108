* ctia (parent): the two-range capacitive transimpedance integrator.
* Photocurrent flows into SUM; the OTA (SUM on its inverting input, VREF = 2.3 V on the
* other) ramps CTIA_OUT down from VREF by I*t/C_f.
* Range banks (architecture, decision 1; design review DR-10): each bank's top plate has
*   a series switch S to SUM (closed when the bank is selected) and a shunt switch H to
*   CTIA_OUT (closed when deselected), so a deselected bank holds no charge and loads
*   neither SUM nor VREF nor the output. All bottom plates are on CTIA_OUT.
* Reset: sw_rst shorts SUM to CTIA_OUT (unity feedback, CTIA_OUT = VREF).
* Gate drives come from the level shifters: x and x_b are true and complement.
* Wire loads are estimates (kit cparasitic) until the core is drawn and extracted.
.subckt ctia VDD VSS SUM VREF CTIA_OUT rst rst_b s1 s1_b s10 s10_b VBN VBNC VBP VBPC
XOTA  VDD VSS VREF SUM CTIA_OUT VBN VBNC VBP VBPC ota
XRST  SUM CTIA_OUT rst rst_b VDD VSS sw_rst
* 10 nA bank: C1
XS1   SUM T1 s1 s1_b VDD VSS sw_rng
XH1   T1 CTIA_OUT s1_b s1 VDD VSS sw_rng
* 100 nA bank: C10
XS10  SUM T10 s10 s10_b VDD VSS sw_rng
XH10  T10 CTIA_OUT s10_b s10 VDD VSS sw_rng
XCAP  CTIA_OUT T1 T10 cap_array
* estimated wiring: SUM joins the pin, the OTA input and five switches (~150 um of
* shielded Metal2: 25 fF to the shield at VSS); CTIA_OUT joins the OTA, four switches,
* the S/H and the array's bottom plates (bottom plates to substrate ~5 fF a unit for
* 35 units, plus ~40 fF of wire); SUM to CTIA_OUT coupling outside the units: 1 fF
* (the stray budget across C_f is 1.5 fF, off switches included).
XWSUM SUM VSS cparasitic c=25f
XWOUT CTIA_OUT VSS cparasitic c=215f
XWSO  SUM CTIA_OUT cparasitic c=1f
* bank top-plate routes, shielded to VSS: ~50 um to C1, ~150 um through C10's units
XWT1  T1 VSS cparasitic c=8f
XWT10 T10 VSS cparasitic c=25f
.ends ctia
