`timescale 1ns/1ps
// =============================================================================
// tb_logic.sv  Calibration logic around the real-number core model
// =============================================================================

module tb_logic;

  localparam int  PERIOD        = 1000;
  localparam int  CELLS         = 15;
  localparam int  TRIM_BITS     = 5;
  localparam int  BITS          = 6;
  localparam int  SETTLE        = 80;
  localparam int  CELL_CYCLES   = 20;
  localparam int  CAL_CYCLES    = SETTLE + CELLS * CELL_CYCLES + 1;
  localparam int  SYNC_CYCLES   = 2;
  localparam int  TRIM_RESET    = 16;
  localparam int  CODE_DELAY    = 200;
  localparam int  MAX_REPORTS   = 30;
  localparam real REFERENCE_LSB = 64.125;
  localparam real LOAD_OHM      = 50.0e3;
  localparam real NANO          = 1.0e-9;
  localparam real TOLERANCE     = 1.0e-9;

  logic        clk       = 1'b0;
  logic        rst_n     = 1'b1;
  logic        cal_start = 1'b0;
  logic [9:0]  code      = '0;
  logic        q;
  logic [14:0] on_m, sel_m;
  logic [5:0]  on_l;
  logic        sel_r, sample, preset, strobe, cal_done;
  logic [74:0] trim, trim_b;

  real         vdd  = 0.0;
  real         vss  = 0.0;
  real         iref = 0.0;
  real         vout = 0.0;
  real         iout;

  tidal_cal logic_block (.*);

  tidal_model core (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Parameter sets
  // ---------------------------------------------------------------------------
  // Currents in nA at the compare level. The main sources of each set put the
  // needed trims across codes 0 to 31, with one cell below code 0 and one
  // above code 31. Trim and binary bits carry errors of up to 1.5 %.
  real main_one [CELLS] = '{
    648.20, 640.45, 635.53, 627.82, 620.56, 613.12, 608.20, 602.96,
    600.76, 595.70, 588.40, 580.20, 572.77, 562.59, 554.48};

  real main_two [CELLS] = '{
    559.33, 562.28, 636.90, 566.80, 629.22, 574.49, 621.98, 581.81,
    614.26, 589.49, 609.20, 596.80, 604.25, 639.35, 644.60};

  real trim_table [CELLS*TRIM_BITS] = '{
    2.487, 4.948, 10.045, 19.743, 40.043,
    2.490, 4.934, 10.002, 19.722, 39.920,
    2.468, 4.939,  9.977, 20.196, 39.549,
    2.479, 5.019, 10.134, 20.046, 39.876,
    2.536, 4.932, 10.108, 19.874, 39.573,
    2.471, 4.971, 10.095, 19.808, 40.098,
    2.510, 4.981, 10.014, 19.738, 39.472,
    2.478, 5.027,  9.978, 19.888, 40.103,
    2.496, 4.970, 10.088, 20.119, 39.693,
    2.506, 5.004, 10.113, 20.138, 39.746,
    2.536, 4.943,  9.975, 20.154, 39.582,
    2.499, 4.931, 10.050, 20.159, 40.088,
    2.528, 4.972, 10.059, 20.057, 40.096,
    2.497, 5.051, 10.133, 19.984, 40.197,
    2.467, 5.030, 10.044, 20.296, 40.386};

  real bit_table [BITS] = '{10.04, 19.93, 40.08, 79.85, 160.27, 319.62};

  localparam real EXTRA_NA      = 11.31;
  localparam real THRESHOLD_ONE = 0.06;
  localparam real THRESHOLD_TWO = -0.05;
  // The first cell's reference follows the settle phase, every later one a
  // resample after the search of the cell before. The shift is several times
  // the transistors' (about 0.03 LSB), so that a model without it moves
  // trims here.
  localparam real RESAMPLE      = 0.2;
  localparam real VCAL          = 0.9;
  localparam real IREF          = 1.0e-6;
  localparam real VDD           = 1.8;

  // Loaded set, in amperes
  real main_current [CELLS];
  real main_ratio   [CELLS];
  real main_lambda  [CELLS];
  real trim_current [CELLS*TRIM_BITS];
  real bit_current  [BITS];
  real bit_ratio    [BITS];
  real bit_lambda   [BITS];
  real extra_current;
  real threshold_lsb;
  int  expected_trim [CELLS];
  int  needed_below, needed_above;

  string parameter_path;

  // Integrated less DC cell current by decision, unequal so that a swapped
  // index moves a trim
  function automatic real decision_offset(input int index);
    case (index)
      0:       return  0.012;
      1:       return -0.021;
      2:       return  0.008;
      3:       return -0.015;
      4:       return  0.027;
      5:       return -0.006;
      6:       return  0.018;
      7:       return -0.024;
      default: return  0.004;
    endcase
  endfunction

  function automatic int decision_index(input int code);
    int bit_under_test;
    bit_under_test = TRIM_BITS - 1;
    for (int b = TRIM_BITS - 1; b >= 0; b--)
      if ((code >> b) & 1)
        bit_under_test = b;
    if (bit_under_test == TRIM_BITS - 1)
      return 2 * bit_under_test;
    return 2 * bit_under_test + ((code >> (bit_under_test + 1)) & 1);
  endfunction

  // The model reads exactly 154 lines, so the file holds no header.
  task automatic use_set(input int set);
    int fd;

    for (int k = 0; k < CELLS; k++) begin
      main_current[k] = (set == 1 ? main_one[k] : main_two[k]) * NANO;
      main_ratio[k]   = 0.9985 + 0.0002 * k;
      main_lambda[k]  = 0.015 + 0.001 * (k % 4);
    end
    for (int i = 0; i < CELLS * TRIM_BITS; i++)
      trim_current[i] = trim_table[i] * NANO;
    for (int b = 0; b < BITS; b++) begin
      bit_current[b] = bit_table[b] * NANO;
      bit_ratio[b]   = 0.999 + 0.0004 * b;
      bit_lambda[b]  = 0.02;
    end
    extra_current = EXTRA_NA * NANO;
    threshold_lsb = set == 1 ? THRESHOLD_ONE : THRESHOLD_TWO;

    fd = $fopen(parameter_path, "w");
    if (fd == 0)
      $fatal(1, "tb_logic: cannot write %s", parameter_path);
    for (int k = 0; k < CELLS; k++) begin
      $fdisplay(fd, "main %0d %.15e", k, main_current[k]);
      $fdisplay(fd, "main_ratio %0d %.15e", k, main_ratio[k]);
      $fdisplay(fd, "main_lambda %0d %.15e", k, main_lambda[k]);
      for (int b = 0; b < TRIM_BITS; b++)
        $fdisplay(fd, "trim %0d %.15e", TRIM_BITS * k + b, trim_current[TRIM_BITS * k + b]);
    end
    for (int b = 0; b < BITS; b++) begin
      $fdisplay(fd, "bit %0d %.15e", b, bit_current[b]);
      $fdisplay(fd, "bit_ratio %0d %.15e", b, bit_ratio[b]);
      $fdisplay(fd, "bit_lambda %0d %.15e", b, bit_lambda[b]);
    end
    $fdisplay(fd, "extra 0 %.15e", extra_current);
    $fdisplay(fd, "vcal 0 %.6f", VCAL);
    $fdisplay(fd, "threshold_lsb 0 %.6f", threshold_lsb);
    $fdisplay(fd, "resample_lsb 0 %.6f", RESAMPLE);
    for (int index = 0; index < 2 * TRIM_BITS; index++)
      $fdisplay(fd, "decision_lsb %0d %.6f", index, decision_offset(index));
    $fdisplay(fd, "iref 0 %.6e", IREF);
    $fdisplay(fd, "vdd 0 %.6f", VDD);
    $fclose(fd);

    core.load(parameter_path);
    vdd  = VDD;
    iref = IREF;
    predict();
  endtask

  // ---------------------------------------------------------------------------
  // Expected values from the model's equations
  // ---------------------------------------------------------------------------
  function automatic real cell_at(input int k, input int trim_code);
    real total;
    total = main_current[k];
    for (int b = 0; b < TRIM_BITS; b++)
      if ((trim_code >> b) & 1)
        total += trim_current[TRIM_BITS * k + b];
    return total;
  endfunction

  function automatic real reference();
    real total;
    total = extra_current;
    for (int b = 0; b < BITS; b++)
      total += bit_current[b];
    return total;
  endfunction

  function automatic real limit(input int k, input int code = 0);
    return reference() * (1.0 + (threshold_lsb + (k > 0 ? RESAMPLE : 0.0)
                                 - (code == 0 ? 0.0 : decision_offset(decision_index(code))))
                                 / REFERENCE_LSB);
  endfunction

  // The search keeps each trial bit whose cell does not exceed the limit at
  // that decision. A cell that exceeds it at code 0 needs less than the
  // range, and one that stays under it at code 31 needs more.
  task automatic predict();
    int trial;
    needed_below = 0;
    needed_above = 0;
    for (int k = 0; k < CELLS; k++) begin
      expected_trim[k] = 0;
      for (int b = TRIM_BITS - 1; b >= 0; b--) begin
        trial = expected_trim[k] | (1 << b);
        if (cell_at(k, trial) <= limit(k, trial))
          expected_trim[k] = trial;
      end
      if (cell_at(k, 0) > limit(k))
        needed_below++;
      if (cell_at(k, 31) < limit(k))
        needed_above++;
    end
  endtask

  // Output at the present vout, for trims all at reset or all as predicted
  function automatic real output_at(input logic [9:0] value, input bit trimmed, input real level);
    real total;
    total = 0.0;
    for (int k = 0; k < CELLS; k++)
      if (k < value[9:6])
        total += cell_at(k, trimmed ? expected_trim[k] : TRIM_RESET)
                 * main_ratio[k] * (1.0 - main_lambda[k] * level);
    for (int b = 0; b < BITS; b++)
      if (value[b])
        total += bit_current[b] * bit_ratio[b] * (1.0 - bit_lambda[b] * level);
    return total;
  endfunction

  function automatic bit close(input real value, input real target);
    return $abs(value - target) <= TOLERANCE * $abs(target) + 1.0e-18;
  endfunction

  function automatic logic [14:0] thermometer(input logic [3:0] msb_code);
    for (int k = 0; k < CELLS; k++)
      thermometer[k] = k < msb_code;
  endfunction

  function automatic int trim_of(input int k);
    return trim[TRIM_BITS * k +: TRIM_BITS];
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int checks   = 0;
  int failures = 0;

  function automatic bit passes(input bit ok);
    checks++;
    if (!ok)
      failures++;
    return ok;
  endfunction

  task automatic report(input string what);
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0t: %s", $realtime, what);
  endtask

  task automatic check_reset_state(input int where);
    if (!passes(trim === {CELLS{5'b10000}}))
      report($sformatf("reset %0d: trims %h, not all code 16", where, trim));
    if (!passes(trim_b === ~trim))
      report($sformatf("reset %0d: trim_b is not the complement of trim", where));
    if (!passes(cal_done === 1'b0))
      report($sformatf("reset %0d: cal_done %b", where, cal_done));
    if (!passes(sample === 1'b1 && preset === 1'b0 && strobe === 1'b0))
      report($sformatf("reset %0d: sample %b preset %b strobe %b", where, sample, preset, strobe));
    if (!passes(sel_r === 1'b0 && sel_m === '0))
      report($sformatf("reset %0d: sel_r %b sel_m %h", where, sel_r, sel_m));
    if (!passes(on_m === '0 && on_l === '0 && iout == 0.0))
      report($sformatf("reset %0d: on_m %h on_l %h iout %.3e A", where, on_m, on_l, iout));
  endtask

  task automatic check_idle(input int value);
    if (!passes(sample === 1'b1 && preset === 1'b0 && strobe === 1'b0 && sel_r === 1'b0 && sel_m === '0))
      report($sformatf("idle at code %0d: sample %b preset %b strobe %b sel_r %b sel_m %h",
                       value, sample, preset, strobe, sel_r, sel_m));
  endtask

  // ---------------------------------------------------------------------------
  // Monitors for the whole run
  // ---------------------------------------------------------------------------
  // Each is judged a picosecond after the change or edge, once every flop
  // and gate of the logic has settled.
  bit calibrating = 1'b0;

  always @(sample, preset)
    #0.001 if (!passes(!(sample === 1'b1 && preset === 1'b1)))
      report("sample and preset active together");

  always @(trim, trim_b)
    #0.001 if (!passes(trim_b === ~trim))
      report($sformatf("trim_b is not the complement of trim (%h)", trim ^ trim_b));

  always @(clk) begin
    #0.001;
    if (!passes(!(sample === 1'b1 && preset === 1'b1)))
      report("sample and preset active together at a clock edge");
    if (!passes((^{sample, preset, strobe, sel_r, sel_m, on_m, on_l, trim, trim_b, cal_done}) !== 1'bx))
      report("unknown control at a clock edge");
    if (calibrating)
      if (!passes(on_m === '0 && on_l === '0 && iout == 0.0))
        report($sformatf("output not idle while calibrating: on_m %h on_l %h iout %.3e A", on_m, on_l, iout));
  end

  // ---------------------------------------------------------------------------
  // Decisions
  // ---------------------------------------------------------------------------
  // Every strobe is checked against the search that the predicted code
  // implies, the stored reference against the binary array plus the extra
  // source, and q at the falling edge that reads it against the model's rule.
  int strobes = 0;

  always @(posedge strobe) begin : decision
    int          cell_index, bit_index, trial, expected_trial;
    bit          expected_q;
    logic [14:0] expected_sel;

    cell_index = strobes / TRIM_BITS;
    bit_index = strobes % TRIM_BITS;
    strobes++;

    if (!calibrating || cell_index >= CELLS) begin
      void'(passes(1'b0));
      report($sformatf("strobe %0d outside a calibration", strobes));
    end else begin
      expected_sel = 15'd1 << cell_index;
      if (!passes(sel_m === expected_sel && sel_r === 1'b0))
        report($sformatf("cell %0d bit %0d: sel_m %h sel_r %b at the strobe", cell_index, 4 - bit_index, sel_m, sel_r));
      if (!passes(sample === 1'b0 && preset === 1'b0))
        report($sformatf("cell %0d bit %0d: sample %b preset %b at the strobe", cell_index, 4 - bit_index, sample, preset));
      if (!passes(close(core.stored, reference())))
        report($sformatf("cell %0d: stored %.6e A, reference %.6e A", cell_index, core.stored, reference()));

      trial          = trim_of(cell_index);
      expected_trial = ((expected_trim[cell_index] >> (TRIM_BITS - bit_index)) << (TRIM_BITS - bit_index))
                       | (TRIM_RESET >> bit_index);
      if (!passes(trial == expected_trial))
        report($sformatf("cell %0d bit %0d: trial %0d, expected %0d", cell_index, 4 - bit_index, trial, expected_trial));

      expected_q = cell_at(cell_index, trial) > limit(cell_index, trial);
      @(negedge clk);
      if (!passes(q === expected_q))
        report($sformatf("cell %0d bit %0d: q %b when read, expected %b", cell_index, 4 - bit_index, q, expected_q));
    end
  end

  // ---------------------------------------------------------------------------
  // Calibration run
  // ---------------------------------------------------------------------------
  realtime done_rise = 0;

  always @(posedge cal_done)
    done_rise = $realtime;

  // cal_start rises mid-cycle. The code changes every cycle and must not
  // reach the output. Where restart_at is positive, cal_start drops at that
  // cycle and rises again ten cycles later, which the search must ignore.
  task automatic calibrate(input string label, input int restart_at);
    realtime first_edge;
    logic    done_before;

    cal_start = 1'b0;
    repeat (3) @(negedge clk);
    #123 cal_start = 1'b1;
    @(posedge clk);
    first_edge  = $realtime;
    done_before = cal_done;
    strobes     = 0;

    // The code drives the cells until the sequencer leaves IDLE
    for (int n = 0; n <= SYNC_CYCLES + CAL_CYCLES + 3; n++) begin
      if (n > 0)
        @(posedge clk);
      calibrating = n >= SYNC_CYCLES && n < SYNC_CYCLES + CAL_CYCLES;
      #0.001;
      if (!passes(cal_done === (n < SYNC_CYCLES ? done_before : n >= SYNC_CYCLES + CAL_CYCLES)))
        report($sformatf("%s cycle %0d: cal_done %b", label, n, cal_done));

      @(negedge clk);
      #CODE_DELAY code = $urandom;
      if (n == restart_at)
        cal_start = 1'b0;
      if (n == restart_at + 10)
        cal_start = 1'b1;
    end

    if (!passes(done_rise - first_edge == (SYNC_CYCLES + CAL_CYCLES) * PERIOD))
      report($sformatf("%s: cal_done rose %0t after cal_start was first sampled, expected %0d cycles",
                    label, done_rise - first_edge, SYNC_CYCLES + CAL_CYCLES));
    if (!passes(strobes == CELLS * TRIM_BITS))
      report($sformatf("%s: %0d strobes", label, strobes));

    for (int k = 0; k < CELLS; k++)
      if (!passes(trim_of(k) == expected_trim[k]))
        report($sformatf("%s cell %0d: trim %0d, expected %0d", label, k, trim_of(k), expected_trim[k]));
    $display("%s, trims by cell: %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", label,
             trim_of(0), trim_of(1), trim_of(2), trim_of(3), trim_of(4), trim_of(5), trim_of(6), trim_of(7),
             trim_of(8), trim_of(9), trim_of(10), trim_of(11), trim_of(12), trim_of(13), trim_of(14));
  endtask

  // ---------------------------------------------------------------------------
  // Code sweep through the model
  // ---------------------------------------------------------------------------
  // The bridge arm holds vout at iout times its resistance. Three passes
  // settle it, and the expected current is then taken at that same vout.
  task automatic sweep(input string label, input bit trimmed);
    for (int value = 0; value < 1024; value++) begin
      @(negedge clk);
      #CODE_DELAY code = value;
      @(posedge clk);
      #0.001;
      if (!passes(on_m === thermometer(code[9:6]) && on_l === code[5:0]))
        report($sformatf("%s code %0d: on_m %h on_l %h", label, value, on_m, on_l));
      check_idle(value);

      #(PERIOD / 4);
      repeat (3) begin
        vout = iout * LOAD_OHM;
        #1;
      end
      if (!passes(close(iout, output_at(code, trimmed, vout))))
        report($sformatf("%s code %0d: iout %.6e A, expected %.6e A", label, value, iout,
                      output_at(code, trimmed, vout)));
    end
    vout = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  string long_message;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    if (!$value$plusargs("parameters=%s", parameter_path))
      $fatal(1, "tb_logic: +parameters=PATH names the parameter file to write");

    // untrimmed after reset
    use_set(1);
    if (!passes(needed_below > 0 && needed_above > 0))
      report($sformatf("first set: %0d cells below and %0d above the trim range", needed_below, needed_above));
    #100 rst_n = 1'b0;
    #1 check_reset_state(1);
    #2199 rst_n = 1'b1;
    sweep("untrimmed", 1'b0);

    // calibration, comparator at its own delay
    calibrate("first calibration", -1);
    sweep("trimmed", 1'b1);

    // q late by most of the half cycle, with a second cal_start edge
    core.q_delay_ns = 400.0;
    calibrate("late q", 150);
    core.q_delay_ns = 20.0;

    // second set, threshold below zero
    use_set(2);
    if (!passes(needed_below > 0 && needed_above > 0))
      report($sformatf("second set: %0d cells below and %0d above the trim range", needed_below, needed_above));
    calibrate("second set", -1);

    // reset in the middle of cell 6
    cal_start = 1'b0;
    repeat (3) @(negedge clk);
    #123 cal_start = 1'b1;
    strobes = 0;
    repeat (SYNC_CYCLES + 1) @(posedge clk);
    calibrating = 1'b1;
    repeat (SETTLE + 6 * CELL_CYCLES + 9) @(posedge clk);
    if (!passes(sel_m === 15'd1 << 6))
      report($sformatf("cell 6 not under test before the reset: sel_m %h", sel_m));
    #300 rst_n = 1'b0;
    cal_start   = 1'b0;
    calibrating = 1'b0;
    #1 check_reset_state(2);
    #1999 rst_n = 1'b1;

    // no calibration restarts with cal_start low
    repeat (CAL_CYCLES + 20) begin
      @(clk);
      #0.001;
      check_idle(code);
      if (!passes(trim === {CELLS{5'b10000}} && cal_done === 1'b0))
        report($sformatf("after the reset: trims %h cal_done %b", trim, cal_done));
    end
    if (!passes(strobes == 6 * TRIM_BITS + 1))
      report($sformatf("%0d strobes before and after the reset", strobes));
    sweep("untrimmed after reset", 1'b0);

    // model check after a long message
    // Icarus's $isunknown on a wide concatenation reads stale bits that a
    // formatted string leaves behind, so a model that used it read NaN here.
    long_message = $sformatf("%s", "message of sixty-four characters, as a failure line may print..");
    vout = 0.25;
    #1 if (!passes(close(iout, output_at(code, 1'b0, vout))))
      report($sformatf("model iout %.6e A after a long message, expected %.6e A",
                       iout, output_at(code, 1'b0, vout)));
    vout = 0.0;

    if (!passes(core.control_errors == 0))
      report($sformatf("the model counted %0d invalid control patterns", core.control_errors));
    if (failures > MAX_REPORTS)
      $display("%0d more failures not listed", failures - MAX_REPORTS);
    $display("closest decision %.4f LSB from the threshold", core.closest_decision_lsb);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Simulated-time limit, so a hung sequence prints no result
  initial begin
    #20ms;
    $fatal(1, "tb_logic: no result within 20 ms of simulated time");
  end

endmodule
