// Reset test of the sequencer: from unknown flops, no output may be unknown once RST_N acts.
`timescale 1ns / 1ps
module sequencer_reset_tb;
  localparam int FRAME = 115;
  localparam realtime PERIOD = 1000.0;
  localparam realtime DRIVE = 400.0;
  localparam realtime EARLY = 200.0;
  localparam realtime LATE = 700.0;
  localparam int HELD = 4;  // cycles of RST_N low
  localparam int RUN_BEFORE = 10;  // cycles run unknown before RST_N falls, second case
  localparam int AFTER = 3 * FRAME + 10;  // cycles sampled after release: three frames
  localparam int SHOWN = 10;

  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // cold: RST_N low from time 0, so nothing resets before the first clock edge
  // warm: RST_N high from time 0; the clock runs on unknown state, then RST_N falls
  logic cold_rst_n = 1'b0;
  logic warm_rst_n = 1'b1;
  logic cold_range = 1'b0;
  logic warm_range = 1'b1;
  logic [5:0] cold, warm;  // {rst, sh, sel1, sel10, read, rng_q}

  sequencer dut_cold (
      .clk  (clk),
      .rst_n(cold_rst_n),
      .range(cold_range),
      .rst  (cold[5]),
      .sh   (cold[4]),
      .sel1 (cold[3]),
      .sel10(cold[2]),
      .read (cold[1]),
      .rng_q(cold[0])
  );

  sequencer dut_warm (
      .clk  (clk),
      .rst_n(warm_rst_n),
      .range(warm_range),
      .rst  (warm[5]),
      .sh   (warm[4]),
      .sel1 (warm[3]),
      .sel10(warm[2]),
      .read (warm[1]),
      .rng_q(warm[0])
  );

  bit cold_counting = 0;  // from the first clock edge under RST_N
  bit warm_counting = 0;  // from RST_N falling: the reset asserts without a clock edge
  int cold_samples = 0, warm_samples = 0;
  int cold_reads = 0, warm_reads = 0;
  int unknowns = 0;
  int unknown_at_start;  // warm outputs before RST_N falls: the premise of the test

  function automatic int unknown_bits(input logic [5:0] outputs);
    int count = 0;
    for (int i = 0; i < 6; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample();
    int bits;
    if (cold_counting) begin
      cold_samples++;
      bits = unknown_bits(cold);
      unknowns += bits;
      if (cold[1] === 1'b1) cold_reads++;
      if (bits != 0 && unknowns <= SHOWN)
        $display("UNKNOWN at %0.1f ns, RST_N low from the start: %b", $realtime, cold);
    end
    if (warm_counting) begin
      warm_samples++;
      bits = unknown_bits(warm);
      unknowns += bits;
      if (warm[1] === 1'b1) warm_reads++;
      if (bits != 0 && unknowns <= SHOWN)
        $display("UNKNOWN at %0.1f ns, RST_N falling after unknown cycles: %b", $realtime,
                 warm);
    end
  endtask

  always @(posedge clk) begin
    #(EARLY) sample();
    #(LATE - EARLY) sample();
  end

  // cold
  initial begin
    @(posedge clk);
    cold_counting = 1;
    repeat (HELD - 1) @(posedge clk);
    #(DRIVE) cold_rst_n = 1;
    repeat (AFTER) @(posedge clk);
    cold_counting = 0;
  end

  // warm; RANGE changes during the frames so that the range path is exercised
  initial begin
    repeat (RUN_BEFORE) @(posedge clk);
    #(EARLY) unknown_at_start = unknown_bits(warm);
    #(DRIVE - EARLY) warm_rst_n = 0;
    warm_counting = 1;
    repeat (HELD) @(posedge clk);
    #(DRIVE) warm_rst_n = 1;
    repeat (FRAME) @(posedge clk);
    #(DRIVE) warm_range = 0;
    repeat (AFTER - FRAME) @(posedge clk);
    warm_counting = 0;
  end

  initial begin
    repeat (RUN_BEFORE + HELD + AFTER + 5) @(posedge clk);
    $display("start_unknowns = %0d", unknown_at_start);
    $display("reset_samples = %0d", cold_samples + warm_samples);
    $display("read_samples = %0d", cold_reads + warm_reads);
    $display("reset_unknowns = %0d", unknowns);
    if (unknown_at_start == 0) $fatal(1, "the flops did not start unknown");
    if (cold_samples == 0 || warm_samples == 0) $fatal(1, "a reset case was never sampled");
    // each case must have run to a READ, in the second frame after release
    if (cold_reads == 0 || warm_reads == 0) $fatal(1, "a reset case never reached a READ");
    $finish;
  end
endmodule
