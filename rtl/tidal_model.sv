`timescale 1ns/1ps
// =============================================================================
// tidal_model.sv  Real-number model of the TIDAL analog core
// =============================================================================

// The core's ports, with currents in amperes and voltages in volts. vout is
// the voltage that the load holds on iout, because a current output can't be
// modelled without it. Every figure comes from a parameter file of
// "name index value" lines, written from block simulations at one corner,
// temperature and sample, and read by load().
module tidal_model (
  input  real         vdd,
  input  real         vss,
  input  real         iref,
  input  real         vout,
  output real         iout,
  input  logic [14:0] on_m,
  input  logic [14:0] sel_m,
  input  logic [5:0]  on_l,
  input  logic        sel_r,
  input  logic        sample,
  input  logic        preset,
  input  logic        strobe,
  output logic        q,
  input  logic [74:0] trim,
  input  logic [74:0] trim_b
);

  localparam int  CELLS          = 15;
  localparam int  BITS           = 6;
  localparam int  TRIM_BITS      = 5;
  localparam int  DECISIONS      = 2 * TRIM_BITS;
  localparam real REFERENCE_LSB  = 64.125;

  // Comparator timing. A strobe after less than one cycle of integration
  // decides nothing, so q goes unknown rather than taking a value.
  real            q_delay_ns     = 20.0;
  real            min_integration_ns = 1000.0;

  // A preset closed while the memory samples ties the memory to the bias
  // replica, so the stored current then misses the reference by about the
  // replica's mismatch.
  real            overlap_error_lsb = 0.77;

  // ---------------------------------------------------------------------------
  // Parameters from block simulations
  // ---------------------------------------------------------------------------
  // Currents are given at the compare-node level vcal. At the output each
  // source delivers its current times ratio * (1 - lambda * vout).
  real main_current [CELLS];            // cell at trim code 0
  real main_ratio   [CELLS];
  real main_lambda  [CELLS];
  real trim_current [CELLS*TRIM_BITS];  // one trim bit, indexed as the trim port
  real bit_current  [BITS];
  real bit_ratio    [BITS];
  real bit_lambda   [BITS];
  real extra_current;
  real vcal;
  real threshold_lsb;               // net threshold of memory and comparator
  real resample_lsb;                // its shift where the memory resampled after a search
  real decision_lsb [DECISIONS];    // integrated less DC cell current, by decision
  real iref_nominal;
  real vdd_nominal;
  bit  loaded = 1'b0;
  event reloaded;
  int  control_errors = 0;

  task automatic load(input string path);
    int    fd, fields, index, count;
    string name;
    real   value;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "tidal_model: cannot open %s", path);

    count = 0;
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (fields != 3)
        $fatal(1, "tidal_model: %s: garbled line after %0d values", path, count);
      if      (name == "main")          main_current[index] = value;
      else if (name == "main_ratio")    main_ratio[index]   = value;
      else if (name == "main_lambda")   main_lambda[index]  = value;
      else if (name == "trim")          trim_current[index] = value;
      else if (name == "bit")           bit_current[index]  = value;
      else if (name == "bit_ratio")     bit_ratio[index]    = value;
      else if (name == "bit_lambda")    bit_lambda[index]   = value;
      else if (name == "extra")         extra_current       = value;
      else if (name == "vcal")          vcal                = value;
      else if (name == "threshold_lsb") threshold_lsb       = value;
      else if (name == "resample_lsb")  resample_lsb        = value;
      else if (name == "decision_lsb")  decision_lsb[index] = value;
      else if (name == "iref")          iref_nominal        = value;
      else if (name == "vdd")           vdd_nominal         = value;
      else
        $fatal(1, "tidal_model: %s: unknown parameter %s", path, name);
      count++;
    end
    $fclose(fd);

    if (count != 3 * CELLS + CELLS * TRIM_BITS + 3 * BITS + 6 + DECISIONS)
      $fatal(1, "tidal_model: %s holds %0d values", path, count);
    loaded = 1'b1;
    -> reloaded;
  endtask

  // ---------------------------------------------------------------------------
  // Source currents
  // ---------------------------------------------------------------------------
  function automatic real scale();
    return iref / iref_nominal;
  endfunction

  // A pair that is not complementary leaves a trim bit neither on nor
  // dumped, which the transistors never see, so it is counted.
  function automatic real cell_current(input int k);
    real total;
    total = main_current[k];
    for (int b = 0; b < TRIM_BITS; b++)
      if (trim[TRIM_BITS*k + b] === 1'b1 && trim_b[TRIM_BITS*k + b] === 1'b0)
        total += trim_current[TRIM_BITS*k + b];
    return total * scale();
  endfunction

  // A reduction XOR goes unknown on any x or z bit. Icarus's $isunknown reads
  // stale bits past the end of a wide concatenation and can flag a known one.
  function automatic bit controls_valid();
    return (^{on_m, sel_m, on_l, sel_r, sample, preset, strobe, trim, trim_b}) !== 1'bx
           && (trim ^ trim_b) == {CELLS*TRIM_BITS{1'b1}}
           && (on_m & sel_m) == '0
           && !(sel_r && on_l != '0);
  endfunction

  function automatic real output_current();
    real total;
    total = 0.0;
    for (int k = 0; k < CELLS; k++)
      if (on_m[k] && !sel_m[k])
        total += cell_current(k) * main_ratio[k] * (1.0 - main_lambda[k] * vout);
    for (int b = 0; b < BITS; b++)
      if (on_l[b] && !sel_r)
        total += bit_current[b] * scale() * bit_ratio[b] * (1.0 - bit_lambda[b] * vout);
    return total;
  endfunction

  function automatic real cal_current();
    real total;
    total = 0.0;
    for (int k = 0; k < CELLS; k++)
      if (sel_m[k])
        total += cell_current(k);
    if (sel_r) begin
      for (int b = 0; b < BITS; b++)
        total += bit_current[b] * scale();
      total += extra_current * scale();
    end
    return total;
  endfunction

  // The figures hold at the supply of the parameter file alone, so iout
  // reads NaN more than 1 % away from it.
  always @(on_m, sel_m, on_l, sel_r, trim, trim_b, vout, vdd, vss, iref, reloaded) begin
    if (!loaded || (^{on_m, sel_m, on_l, sel_r, trim, trim_b}) === 1'bx
        || (vdd - vss) < 0.99 * vdd_nominal || (vdd - vss) > 1.01 * vdd_nominal)
      iout = 0.0 / 0.0;
    else
      iout = output_current();
  end

  // Checked a picosecond after each change, once the logic's flops and gates
  // have all settled, so an edge is not judged halfway.
  always @(on_m, sel_m, on_l, sel_r, sample, preset, trim, trim_b)
    if (loaded) #0.001 if (!controls_valid()) begin
      control_errors++;
      if (control_errors == 1)
        $error("tidal_model: invalid controls at %0t: on_m %h sel_m %h on_l %h sel_r %b trim^trim_b %h", $realtime, on_m, sel_m, on_l, sel_r, trim ^ trim_b);
    end

  // ---------------------------------------------------------------------------
  // Current memory and compare node
  // ---------------------------------------------------------------------------
  // The compare node integrates the cell current less the stored current
  // from the release of the last preset. The decision compares the mean
  // difference with the net threshold, which holds every error of memory and
  // comparator that the block simulation found.
  real stored, charge, last_time, release_time, difference, present;
  real closest_decision_lsb = 1.0e9;

  // The memory's sampling loop settles with a time constant of about 2 us
  // (hold capacitor over the memory's gm). After the settle phase it has
  // sampled for tens of microseconds; between cells it resamples for four
  // and a half cycles from the state that the last strobe left, and keeps
  // a residue that shifts the threshold by resample_lsb.
  real resample_limit_ns = 20000.0;
  real sample_since;
  bit  sampling, resampled;

  initial begin
    stored       = 0.0;
    charge       = 0.0;
    last_time    = 0.0;
    release_time = 0.0;
    sample_since = 0.0;
    sampling     = 1'b0;
    resampled    = 1'b0;
    q            = 1'b0;
  end

  always @(sample)
    if (sample === 1'b1 && !sampling) begin
      sampling     = 1'b1;
      sample_since = $realtime;
    end else if (sample === 1'b0 && sampling) begin
      sampling  = 1'b0;
      resampled = $realtime - sample_since < resample_limit_ns;
    end

  function automatic bit integrating();
    return sample === 1'b0 && preset === 1'b0;
  endfunction

  always @(on_m, sel_m, on_l, sel_r, sample, preset, trim, trim_b, iref, reloaded) begin
    if (integrating())
      charge += difference * ($realtime - last_time);
    last_time = $realtime;

    present = cal_current();
    if (sample === 1'b1)
      stored = present + (preset === 1'b1 ? overlap_error_lsb * present / REFERENCE_LSB : 0.0);
    if (!integrating()) begin
      charge       = 0.0;
      release_time = $realtime;
    end
    difference = present - stored;
  end

  // The cell's current settles for microseconds after its trim changes, so
  // the compare node integrates a little more or less than the DC current.
  // The block simulation gives that difference for each bit under test and
  // each state of the bit above it, which sets the trim step into the test.
  function automatic int decision_index();
    logic [TRIM_BITS-1:0] code;
    int bit_under_test;
    code = '0;
    for (int k = 0; k < CELLS; k++)
      if (sel_m[k] === 1'b1)
        code = trim[TRIM_BITS*k +: TRIM_BITS];
    bit_under_test = TRIM_BITS - 1;
    for (int b = TRIM_BITS - 1; b >= 0; b--)
      if (code[b])
        bit_under_test = b;
    if (bit_under_test == TRIM_BITS - 1)
      return 2 * bit_under_test;
    return 2 * bit_under_test + code[bit_under_test + 1];
  endfunction

  always @(posedge strobe) begin : decide
    real integration, level, margin, threshold;
    logic decision;

    if (integrating())
      charge += difference * ($realtime - last_time);
    last_time   = $realtime;
    integration = $realtime - release_time;

    if (!loaded || !integrating() || integration < min_integration_ns)
      decision = 1'bx;
    else begin
      level     = charge / integration * REFERENCE_LSB / stored + decision_lsb[decision_index()];
      threshold = threshold_lsb + (resampled ? resample_lsb : 0.0);
      decision  = level > threshold;
      margin    = $abs(level - threshold);
      if (margin < closest_decision_lsb)
        closest_decision_lsb = margin;
    end
    q <= #(q_delay_ns) decision;
  end

endmodule
