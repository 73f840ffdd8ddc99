// ==============================================================================
// hebarr_counter.sv    Packet counter with limit alarm
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        increment,
    input  logic [15:0] limit,
    output logic [39:0] count,
    output logic        alarm,
    output logic        overflow
);

  // ----------------------------------------------------------------------------
  // Gated count clock
  // ----------------------------------------------------------------------------

  // The counter toggles only at the rising edge that starts a packet. The
  // kit's latch-based gate samples increment while clk is low, and increment
  // comes from a falling-edge register, so it is stable before the latch closes.
  logic saturated;
  logic count_clock;

  assign saturated = &count;

  sg13g2_lgcp_1 count_gate (
      .GCLK (count_clock),
      .CLK  (clk),
      .GATE (increment & ~saturated)
  );

  always_ff @(posedge count_clock or negedge rst_n) begin
    if (!rst_n)
      count <= '0;
    else
      count <= count + 40'd1;
  end

  assign overflow = saturated;

  // ----------------------------------------------------------------------------
  // Limit alarm
  // ----------------------------------------------------------------------------

  // Held until reset, because a firmware write to limit must not clear it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      alarm <= 1'b0;
    else if (count[39:24] >= limit)
      alarm <= 1'b1;
  end

endmodule
