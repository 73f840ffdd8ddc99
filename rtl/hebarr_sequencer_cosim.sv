// ==============================================================================
// hebarr_sequencer_cosim.sv    Logic with vector ports for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim maps bridge pins to the bits of the top ports in declaration order,
// most significant bit first. The Icarus shim handles one 32-bit word a port,
// so only the low 16 bits of count are brought out.
//
// clear leaves inverted. d_cosim reads every output as 0 until Icarus first
// runs, which is after the operating point, so an active-low clear_n puts the
// integrator in clear there, as the sequencer's reset does. The limit is held
// at its top, because the whole bench counts packets and not the alarm, and
// the energy select at the default, whose lines the analog part does not take.
module hebarr_sequencer_cosim (
    input  wire [2:0]  inputs,
    output wire [17:0] outputs
);

  wire        packet;
  wire        clear;
  wire [39:0] count;

  hebarr_logic logic_block (
      .clk      (inputs[2]),
      .rst_n    (inputs[1]),
      .below    (inputs[0]),
      .limit    (16'hffff),
      .ea_sel   (2'd0),
      .packet   (packet),
      .clear    (clear),
      .sel_n    (),
      .count    (count),
      .alarm    (),
      .overflow ()
  );

  assign outputs = {packet, ~clear, count[15:0]};

endmodule
