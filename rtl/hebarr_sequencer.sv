// ==============================================================================
// hebarr_sequencer.sv    Charge packet timing
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        below,
    output logic        packet,
    output logic        clear,
    output logic        packet_start
);

  // ----------------------------------------------------------------------------
  // Reset release
  // ----------------------------------------------------------------------------

  // Two stages, because rst_n is asynchronous to clk. clear falls on a rising
  // edge, so the first period after reset is whole.
  logic release_stage;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_stage <= 1'b1;
      clear         <= 1'b1;
    end else begin
      release_stage <= 1'b0;
      clear         <= release_stage;
    end
  end

  // ----------------------------------------------------------------------------
  // Decision register
  // ----------------------------------------------------------------------------

  // The comparator resolves just after the rising edge, so its decision is
  // taken half a period later on the falling edge.
  //
  // The decision made at the edge that ends a packet is dropped. The integrator
  // outputs still carry the packet's transient at that edge, and at fast_hot
  // v_d read up to 0.6 V low there and started a second packet.
  logic decision;
  logic packet_ending;

  always_ff @(posedge clk or posedge clear) begin
    if (clear)
      packet_ending <= 1'b0;
    else
      packet_ending <= packet;
  end

  always_ff @(negedge clk or posedge clear) begin
    if (clear)
      decision <= 1'b0;
    else
      decision <= below & ~packet & ~packet_ending;
  end

  // ----------------------------------------------------------------------------
  // Packet
  // ----------------------------------------------------------------------------

  always_ff @(posedge clk or posedge clear) begin
    if (clear)
      packet <= 1'b0;
    else
      packet <= decision;
  end

  assign packet_start = decision;

endmodule
