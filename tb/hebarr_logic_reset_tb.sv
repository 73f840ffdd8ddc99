// ==============================================================================
// hebarr_logic_reset_tb.sv    Unknown outputs after reset
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_logic_reset_tb #(
    parameter int SEED    = 1,
    parameter int PERIODS = 400,
    parameter int LIMIT   = 1,
    parameter int EA_SEL  = 0
);

  localparam real PERIOD_NS  = 1.0e9 / 32768.0;
  localparam real HALF_NS    = PERIOD_NS / 2.0;
  localparam real QUARTER_NS = PERIOD_NS / 4.0;

  // No initial value on these, so that the design starts with every register at x
  logic        clk;
  logic        rst_n;
  logic        below;
  logic [15:0] limit;
  logic [1:0]  ea_sel;
  wire         packet;
  wire         clear;
  wire  [2:0]  sel_n;
  wire  [39:0] count;
  wire         alarm;
  wire         overflow;

  hebarr_logic dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .below    (below),
      .limit    (limit),
      .ea_sel   (ea_sel),
      .packet   (packet),
      .clear    (clear),
      .sel_n    (sel_n),
      .count    (count),
      .alarm    (alarm),
      .overflow (overflow)
  );

  // ----------------------------------------------------------------------------
  // Start state
  // ----------------------------------------------------------------------------

  // A register that starts known would hide a missing reset, so the test
  // reports every one and the bench refuses the run.
  int known_at_start = 0;

  task automatic start(input string name, input logic [39:0] value);
    if (!$isunknown(value)) begin
      known_at_start = known_at_start + 1;
      $display("reset_tb: %s starts known (%h)", name, value);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Samples
  // ----------------------------------------------------------------------------

  bit sampling = 1'b0;
  int samples  = 0;
  bit unknown_packet, unknown_clear, unknown_count, unknown_alarm, unknown_overflow, unknown_select;

  always @(clk) if (sampling) begin
    #1;
    samples = samples + 1;
    if ($isunknown(packet))   unknown_packet   = 1'b1;
    if ($isunknown(clear))    unknown_clear    = 1'b1;
    if ($isunknown(count))    unknown_count    = 1'b1;
    if ($isunknown(alarm))    unknown_alarm    = 1'b1;
    if ($isunknown(overflow)) unknown_overflow = 1'b1;
    if ($isunknown(sel_n))    unknown_select   = 1'b1;
    if ($isunknown({packet, clear, count, alarm, overflow, sel_n}) && samples < 5)
      $display("reset_tb: unknown output at %0t: packet %b clear %b alarm %b overflow %b sel_n %b count %h",
               $realtime, packet, clear, alarm, overflow, sel_n, count);
  end

  // ----------------------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------------------

  int seed = SEED;
  int unknown;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #1;
    start("release_stage", dut.sequencer.release_stage);
    start("clear",         dut.sequencer.clear);
    start("packet_ending", dut.sequencer.packet_ending);
    start("decision",      dut.sequencer.decision);
    start("packet",        dut.sequencer.packet);
    start("count",         dut.counter.count);
    start("alarm",         dut.counter.alarm);
    start("count_gate",    dut.counter.count_gate.int_fwire_int_GATE);

    // Reset first with the clock stopped, then with it running. The comparator
    // output is unknown until its supply and bias settle, and ea_sel until the
    // firmware writes it under reset.
    clk    = 1'b0;
    below  = 1'bx;
    limit  = LIMIT[15:0];
    ea_sel = 2'bxx;
    #(QUARTER_NS);
    rst_n = 1'b0;
    #(PERIOD_NS);
    ea_sel = EA_SEL[1:0];
    #(PERIOD_NS);
    repeat (4) begin
      #(HALF_NS) clk = 1'b1;
      #(HALF_NS) clk = 1'b0;
    end

    // Release a quarter period after a falling edge, then one period of grace
    fork
      begin
        #(QUARTER_NS) rst_n = 1'b1;
        below = 1'b0;
        #(PERIOD_NS) sampling = 1'b1;
      end
      repeat (PERIODS) begin
        #(HALF_NS) clk = 1'b1;
        #1 below = $random(seed) & 1;
        #(HALF_NS - 1.0) clk = 1'b0;
      end
    join

    unknown = unknown_packet + unknown_clear + unknown_count + unknown_alarm + unknown_overflow + unknown_select;
    $display("reset_tb: summary samples %0d known_at_start %0d unknown_outputs %0d",
             samples, known_at_start, unknown);
    $finish;
  end

endmodule
