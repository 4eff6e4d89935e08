`timescale 1ns / 1ps

module gansa_logic_tb;

  localparam real PERIOD = 1000.0 / 26.0;  // 26 MHz
  localparam real PROBE = 0.01;            // check this long after each clock edge
  localparam int  FRAME = 13;
  localparam int  CODES = 12;

  localparam logic [CODES*9-1:0] TEST_CODES = {
    9'd0, 9'd1, 9'd255, 9'd256, 9'd511, 9'd170,
    9'd341, 9'd128, 9'd384, 9'd64, 9'd447, 9'd510
  };

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp = 1'b0;
  logic [8:0] dac_bits;
  logic       start;
  logic       stop;
  logic       sample;
  logic       trim_step;
  logic [8:0] code;
  logic       valid;

  int errors = 0;
  int unknown_outputs = 0;  // x or z on an output after time 0, also in errors
  int checked = 0;      // valid codes checked in this case
  int edges = 0;        // rising edges since rst_n was released
  int first_valid = 0;  // edge count of the first valid in this case
  int total_checked = 0;

  gansa_logic dut (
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

  always #(PERIOD / 2) clk = ~clk;

  // ANALOG SIDE
  // The first sample after reset is taken with an empty bootstrap capacitor.
  // Its held value is corrupted here so that a leaked first result fails the check.
  logic [8:0] input_code;
  logic [8:0] held_code = 9'd0;
  logic       charged = 1'b0;

  assign input_code = TEST_CODES[(CODES - 1 - checked % CODES) * 9 +: 9];

  always @(negedge rst_n)
    charged <= 1'b0;

  always @(posedge sample)
    if (rst_n)
      charged <= 1'b1;

  always @(negedge sample)
    held_code <= charged ? input_code : ~input_code;

  always @(negedge clk)
    comp <= (held_code >= dac_bits);

  // CHECKS
  task automatic expect_bit(input logic actual, input logic wanted, input string name);
    if (actual !== wanted) begin
      errors++;
      $display("ERROR %0t ps: %s is %b, expected %b (edge %0d after release)",
               $time, name, actual, wanted, edges);
    end
  endtask

  function automatic bit in_reset();
    return !rst_n || edges < 2;
  endfunction

  function automatic int clock_index();
    return in_reset() ? 0 : (edges - 2) % FRAME;
  endfunction

  // UNKNOWN OUTPUTS
  // Icarus 13 gives $isunknown of a concatenation as 1 for known bits, so the
  // reduction XOR is used instead. Any x or z bit makes it x. The outputs are
  // checked on every change and after every clock edge, so that one stuck at
  // x from time 0 is caught too.
  task automatic check_known(input string when);
    if ((^{start, stop, sample, trim_step, valid, dac_bits, code}) === 1'bx) begin
      errors++;
      unknown_outputs++;
      $display("ERROR %0t ps: unknown output %s (edge %0d after release)", $time, when, edges);
    end
  endtask

  always @(start or stop or sample or trim_step or valid or dac_bits or code)
    if ($time > 0)
      check_known("on a change");

  always @(negedge rst_n)
    edges = 0;

  always @(posedge clk) begin
    int index;
    int frames;

    if (rst_n)
      edges++;
    #(PROBE);

    index  = clock_index();
    frames = in_reset() ? 0 : (edges - 2) / FRAME;
    check_known("after a rising edge");

    expect_bit(start, index == 12 || index <= 2, "start");
    expect_bit(sample, index == 12 || index <= 1, "sample");
    expect_bit(stop, index == 12, "stop");
    expect_bit(trim_step, index >= 3 && index <= 11, "trim_step");
    expect_bit(valid, index == 0 && frames >= 2, "valid");

    if (index <= 3 && dac_bits !== 9'h100) begin
      errors++;
      $display("ERROR %0t ps: register %b at clock %0d, expected 100000000", $time, dac_bits, index);
    end

    if (in_reset() && code !== 9'd0) begin
      errors++;
      $display("ERROR %0t ps: code %0d in reset", $time, code);
    end

    if (valid === 1'b1) begin
      if (first_valid == 0)
        first_valid = edges;
      if (code !== held_code) begin
        errors++;
        $display("ERROR %0t ps: code %0d, expected %0d", $time, code, held_code);
      end
      checked++;
    end
  end

  always @(negedge clk) begin
    #(PROBE);
    check_known("after a falling edge");
    expect_bit(trim_step, clock_index() >= 2 && clock_index() <= 11 && !in_reset(), "trim_step");
  end

  initial begin
    #(100_000.0);
    $fatal(1, "FAIL: timeout with %0d codes checked in the last case", checked);
  end

  // RESET CASES
  task automatic release_now(input string name);
    rst_n = 1'b1;
    checked = 0;
    first_valid = 0;
    wait (checked == CODES);
    if (first_valid != 2 + 2 * FRAME) begin
      errors++;
      $display("ERROR: %s: first valid at edge %0d after release", name, first_valid);
    end
    $display("%s: first valid at edge %0d, %0d codes checked", name, first_valid, checked);
    total_checked += checked;
  endtask

  task automatic release_at(input real phase, input string name);
    @(posedge clk);
    #(phase);
    release_now(name);
  endtask

  task automatic wait_for_clock(input int clock);
    do begin
      @(posedge clk);
      #(PROBE);
    end while (clock_index() != clock);
  endtask

  task automatic reset_at(input int clock, input real phase);
    wait_for_clock(clock);
    #(phase - PROBE);
    rst_n = 1'b0;
    #(PROBE);
    expect_bit(start, 1'b1, "start in reset");
    expect_bit(sample, 1'b1, "sample in reset");
    expect_bit(stop, 1'b0, "stop in reset");
    expect_bit(trim_step, 1'b0, "trim_step in reset");
    expect_bit(valid, 1'b0, "valid in reset");
    repeat (3) @(posedge clk);
  endtask

  initial begin
    rst_n = 1'b0;
    repeat (4) @(posedge clk);

    release_at(0.1, "release after rising edge");

    reset_at(6, 0.25 * PERIOD);
    release_at(0.25 * PERIOD, "release in high half");

    reset_at(9, 0.75 * PERIOD);
    release_at(0.75 * PERIOD, "release in low half");

    // Short pulse, asserted and released inside clock 7
    wait_for_clock(7);
    #(0.6 * PERIOD);
    rst_n = 1'b0;
    #(0.5);
    release_now("pulse mid-conversion");

    $display("codes_checked = %0d", total_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("errors = %0d", errors);
    if (errors == 0)
      $display("PASS: gansa_logic reset and conversion checks");
    else
      $fatal(1, "FAIL: %0d errors", errors);
    $finish;
  end

endmodule
