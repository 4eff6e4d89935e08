// Output register: holds the last code and flags it valid for one clock.
module output_register (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       load,
  input  logic [8:0] bits,
  output logic [8:0] code,
  output logic       valid
);

  logic primed;    // one whole frame has run since reset
  logic code_clk;  // one edge a kept frame

  // The first frame after reset samples with an uncharged bootstrap capacitor,
  // so its result is dropped and valid stays low until the second frame ends.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      primed <= 1'b0;
      valid  <= 1'b0;
    end else begin
      if (load)
        primed <= 1'b1;
      valid <= load && primed;
    end

  // CODE
  clock_gate code_gate (
    .clk       (clk),
    .enable    (load && primed),
    .gated_clk (code_clk)
  );

  always_ff @(posedge code_clk or negedge reset_n)
    if (!reset_n)
      code <= 9'd0;
    else
      code <= bits;

endmodule
