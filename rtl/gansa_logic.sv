// SAR logic of the Gansa converter.
module gansa_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,       // 1 keeps the trial bit
  output logic [8:0] dac_bits,
  output logic       start,
  output logic       stop,
  output logic       sample,
  output logic       trim_step,
  output logic [8:0] code,
  output logic       valid
);

  logic reset_n;
  logic last_trial;
  logic first;    // clock 0
  logic end_clk;  // clocks 12 and 0, and every clock until reset is released

  // FRAME END CLOCK
  // The reset synchroniser, the output register and the clock 0 flip-flop change
  // only at the ends of clocks 12 and 0, so they share one gated clock. The gate
  // stays open until the synchroniser releases, so the release takes the same
  // two edges as on clk.
  clock_gate end_gate (
    .clk       (clk),
    .enable    (stop || first || !reset_n),
    .gated_clk (end_clk)
  );

  reset_synchroniser reset_sync (
    .clk     (end_clk),
    .rst_n   (rst_n),
    .reset_n (reset_n)
  );

  frame_sequencer frame (
    .clk        (clk),
    .end_clk    (end_clk),
    .reset_n    (reset_n),
    .last_trial (last_trial),
    .stop       (stop),
    .start      (start),
    .sample     (sample),
    .trim_step  (trim_step),
    .first      (first)
  );

  sar_register sar (
    .clk        (clk),
    .reset_n    (reset_n),
    .start      (start),
    .comp       (comp),
    .bits       (dac_bits),
    .stop       (stop),
    .last_trial (last_trial)
  );

  output_register result (
    .clk     (end_clk),
    .reset_n (reset_n),
    .load    (stop),
    .bits    (dac_bits),
    .code    (code),
    .valid   (valid)
  );

endmodule
