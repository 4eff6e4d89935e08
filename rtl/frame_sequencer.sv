// Frame sequencer: START, sample and the trim step around the SAR register's conversion.
module frame_sequencer (
  input  logic clk,
  input  logic end_clk,     // clocks 12 and 0 only
  input  logic reset_n,
  input  logic last_trial,  // bit 0 on trial, clock 11
  input  logic stop,        // conversion done, clock 12
  output logic start,
  output logic sample,
  output logic trim_step,
  output logic first        // clock 0
);

  logic trim_late;

  // PHASES
  // The SAR register times clocks 3 to 12, so only clocks 0 to 2 are told
  // apart here. Reset lands on clock 0.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start  <= 1'b1;
      sample <= 1'b1;
    end else begin
      start  <= last_trial || sample;
      sample <= last_trial || stop || first;
    end

  always_ff @(posedge end_clk or negedge reset_n)
    if (!reset_n)
      first <= 1'b1;
    else
      first <= stop;

  // TRIM STEP
  // The step rises on the falling edge within clock 2, so this flip-flop runs on
  // the falling edge. Gating it with sample ends the step without a glitch on the
  // rising edge that starts clock 12.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      trim_late <= 1'b0;
    else
      trim_late <= !sample;

  assign trim_step = trim_late & ~sample;

endmodule
