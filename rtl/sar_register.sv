// SAR register: nine bit flip-flops and an end flip-flop steered by an OR chain.
module sar_register (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,
  input  logic       comp,
  output logic [8:0] bits,
  output logic       stop,
  output logic       last_trial
);

  localparam logic [9:0] INITIAL = 10'b10_0000_0000;

  logic [9:0] stages;  // bit 8 down to bit 0, then the end flip-flop
  logic [9:0] held;    // stages as stored, bit 8 inverted
  logic [9:0] lower;   // STOP or any less significant stage set
  logic [9:0] next;
  logic       upper_clk;
  logic       lower_clk;

  // OR CHAIN
  assign lower[0] = stop;
  for (genvar k = 1; k < 10; k++) begin : chain
    assign lower[k] = lower[k-1] | stages[k-1];
  end

  // MODE SELECT
  // An empty register, which no frame reaches, takes a trial bit at the top, so
  // that a flipped stage cannot stop the frames.
  for (genvar k = 0; k < 10; k++) begin : mode
    logic shifted;
    if (k == 9) begin : top
      assign shifted = ~lower[9];
    end else begin : inner
      assign shifted = stages[k+1];
    end
    assign next[k] = lower[k]  ? stages[k] :  // memorise
                     stages[k] ? comp      :  // load the decision
                                 shifted;     // shift the trial bit in
  end

  // CLOCK GATES
  // Bits 8 to 4 move on clocks 3 to 7 and the rest on clocks 7 to 11. Both
  // halves take INITIAL at the end of clock 12, while STOP is set.
  clock_gate upper_gate (
    .clk       (clk),
    .enable    (stop || (!start && !lower[5])),
    .gated_clk (upper_clk)
  );

  clock_gate lower_gate (
    .clk       (clk),
    .enable    (lower[6]),
    .gated_clk (lower_clk)
  );

  // REGISTER
  // Bit 8 is stored inverted so that it maps onto a reset flip-flop. The kit's
  // set flip-flop takes 0.5 ns longer to a rising output at the slow view, and
  // bit 8 drives the MSB plate.
  always_ff @(posedge upper_clk or negedge reset_n)
    if (!reset_n)
      held[9:5] <= '0;
    else if (start)
      held[9:5] <= '0;
    else
      held[9:5] <= next[9:5] ^ INITIAL[9:5];

  always_ff @(posedge lower_clk or negedge reset_n)
    if (!reset_n)
      held[4:0] <= '0;
    else if (start)
      held[4:0] <= '0;
    else
      held[4:0] <= next[4:0] ^ INITIAL[4:0];

  assign stages = held ^ INITIAL;
  assign bits = stages[9:1];
  assign stop = stages[0];
  assign last_trial = stages[1] & ~stages[0];

endmodule
