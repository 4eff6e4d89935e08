// Clock gate: the kit's integrated cell in the gates, a latch and an AND gate in simulation.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  // read_slang defines SYNTHESIS, so Yosys keeps the kit's cell and the flow
  // times its enable with the cell's own clock gating check.
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 integrated (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
