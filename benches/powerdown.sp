* powerdown: the channel with its bias taken away, at DC operating points
* The state of the architecture's part "Power-down: IBIAS absent": RST_N low (the
* sequencer's safe state: RST = SH = 1, SEL1 = SEL10 = 0), IBIAS 0, VREF kept at 2.3 V, VDD
* at the corner's level (the row takes it at 3.6 V). It lasts any time and its bias nodes
* settle on leakage over seconds (PD-3), so it is judged at operating points, never at a
* transient. Four of them: photocurrent 0 and 1 uA (1000 % FS of the 100 nA range), each
* with VDDD on and off. VDDD goes off by a DC sweep of its source down to 0 from the point
* with it on, so that each level shifter's latch keeps the state that RST_N set, as it does
* when VDDD falls; the co-simulated sequencer's outputs stay at the logic's level through
* the sweep, which leaves lvinv's output at 0 as an unpowered sequencer would. The nodesets
* start each latch in that state. benches/powerdown.py runs it from the end of a deck
* that finds the point with no photocurrent (at 3.3 V if not at the corner's level, then
* swept there), and takes the fourth point, 1 uA with VDDD off, from a second deck that
* starts at the third point's solution and sweeps the photocurrent up with VDDD at 0, since
* an operating point solved afresh with VDDD at 0 leaves the latches undecided. It runs
* them with the fixture's shunt at 1e15 and at 1e17 Ohm and adds a print of every device
* node after each point.
.include $ROOT/benches/fixture.inc
.include $ROOT/spice/channel.spice
.param dark=1
.option method=gear reltol=1e-4
VRNG  range 0 0
IPH   vdd in 0
.nodeset v(xdut.xlr.n1)=2 v(xdut.xlr.n2)=0 v(xdut.xls.n1)=2 v(xdut.xls.n2)=0
.nodeset v(xdut.xl1.n1)=2 v(xdut.xl1.n2)=0 v(xdut.xl10.n1)=2 v(xdut.xl10.n2)=0
.control
set num_threads=1
* supplies and reference at their levels from t = 0: the fixture's ramps as steps
alter @vdds[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @vddd[pwl] = [ 0 $&vddd_level 1 $&vddd_level ]
alter @vrefs[pwl] = [ 0 2.3 1 2.3 ]
alter @ibias[pwl] = [ 0 0 1 0 ]
op
echo "case i0_on"
* 1 uA along a sweep of the photocurrent from that point: a direct operating point at
* 1 uA found none at ss_cold, 3.6 V, with every leaf extracted
dc iph 0 1u 50n
echo "case i1u_on"
dc vddd $&vddd_level 0 -0.02
echo "case i0_off"
.endc
.end
