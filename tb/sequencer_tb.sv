// Self-checking bench of the sequencer against a reference model of the frame.
`timescale 1ns / 1ps
// the message is formatted only when the check fails
`define CHECK(ok, message) \
  begin \
    checks++; \
    if (!(ok)) begin \
      failures++; \
      if (failures <= SHOWN) $display("FAIL at %0.1f ns: %s", $realtime, message); \
    end \
  end
module sequencer_tb;
  // FRAME, from the architecture's frame table
  localparam int FRAME = 115;
  localparam int RESET_END = 5;  // first cycle with RST low
  localparam int HOLD_START = 105;  // first cycle with SH low
  localparam int READ_CYCLE = 110;
  localparam int BREAK_CYCLE = 1;  // both banks off
  localparam int NEW_BANK = 2;  // first cycle of the new bank
  localparam int T_CYCLES = 100;  // RST falling to SH falling

  // The architecture says only that RST_N's release and RANGE are synchronised. These
  // latencies are the design's: two flops each. The frame logic leaves reset on the second
  // edge with RST_N high and starts cycle 0 on the next; the range synchroniser is cleared
  // with the frame logic, so the first frame after RST_N runs on the 10 nA range.
  localparam int RESET_SYNC = 2;
  localparam int RANGE_SYNC = 2;

  // TIMING
  // Inputs change DRIVE after a rising edge; outputs are sampled EARLY and LATE.
  localparam realtime PERIOD = 1000.0;  // CLK = 1 MHz
  localparam realtime DRIVE = 400.0;
  localparam realtime EARLY = 200.0;
  localparam realtime LATE = 700.0;
  localparam realtime SETTLE = 0.1;  // after a change, for the zero-delay RTL to settle
  localparam int MAX_CYCLES = 400000;
  parameter int SHOWN = 20;  // failures printed in full

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range = 1'b0;
  logic rst, sh, sel1, sel10, read, rng_q;

  sequencer dut (
      .clk  (clk),
      .rst_n(rst_n),
      .range(range),
      .rst  (rst),
      .sh   (sh),
      .sel1 (sel1),
      .sel10(sel10),
      .read (read),
      .rng_q(rng_q)
  );

  always #(PERIOD / 2) clk = ~clk;

  int checks = 0;
  int failures = 0;

  function automatic bit close(input realtime value, input realtime target);
    return value > target - 1.0 && value < target + 1.0;
  endfunction

  // REFERENCE MODEL
  int model_release;  // edges with RST_N high since it fell, up to RESET_SYNC
  bit model_running;  // frames are running
  int model_cycle;
  bit model_first;  // the first frame after RST_N
  bit model_range;  // range of the frame running, taken at cycle 0
  bit [RANGE_SYNC-1:0] model_sync;
  bit [1:0] model_old;  // {sel10, sel1} of the frame before, shown at cycle 0
  int model_frames = 0;  // frames started since time 0

  task automatic model_reset();
    model_release = 0;
    model_running = 0;
    model_cycle = 0;
    model_first = 1;
    model_range = 0;
    model_sync = '0;
    model_old = 2'b00;
  endtask

  initial model_reset();
  always @(negedge rst_n) model_reset();

  always @(posedge clk)
    if (rst_n) begin
      if (model_release < RESET_SYNC) model_release++;
      else begin
        if (!model_running) begin
          model_running = 1;
          model_cycle = 0;
        end else if (model_cycle == FRAME - 1) begin
          model_old = model_range ? 2'b10 : 2'b01;
          model_first = 0;
          model_cycle = 0;
        end else model_cycle++;
        if (model_cycle == 0) begin
          model_range = model_sync[RANGE_SYNC-1];
          model_frames++;
        end
        model_sync = {model_sync[RANGE_SYNC-2:0], range};
      end
    end

  // {rst, sh, sel1, sel10, read, rng_q}
  function automatic bit [5:0] model_outputs();
    bit [1:0] bank;
    if (!model_running) return 6'b110000;
    if (model_cycle < BREAK_CYCLE) bank = model_old;
    else if (model_cycle < NEW_BANK) bank = 2'b00;
    else bank = model_range ? 2'b10 : 2'b01;
    return {
      model_cycle < RESET_END,
      model_cycle < HOLD_START,
      bank[0],
      bank[1],
      model_cycle == READ_CYCLE && !model_first,
      model_range
    };
  endfunction

  // SAMPLED CHECKS
  function automatic string output_name(input int index);
    case (index)
      0: return "rst";
      1: return "sh";
      2: return "sel1";
      3: return "sel10";
      4: return "read";
      default: return "rng_q";
    endcase
  endfunction

  bit [1:0] integrated_bank;  // {sel10, sel1} through the last integration
  bit integrated;  // integrated_bank holds a whole integration since RST_N

  task automatic sample(input string when);
    bit [5:0] expected;
    logic [5:0] seen;
    expected = model_outputs();
    seen = {rst, sh, sel1, sel10, read, rng_q};
    for (int i = 0; i < 6; i++)
      `CHECK(seen[5-i] === expected[5-i], $sformatf(
            "%s %s: %b, model %b (cycle %0d, frame %0d, running %0b, first %0b)",
            output_name(i), when, seen[5-i], expected[5-i], model_cycle, model_frames,
            model_running, model_first));
    `CHECK(!(sel1 === 1'b1 && sel10 === 1'b1), {"SEL1 and SEL10 both high, ", when});
    if (rst_n === 1'b0)
      `CHECK(rst === 1'b1 && sh === 1'b1 && sel1 === 1'b0 && sel10 === 1'b0 && read === 1'b0,
            $sformatf("not the safe state under RST_N, %s: %b", when, seen));
    // integrating on exactly one bank
    if (rst_n === 1'b1 && rst === 1'b0 && sh === 1'b1)
      `CHECK({sel10, sel1} === 2'b01 || {sel10, sel1} === 2'b10,
            $sformatf("integrating on selects %b, %s", {sel10, sel1}, when));
    if (read === 1'b1)
      `CHECK(integrated && rng_q === integrated_bank[1], $sformatf(
            "RNG_Q %b during READ, %s; the frame integrated on selects %b", rng_q, when,
            integrated ? integrated_bank : 2'bxx));
  endtask

  always @(posedge clk) begin
    #(EARLY) sample("early");
    #(LATE - EARLY) sample("late");
  end

  // EVENT CHECKS
  // Each runs SETTLE after a change, once the RTL's zero-delay updates of that time are in.
  realtime rst_fell, read_rose, none_since;
  bit integrating;  // RST fell and SH has not
  int rst_falls;  // RST falls since RST_N last changed
  bit [1:0] last_bank;  // {sel10, sel1} last selected, 00 for none yet
  bit [1:0] selects;  // {sel10, sel1} settled before this change
  int reads = 0;
  int bank_changes = 0;

  initial begin
    integrating = 0;
    integrated = 0;
    rst_falls = 0;
    last_bank = 2'b00;
    selects = 2'b00;
    none_since = 0;
  end

  always @(rst_n) begin
    integrating = 0;
    integrated = 0;
    rst_falls = 0;
  end

  always @(negedge rst) begin
    #(SETTLE);
    if (rst_n) begin
      rst_fell = $realtime;
      rst_falls++;
      integrating = 1;
      integrated_bank = {sel10, sel1};
    end
  end

  always @(posedge rst) begin
    #(SETTLE);
    if (rst_n) `CHECK(!integrating, "RST rose again before SH fell");
    integrating = 0;
  end

  always @(negedge sh) begin
    #(SETTLE);
    if (rst_n) begin
      `CHECK(integrating, "SH fell with no integration since RST fell");
      if (integrating)
        `CHECK(close($realtime - rst_fell, T_CYCLES * PERIOD), $sformatf(
              "RST falling to SH falling %0.1f ns, not %0d cycles", $realtime - rst_fell,
              T_CYCLES));
      `CHECK({sel10, sel1} === integrated_bank, $sformatf(
            "selects %b at SH falling, %b at RST falling", {sel10, sel1}, integrated_bank));
      integrated = integrating;
      integrating = 0;
    end
  end

  always @(posedge read) begin
    #(SETTLE);
    read_rose = $realtime;
    reads++;
    `CHECK(rst_n === 1'b1, "READ rose under RST_N");
    `CHECK(rst_falls >= 2, $sformatf(
          "READ in the first frame after RST_N (%0d RST falls since release)", rst_falls));
    `CHECK(integrated && rng_q === integrated_bank[1], $sformatf(
          "RNG_Q %b at READ; the frame integrated on selects %b", rng_q, integrated_bank));
  end

  // READ lasts one whole cycle, unless RST_N cuts it
  always @(negedge read) begin
    #(SETTLE);
    if (rst_n)
      `CHECK(close($realtime - read_rose, PERIOD), $sformatf(
            "READ lasted %0.1f ns, not one cycle", $realtime - read_rose));
  end

  // break before make: a change of bank passes through a whole cycle with both low
  always @(sel1 or sel10) begin
    #(SETTLE);
    if ({sel10, sel1} !== selects) begin
      `CHECK({sel10, sel1} !== 2'b11, "SEL1 and SEL10 both high");
      if ({sel10, sel1} === 2'b00) none_since = $realtime;
      else if ({sel10, sel1} === 2'b01 || {sel10, sel1} === 2'b10) begin
        if (last_bank != 2'b00 && {sel10, sel1} != last_bank) begin
          bank_changes++;
          `CHECK(selects === 2'b00 && $realtime - none_since > PERIOD - 1.0, $sformatf(
                 "bank %b to %b with both off for %0.1f ns", last_bank, {sel10, sel1},
                 selects === 2'b00 ? $realtime - none_since : 0.0));
        end
        last_bank = {sel10, sel1};
      end
      selects = {sel10, sel1};
    end
  end

  // STIMULUS
  integer seed = 5;

  task automatic next_cycle();
    @(posedge clk);
    #(DRIVE);
  endtask

  // wait for cycle position of a frame that may READ
  task automatic wait_position(input int position);
    do next_cycle(); while (!(model_running && !model_first && model_cycle == position));
  endtask

  task automatic wait_frames(input int count);
    int start = model_frames;
    while (model_frames < start + count) next_cycle();
  endtask

  initial begin
    // power-up under RST_N, then plain frames in both ranges
    repeat (4) next_cycle();
    rst_n = 1;
    wait_frames(3);
    range = 1;
    wait_frames(3);
    range = 0;
    wait_frames(3);

    // RST_N asserted at each cycle position, held 1 to 4 cycles; every seventh is
    // asserted again one cycle after its release, inside the reset synchroniser
    for (int position = 0; position < FRAME; position++) begin
      wait_position(position);
      rst_n = 0;
      if (position % 3 == 0) range = ~range;
      repeat (1 + position % 4) next_cycle();
      rst_n = 1;
      if (position % 7 == 3) begin
        next_cycle();
        rst_n = 0;
        next_cycle();
        rst_n = 1;
      end
    end

    // RST_N pulses shorter than a cycle, between clock edges, at each position
    for (int position = 0; position < FRAME; position++) begin
      wait_position(position);
      rst_n = 0;
      #(PERIOD / 5) rst_n = 1;
    end

    // RANGE changed at each position, two frames apart
    for (int position = 0; position < FRAME; position++) begin
      wait_position(position);
      range = ~range;
      wait_frames(2);
    end

    // RANGE pulses of one cycle at each position: only those still in the synchroniser
    // at cycle 0 set a frame's range
    for (int position = 0; position < FRAME; position++) begin
      wait_position(position);
      range = ~range;
      next_cycle();
      range = ~range;
      wait_frames(2);
    end

    // random RST_N and RANGE, fixed seed
    for (int cycle = 0; cycle < 30 * FRAME; cycle++) begin
      next_cycle();
      if ($unsigned($random(seed)) % 40 == 0) range = ~range;
      if (rst_n && $unsigned($random(seed)) % 300 == 0) begin
        rst_n = 0;
        repeat (1 + $unsigned($random(seed)) % 3) next_cycle();
        rst_n = 1;
      end
    end
    wait_frames(3);

    $display("checks = %0d", checks);
    $display("frames = %0d", model_frames);
    $display("reads = %0d", reads);
    $display("bank_changes = %0d", bank_changes);
    $display("failures = %0d", failures);
    if (checks == 0) $fatal(1, "no check ran");
    if (reads == 0 || bank_changes == 0) $fatal(1, "no READ or no change of bank was seen");
    $finish;
  end

  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    $fatal(1, "time-out after %0d cycles", MAX_CYCLES);
  end
endmodule
