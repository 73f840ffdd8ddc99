// ==============================================================================
// hebarr_logic.sv    Sequencer, counter and energy select of the always-on domain
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        below,
    input  logic [15:0] limit,
    input  logic [1:0]  ea_sel,
    output logic        packet,
    output logic        clear,
    output logic [2:0]  sel_n,
    output logic [39:0] count,
    output logic        alarm,
    output logic        overflow
);

  logic packet_start;

  hebarr_sequencer sequencer (
      .clk          (clk),
      .rst_n        (rst_n),
      .below        (below),
      .packet       (packet),
      .clear        (clear),
      .packet_start (packet_start)
  );

  hebarr_counter counter (
      .clk       (clk),
      .rst_n     (rst_n),
      .increment (packet_start),
      .limit     (limit),
      .count     (count),
      .alarm     (alarm),
      .overflow  (overflow)
  );

  hebarr_select select (
      .ea_sel (ea_sel),
      .sel_n  (sel_n)
  );

endmodule
