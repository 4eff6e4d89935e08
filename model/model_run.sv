// Run harness of the Gansa model: a sine, a ramp or DC levels in, one code a line out.
module model_run;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real SECOND       = 1.0e9;           // time units in a second
  localparam real PERIOD       = 1000.0 / 26.0;   // 26 MHz
  localparam int  CLOCKS       = 13;              // a frame
  localparam real FRAME        = CLOCKS * PERIOD;
  localparam real FRAME_RATE   = SECOND / FRAME;  // 2 MS/s
  localparam real SINE_STEP    = 1.0;             // between sine updates
  localparam int  RESET_CLOCKS = 4;
  localparam int  SPARE_FRAMES = 8;               // reset, first frames and the skipped valid

  logic       clk = 1'b0;
  logic       rst_n;
  real        vin = 0.0;
  real        vin_slope = 0.0;
  logic [8:0] code;
  logic       valid;

  gansa_model converter (
    .clk       (clk),
    .rst_n     (rst_n),
    .vin       (vin),
    .vin_slope (vin_slope),
    .code      (code),
    .valid     (valid)
  );

  // SETTINGS
  function automatic string text_setting(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "model_run: no +%s=", name);
    return text;
  endfunction

  function automatic real real_setting(input string name);
    string text, rest;
    real   value;
    text = text_setting(name);
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "model_run: +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic int count_setting(input string name);
    string text, rest;
    int    value;
    text = text_setting(name);
    if ($sscanf(text, "%d%s", value, rest) != 1 || value <= 0)
      $fatal(1, "model_run: +%s=%s is not a positive whole number", name, text);
    return value;
  endfunction

  string mode;
  string out_name;
  real   duty = 50.0;  // percent high
  int    samples;
  real   levels [$];

  task automatic read_levels(input string file_name);
    string line, rest;
    real   level;
    int    file, number, count;

    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "model_run: cannot open %s", file_name);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      count = $sscanf(line, "%f%s", level, rest);
      if (count == 1)
        levels.push_back(level);
      else if ($sscanf(line, "%s", rest) > 0)
        $fatal(1, "model_run: %s line %0d is not a level", file_name, number);
    end
    $fclose(file);
    if (levels.size() == 0)
      $fatal(1, "model_run: %s holds no level", file_name);
  endtask

  // CLOCK
  // Every edge is placed from its absolute time, so that rounding to the
  // precision never accumulates and a sine stays coherent with the frames.
  initial begin
    real high;
    if ($test$plusargs("duty="))
      duty = real_setting("duty");
    if (duty <= 0.0 || duty >= 100.0)
      $fatal(1, "model_run: duty %g %% is out of range", duty);
    high = PERIOD * duty / 100.0;
    for (longint cycle = 1; ; cycle++) begin
      #(cycle * PERIOD - $realtime);
      clk = 1'b1;
      #(cycle * PERIOD + high - $realtime);
      clk = 1'b0;
    end
  end

  // INPUT
  task automatic drive_sine();
    real amplitude, offset, omega, t;
    amplitude = real_setting("amplitude");
    offset    = real_setting("offset");
    omega     = 2.0 * 3.141592653589793 * count_setting("cycles") * FRAME_RATE / samples;
    forever begin
      t = $realtime / SECOND;
      vin       = offset + amplitude * $sin(omega * t);
      vin_slope = amplitude * omega * $cos(omega * t);
      #(SINE_STEP);
    end
  endtask

  // The ramp leaves from half a frame before the first recorded sampling
  // instant (t_first) and reaches to half a frame after the last, so recorded
  // frame k samples from + (to - from) * (k + 0.5) / samples.
  task automatic drive_ramp(input real t_first, input real from, input real to);
    real slope;  // V per time unit
    slope = (to - from) / (samples * FRAME);
    vin       = from + slope * ($realtime - t_first + FRAME / 2.0);
    vin_slope = slope * SECOND;
  endtask

  // Each level is applied halfway through the frame before its own, well
  // after that frame has sampled.
  task automatic drive_levels(input real t_first);
    for (int frame = 1; frame < samples; frame++) begin
      #(t_first + (frame - 0.5) * FRAME - $realtime);
      vin = levels[frame];
    end
  endtask

  // RUN
  initial begin
    int  out;
    int  frames;
    real from, to, t_first;

    mode = text_setting("mode");
    out_name = text_setting("out");
    // Icarus 13 mishandles a case statement on a string, so the modes are
    // compared one by one.
    if (mode == "sine") begin
      samples = count_setting("samples");
      fork
        drive_sine();
      join_none
    end else if (mode == "ramp") begin
      samples = count_setting("samples");
      from = real_setting("from");
      to = real_setting("to");
      vin = from;
    end else if (mode == "levels") begin
      read_levels(text_setting("levels"));
      samples = levels.size();
      vin = levels[0];
    end else
      $fatal(1, "model_run: unknown +mode=%s (sine, ramp or levels)", mode);
    out = $fopen(out_name, "w");
    if (out == 0)
      $fatal(1, "model_run: cannot write %s", out_name);

    // RESET
    rst_n = 1'b0;
    repeat (RESET_CLOCKS) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // FIRST VALID
    // valid and code are read on the rising edge that ends their clock. The
    // first valid is skipped, and the sample for the next code falls on the
    // following rising edge.
    do
      @(posedge clk);
    while (valid !== 1'b1);
    t_first = $realtime + PERIOD;
    if (mode == "ramp")
      drive_ramp(t_first, from, to);
    else if (mode == "levels")
      fork
        drive_levels(t_first);
      join_none

    // CODES
    frames = 0;
    while (frames < samples) begin
      @(posedge clk);
      if (valid === 1'b1) begin
        if ($isunknown(code))
          $fatal(1, "model_run: unknown code %b in frame %0d", code, frames);
        $fdisplay(out, "%0d", code);
        frames++;
      end
    end
    $fclose(out);

    $display("frames = %0d", frames);
    $display("late_decisions = %0d", converter.frontend.late_decisions);
    $finish;
  end

  initial begin
    #(1.0);
    #((samples + SPARE_FRAMES) * FRAME + RESET_CLOCKS * PERIOD);
    $fatal(1, "model_run: timeout, %0d frames expected", samples);
  end

endmodule
