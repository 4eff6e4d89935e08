// Gansa converter model: the SAR logic from rtl/ on the real-number analog part.
module gansa_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,        // V
  input  real        vin_slope,  // V/s
  output logic [8:0] code,
  output logic       valid
);

  logic       comp;
  logic [8:0] dac_bits;
  logic       start;
  logic       stop;
  logic       sample;
  logic       trim_step;

  gansa_logic logic_core (
    .clk       (clk),
    .rst_n     (rst_n),
    .comp      (comp),
    .dac_bits  (dac_bits),
    .start     (start),
    .stop      (stop),
    .sample    (sample),
    .trim_step (trim_step),
    .code      (code),
    .valid     (valid)
  );

  gansa_frontend frontend (
    .vin       (vin),
    .vin_slope (vin_slope),
    .clk       (clk),
    .start     (start),
    .stop      (stop),
    .sample    (sample),
    .trim_step (trim_step),
    .dac_bits  (dac_bits),
    .comp      (comp)
  );

endmodule
