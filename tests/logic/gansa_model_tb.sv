`timescale 1ns / 1ps

module gansa_model_tb;

  localparam real PERIOD = 1000.0 / 26.0;  // 26 MHz
  localparam real PROBE  = 0.01;           // check this long after each rising edge
  localparam int  FRAME  = 13;
  localparam real VREF   = 1.2;
  localparam real LSB    = VREF / 512.0;
  localparam int  CODES  = 512;
  localparam int  STRIDE = 293;            // odd, so every code comes once in a scrambled order
  localparam int  INPUT_CLOCK = 6;         // the next frame's input is applied in this clock

  logic       clk = 1'b0;
  logic       rst_n;
  real        vin = 0.0;
  real        vin_slope = 0.0;
  logic [8:0] code;
  logic       valid;

  int failures = 0;
  int checked = 0;
  int edges = 0;        // rising edges since rst_n was released
  int first_valid = 0;  // edge count of the first valid

  real levels [$];      // V, one a frame from the first frame after release
  real ends [8] = '{0.0, 0.1, 0.9, 1.1, 510.9, 511.1, 511.9, 512.0};  // LSB

  gansa_model converter (
    .clk       (clk),
    .rst_n     (rst_n),
    .vin       (vin),
    .vin_slope (vin_slope),
    .code      (code),
    .valid     (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic int ideal_code(input real level);
    int code_number;
    code_number = int'($floor(level / LSB));
    if (code_number < 0)
      return 0;
    if (code_number > CODES - 1)
      return CODES - 1;
    return code_number;
  endfunction

  function automatic bit in_reset();
    return !rst_n || edges < 2;
  endfunction

  function automatic int clock_index();
    return in_reset() ? 0 : (edges - 2) % FRAME;
  endfunction

  function automatic int frame_index();
    return in_reset() ? 0 : (edges - 2) / FRAME;
  endfunction

  // UNKNOWN OUTPUTS
  // Reduction XOR as in the reset test, because $isunknown of a concatenation
  // is unreliable in Icarus 13.
  task automatic check_known(input string where);
    if ((^{code, valid}) === 1'bx) begin
      failures++;
      $display("ERROR %0t ps: unknown output %b %b %s", $time, code, valid, where);
    end
  endtask

  always @(code or valid)
    if ($time > 0)
      check_known("on a change");

  // CHECKS
  // The valid in clock 0 of frame f reports the sample taken in frame f - 1,
  // whose input is level f - 2 (frame 0 after release is never reported).
  always @(posedge clk) begin
    int index;
    int frames;
    int wanted;

    if (rst_n)
      edges++;
    #(PROBE);

    index  = clock_index();
    frames = frame_index();
    check_known("after a rising edge");

    if (valid !== (!in_reset() && index == 0 && frames >= 2)) begin
      failures++;
      $display("ERROR %0t ps: valid is %b at clock %0d of frame %0d", $time, valid, index, frames);
    end

    if (valid === 1'b1 && frames >= 2 && frames - 2 < levels.size()) begin
      if (first_valid == 0)
        first_valid = edges;
      wanted = ideal_code(levels[frames - 2]);
      if (code !== wanted) begin
        failures++;
        $display("ERROR %0t ps: %.6f V gave code %0d, expected %0d",
                 $time, levels[frames - 2], code, wanted);
      end
      checked++;
    end

    if (!in_reset() && index == INPUT_CLOCK && frames < levels.size())
      vin = levels[frames];
  end

  initial begin
    #(1.0);
    #((levels.size() + 6) * FRAME * PERIOD);
    $fatal(1, "FAIL: timeout with %0d of %0d codes checked", checked, levels.size());
  end

  // LEVELS
  initial begin
    foreach (ends[i])
      levels.push_back(ends[i] * LSB);
    for (int i = 0; i < CODES; i++)
      levels.push_back(((i * STRIDE) % CODES + 0.5) * LSB);
    vin = levels[0];
  end

  // RUN
  initial begin
    rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #(0.1);
    rst_n = 1'b1;

    wait (checked == levels.size());
    @(posedge clk);
    #(2 * PROBE);

    if (first_valid != 2 + 2 * FRAME) begin
      failures++;
      $display("ERROR: first valid at edge %0d after release, expected %0d", first_valid, 2 + 2 * FRAME);
    end

    $display("codes_checked = %0d", checked);
    $display("late_decisions = %0d", converter.frontend.late_decisions);
    $display("failures = %0d", failures);
    if (failures == 0)
      $display("PASS: gansa_model DC codes and valid timing");
    else
      $fatal(1, "FAIL: %0d failures", failures);
    $finish;
  end

endmodule
