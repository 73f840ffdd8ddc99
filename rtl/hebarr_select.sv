// ==============================================================================
// hebarr_select.sv    Activation energy select decode
// ==============================================================================

`timescale 1ns / 1ps

module hebarr_select (
    input  logic [1:0] ea_sel,
    output logic [2:0] sel_n
);

  // No register and no reset term, so that a static ea_sel holds every line
  // through the edges of rst_n. Equations rather than a case statement, so
  // that an undriven ea_sel shows as x in simulation as it would in gates.
  assign sel_n[0] = ea_sel[1] ^ ea_sel[0];     // codes 0 and reserved 3
  assign sel_n[1] = ea_sel[1] | ~ea_sel[0];    // code 1
  assign sel_n[2] = ~ea_sel[1] | ea_sel[0];    // code 2

endmodule
