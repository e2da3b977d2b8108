* Channel bench fixture, included by every channel deck (not a cell of the IP).
* Frame timing: CLK 1 MHz, rising edges at 0.5 us + k us. RST_N is low for the first
* three cycles and released at 2.7 us; its two-flop synchroniser releases the sequencer
* at the edge of 4.5 us, so frame n (n = 0, 1, ...) starts at tf(n) = 5.5 us + n*115 us.
* The sequencer gives no READ in frame 0 (the first after RST_N), so decks read from
* frame 1 on, at the READ strobe. Decks find frame n's edges as the first after tf(n).
.param tclk=1u tframe=115u t0=5.5u
.func tf(n) {t0 + n*tframe}

* POWER-UP
* A transient starts from the unpowered channel: VDD, VDDD, VREF and IBIAS rise together
* over the first microsecond, so its operating point at t = 0 is all zeros and no deck rests
* on ngspice's search for the powered point, which met folds of the driver rail and the
* level shifters that moved with the netlist (review table L-18). Frame 1, the first that
* decks read, starts 119.5 us later. A deck whose operating point is the powered channel
* (stress, powerdown) alters the four ramps into steps at t = 0.
.param tramp=1u
.csparam tramp={tramp} vdd_level={vdd} vddd_level={vddd}

* supplies: VDD through 0.5 Ohm of rail resistance, the photodiode's cathode on VDD
VDDS vdd_src 0 pwl(0 0 {tramp} {vdd})
RVDD vdd_src vdd 0.5
VDDD vddd 0 pwl(0 0 {tramp} {vddd})

* references through real source impedances (architecture, decision 4)
VREFS vref_src 0 pwl(0 0 {tramp} 2.3)
RREF  vref_src vref 1k
CREF  vref 0 100p
IBIAS vdd ibias pwl(0 0 {tramp} 2u)

* bench photodiode (decision 3, DR-6): p+/n-well diode, cathode on VDD, anode on IN.
* 2 pF junction capacitance, the kit's p+/n-well junction for its forward clamp, and a
* dark current of 20 pA at 85 C halving every 10 C (dark = 0 where a row says so).
CPD   vdd in 2p
XDPD  in vdd dpantenna w=20u l=20u
BDARK vdd in I = {dark}*20p*pwr(2, (temper-85)/10)

* clock with real edges, reset, range
* (CLK starts high and falls at t = 0, so the co-simulation's first event is an edge
* under RST_N and the flops take their reset state at once)
VCLK  clk 0 pulse({vddd} 0 0 1n 1n 499n 1u)
VRSTN rst_n 0 pwl(0 0 2.7u 0 2.701u {vddd})

* sequencer in co-simulation (Verilator through d_cosim), one input and one output
* vector, most significant bit first: din = {range, rst_n, clk},
* dout = {rng_q, read, sel10, sel1, sh, rst}; rst and sh cross inverted (tb/seq_cosim.v)
* so that they read 1, the safe state, at the operating point, before the first event
AIN   [range rst_n clk] [d_range d_rstn d_clk] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
ASEQ  [d_range d_rstn d_clk] [d_rngq d_read d_sel10 d_sel1 ~d_sh ~d_rst] seq
.model seq d_cosim simulation="$ROOT/build/cosim/seq_cosim.so"
* logic outputs: 0/VDDD with 0.5 ns edges, through 1 kOhm as a cell would drive them
AOUT  [d_rngq d_read d_sel10 d_sel1 d_sh d_rst] [rngq read b_sel10 b_sel1 b_sh b_rst] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n
RBR   b_rst   rst   1k
RBS   b_sh    sh    1k
RB1   b_sel1  sel1  1k
RB10  b_sel10 sel10 1k

* the channel, its output on the ADC's 5 pF
XDUT  vdd 0 vddd in vref ibias out rst sh sel1 sel10 channel
CADC  out 0 5p
* 1e15 Ohm from every node to ground (2.3 fA at SUM): with the driver rail, gmin and source
* stepping found no operating point for `frame` at ss_cold and for one mismatch sample of
* `ratio` at tt; with it they find it directly (starting guesses helped one case and broke
* another)
.option rshunt=1e15
