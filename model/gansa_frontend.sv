// Real-number model of the Gansa analog part: sampler, capacitor array and comparator.
module gansa_frontend (
  input  real        vin,        // V, from the time of its last change
  input  real        vin_slope,  // V/s
  input  logic       clk,
  input  logic       start,
  input  logic       stop,
  input  logic       sample,
  input  logic       trim_step,  // the trim is not modelled
  input  logic [8:0] dac_bits,
  output logic       comp        // 1 keeps the trial bit
);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real SECOND = 1.0e9;  // time units in a second
  localparam int  PLATES = 10;
  localparam int  EXTRA  = 5;      // plates 0 to EXTRA sample vin

  // PARAMETER NAMES
  localparam int NAMES = 26;
  string parameter_names [NAMES] = '{
    "vref", "vcom",
    "weight_8", "weight_7", "weight_6", "weight_5", "weight_4", "weight_extra",
    "weight_3", "weight_2", "weight_1", "weight_0",
    "sampling_noise_v", "comparator_threshold_v", "comparator_noise_v",
    "injection_v", "injection_per_level", "injection_per_previous",
    "comparator_delay_s", "comparator_overdrive_v", "comparator_tau_s", "decision_window_s",
    "lag_s", "lag_per_level_s_per_v", "lag_per_previous_s_per_v", "seed"
  };

  // PARAMETERS
  real value [NAMES];    // as read, in the order of parameter_names
  bit  seen [NAMES];
  real vref;
  real vcom;
  real weight [PLATES];  // plates 8, 7, 6, 5, 4, extra, 3, 2, 1, 0
  real sampling_noise_v;
  real comparator_threshold_v;
  real comparator_noise_v;
  real injection_v;             // vx - refn once sampled, at Vcom after a frame at Vcom
  real injection_per_level;     // V/V of the sampled level
  real injection_per_previous;  // V/V of the previous frame's level
  real comparator_delay_s;
  real comparator_overdrive_v;
  real comparator_tau_s;
  real decision_window_s;
  real lag_s;
  real lag_per_level_s_per_v;
  real lag_per_previous_s_per_v;
  int  seed;

  // STATE
  real vin_time;              // s, time of the last vin or vin_slope change
  real vin_seen;
  real slope_seen;
  real held [PLATES];         // plate voltages at the sampling instant
  real v_held;
  real v_previous;
  real n_s;                   // sampling noise of this frame
  real vx;                    // top plate at the last strobe
  real refn;                  // vcom less this frame's injection; the trim is not modelled
  int  noise_state;
  int  late_decisions = 0;    // conversion strobes that missed the window

  initial comp = 1'b0;

  // PARAMETER FILE
  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  task automatic read_line(input string file_name, input int number, input string line);
    string name, text, rest;
    int    count, index;

    count = $sscanf(strip_comment(line), "%s %s %s", name, text, rest);
    if (count <= 0)
      return;
    if (count != 2)
      $fatal(1, "gansa_frontend: %s line %0d is not a name and a value", file_name, number);

    index = -1;
    for (int i = 0; i < NAMES; i++)
      if (parameter_names[i] == name)
        index = i;
    if (index < 0)
      $fatal(1, "gansa_frontend: %s line %0d: unknown name %s", file_name, number, name);
    if (seen[index])
      $fatal(1, "gansa_frontend: %s line %0d: %s given twice", file_name, number, name);

    if (name == "seed") begin
      int whole;
      if ($sscanf(text, "%d%s", whole, rest) != 1)
        $fatal(1, "gansa_frontend: %s line %0d: seed %s is not a whole number", file_name, number, text);
      value[index] = whole;
    end else if ($sscanf(text, "%f%s", value[index], rest) != 1)
      $fatal(1, "gansa_frontend: %s line %0d: %s is not a number", file_name, number, text);
    if (value[index] - value[index] != 0.0)
      $fatal(1, "gansa_frontend: %s line %0d: %s is not finite", file_name, number, text);
    seen[index] = 1'b1;
  endtask

  task automatic read_parameters();
    string file_name, line;
    int    file, number;

    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "gansa_frontend: no +params=FILE");
    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "gansa_frontend: cannot open %s", file_name);
    number = 0;
    while ($fgets(line, file) > 0) begin
      number++;
      read_line(file_name, number, line);
    end
    $fclose(file);

    for (int i = 0; i < NAMES; i++)
      if (!seen[i])
        $fatal(1, "gansa_frontend: %s has no %s", file_name, parameter_names[i]);
  endtask

  function automatic real named(input string name);
    for (int i = 0; i < NAMES; i++)
      if (parameter_names[i] == name)
        return value[i];
    $fatal(1, "gansa_frontend: no parameter %s", name);
  endfunction

  initial begin
    read_parameters();
    vref                     = named("vref");
    vcom                     = named("vcom");
    weight                   = '{named("weight_8"), named("weight_7"), named("weight_6"),
                                 named("weight_5"), named("weight_4"), named("weight_extra"),
                                 named("weight_3"), named("weight_2"), named("weight_1"),
                                 named("weight_0")};
    sampling_noise_v         = named("sampling_noise_v");
    comparator_threshold_v   = named("comparator_threshold_v");
    comparator_noise_v       = named("comparator_noise_v");
    injection_v              = named("injection_v");
    injection_per_level      = named("injection_per_level");
    injection_per_previous   = named("injection_per_previous");
    comparator_delay_s       = named("comparator_delay_s");
    comparator_overdrive_v   = named("comparator_overdrive_v");
    comparator_tau_s         = named("comparator_tau_s");
    decision_window_s        = named("decision_window_s");
    lag_s                    = named("lag_s");
    lag_per_level_s_per_v    = named("lag_per_level_s_per_v");
    lag_per_previous_s_per_v = named("lag_per_previous_s_per_v");
    seed                     = int'(named("seed"));

    noise_state = seed;
    refn = vcom;
    v_previous = vcom;
    v_held = vcom;
    n_s = 0.0;
    vx = vcom;
    for (int plate = 0; plate < PLATES; plate++)
      held[plate] = 0.0;
  end

  function real now_s();
    return $realtime / SECOND;
  endfunction

  // NOISE
  // A draw is skipped where its deviation is zero, because $dist_normal is a
  // large share of the run time. The draws are in steps of 1e-6 deviation.
  function real gaussian(input real deviation);
    if (deviation == 0.0)
      return 0.0;
    return deviation * $dist_normal(noise_state, 0, 1_000_000) * 1.0e-6;
  endfunction

  // INPUT
  always @(vin or vin_slope) begin
    vin_seen = vin;
    slope_seen = vin_slope;
    vin_time = now_s();
  end

  // A change made in this same time step may not have been seen by the block
  // above yet, so the new value is taken as it stands rather than extrapolated
  // from the time of the previous change.
  function real vin_now();
    if (vin != vin_seen || vin_slope != slope_seen)
      return vin;
    return vin + vin_slope * (now_s() - vin_time);
  endfunction

  // PLATE DECODERS
  function logic plate_bit(input int plate);
    if (plate < EXTRA)
      return dac_bits[8 - plate];
    if (plate == EXTRA)
      return 1'b0;
    return dac_bits[PLATES - 1 - plate];
  endfunction

  function real plate_voltage(input int plate, input real input_v);
    if (plate <= EXTRA && start)
      return input_v;
    if (stop)
      return 0.0;
    return plate_bit(plate) ? vref : 0.0;
  endfunction

  // TOP PLATE
  function real top_plate();
    real input_v;
    real sum;

    if (sample)
      return vcom;
    input_v = vin_now();
    sum = 0.0;
    for (int plate = 0; plate < PLATES; plate++)
      sum += weight[plate] * (plate_voltage(plate, input_v) - held[plate]);
    return vcom + n_s + sum;
  endfunction

  // SAMPLING INSTANT
  always @(negedge sample) begin
    real v_s;
    real lag;

    v_s = vin_now();
    lag = lag_s + lag_per_level_s_per_v * (v_s - vcom)
                + lag_per_previous_s_per_v * (v_previous - vcom);
    v_held = v_s - lag * vin_slope;
    refn = vcom - injection_v - injection_per_level * (v_held - vcom)
                - injection_per_previous * (v_previous - vcom);
    v_previous = v_held;
    for (int plate = 0; plate < PLATES; plate++)
      held[plate] = plate_voltage(plate, v_held);
    n_s = gaussian(sampling_noise_v);
  end

  // COMPARATOR
  // comparator_noise_v is an estimate from a .noise run, because the kit's
  // devices are silent in a transient.
  always @(negedge clk) begin
    real d;
    real t_d;
    bit  late;

    vx = top_plate();
    d = vx - refn - comparator_threshold_v + gaussian(comparator_noise_v);

    // DECISION DELAY
    late = (d == 0.0);  // never resolves
    if (!late) begin
      t_d = comparator_delay_s + comparator_tau_s * $ln(comparator_overdrive_v / (d < 0.0 ? -d : d));
      if (t_d < 0.0)
        t_d = 0.0;
      late = (t_d > decision_window_s);
    end

    if (!late)
      comp <= #(t_d * SECOND) (d < 0.0);
    else if (!start && !stop)
      late_decisions++;
  end

endmodule
