`timescale 1ns/1ps
// =============================================================================
// tb_tidal_cal.sv  Self-checking testbench of the trim calibration
// =============================================================================

module tb_tidal_cal;

  localparam int CELLS       = 15;
  localparam int SETTLE      = 80;
  localparam int CELL_CYCLES = 20;
  localparam int CAL_CYCLES  = SETTLE + CELLS * CELL_CYCLES + 1;
  localparam int SYNC_CYCLES = 2;
  localparam int PERIOD      = 1000;
  localparam int Q_DELAY     = 100;
  localparam int CODE_DELAY  = 200;

  logic        clk       = 1'b0;
  logic        rst_n     = 1'b1;
  logic        cal_start = 1'b0;
  logic        q         = 1'b0;
  logic [9:0]  code      = '0;
  logic [14:0] on_m, sel_m;
  logic [5:0]  on_l;
  logic        sel_r, sample, preset, strobe, cal_done;
  logic [74:0] trim, trim_b;

  int          need [CELLS];
  int          passed = 0;
  int          failed = 0;

  tidal_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      if (failed <= 30)
        $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  function automatic logic [14:0] thermometer(input logic [3:0] msb_code);
    for (int k = 0; k < CELLS; k++)
      thermometer[k] = k < msb_code;
  endfunction

  function automatic logic [4:0] trim_of(input int k);
    return trim[5*k +: 5];
  endfunction

  task automatic check_decode(input string where);
    check(on_m == thermometer(code[9:6]),
          $sformatf("%s: on_m %h for code %0d", where, on_m, code));
    check(on_l == code[5:0],
          $sformatf("%s: on_l %h for code %0d", where, on_l, code));
  endtask

  task automatic check_reset_state(input string where);
    check(trim == {CELLS{5'b10000}}, $sformatf("%s: trim %h not all 16", where, trim));
    check(trim_b == ~trim, $sformatf("%s: trim_b not the complement of trim", where));
    check(cal_done == 1'b0, $sformatf("%s: cal_done high", where));
    check(sample == 1'b1 && preset == 1'b0 && strobe == 1'b0,
          $sformatf("%s: sample %b preset %b strobe %b", where, sample, preset, strobe));
    check(sel_r == 1'b0 && sel_m == '0,
          $sformatf("%s: sel_r %b sel_m %h", where, sel_r, sel_m));
    check(on_m == '0 && on_l == '0,
          $sformatf("%s: on_m %h on_l %h", where, on_m, on_l));
  endtask

  // Switch interlocks, checked at every sample point
  task automatic check_interlocks(input string where);
    check(!(sample && preset), $sformatf("%s: sample and preset both high", where));
    check(!(strobe && preset), $sformatf("%s: strobe and preset both high", where));
    check(trim_b == ~trim, $sformatf("%s: trim_b not the complement of trim", where));
  endtask

  // Expected switch pattern n cycles after the sequencer starts, sampled just
  // after the rising edge (falling = 0) or the falling edge (falling = 1).
  task automatic check_schedule(input int n, input bit falling, input logic done_before);
    logic [14:0] exp_sel_m;
    logic        exp_busy, exp_sample, exp_preset, exp_strobe, exp_sel_r, exp_done;
    int          k, j;
    string       where;

    where      = $sformatf("cycle %0d%s", n, falling ? " falling" : "");
    exp_busy   = n >= 0 && n < CAL_CYCLES;
    exp_done   = n < 0 ? done_before : n >= CAL_CYCLES;
    exp_sel_m  = '0;
    exp_sample = 1'b1;
    exp_preset = 1'b0;
    exp_strobe = 1'b0;

    if (n >= SETTLE && n < SETTLE + CELLS * CELL_CYCLES) begin
      k = (n - SETTLE) / CELL_CYCLES;
      j = (n - SETTLE) % CELL_CYCLES;
      exp_sample   = j < 4 || (j == 19 && falling);
      exp_sel_m[k] = (j == 4 && falling) || (j >= 5 && j <= 18) || (j == 19 && !falling);
      exp_preset   = falling && j >= 4 && j <= 16 && (j - 4) % 3 == 0;
      exp_strobe   = !falling && j >= 7 && (j - 7) % 3 == 0;
    end
    exp_sel_r = exp_busy && exp_sel_m == '0;

    check(sample === exp_sample, $sformatf("%s: sample %b", where, sample));
    check(preset === exp_preset, $sformatf("%s: preset %b", where, preset));
    check(strobe === exp_strobe, $sformatf("%s: strobe %b", where, strobe));
    check(sel_m === exp_sel_m, $sformatf("%s: sel_m %h, expected %h", where, sel_m, exp_sel_m));
    check(sel_r === exp_sel_r, $sformatf("%s: sel_r %b", where, sel_r));
    check(cal_done === exp_done, $sformatf("%s: cal_done %b", where, cal_done));
    check_interlocks(where);

    if (exp_busy)
      check(on_m == '0 && on_l == '0,
            $sformatf("%s: on_m %h on_l %h while calibrating", where, on_m, on_l));
    else
      check_decode(where);
  endtask

  // ---------------------------------------------------------------------------
  // Comparator model
  // ---------------------------------------------------------------------------
  // q settles Q_DELAY after the strobe rises and turns random Q_DELAY after it
  // falls, so a design that reads q on the strobe's own edge fails.
  logic        sel_any;
  int          cell_under_test, strobe_count, selected;
  logic [4:0]  trial, expected_trial;
  realtime     strobe_rise;

  assign sel_any = |sel_m;

  always @(posedge sel_any)
    strobe_count = 0;

  always @(posedge strobe) begin
    strobe_rise     = $realtime;
    selected        = 0;
    cell_under_test = 0;
    for (int k = 0; k < CELLS; k++)
      if (sel_m[k]) begin
        selected++;
        cell_under_test = k;
      end
    check(selected == 1, $sformatf("strobe with %0d cells selected", selected));

    trial          = trim_of(cell_under_test);
    expected_trial = ((need[cell_under_test] >> (5 - strobe_count)) << (5 - strobe_count))
                     | (5'b10000 >> strobe_count);
    check(strobe_count < 5 && trial == expected_trial,
          $sformatf("cell %0d strobe %0d: trial %0d, expected %0d",
                    cell_under_test, strobe_count, trial, expected_trial));
    strobe_count++;

    #(Q_DELAY) q = trial > need[cell_under_test];
  end

  always @(negedge strobe) begin
    if (rst_n)
      check($realtime - strobe_rise == PERIOD / 2,
            $sformatf("strobe width %0t", $realtime - strobe_rise));
    #(Q_DELAY) q = $urandom_range(1, 0);
  end

  // ---------------------------------------------------------------------------
  // Calibration run
  // ---------------------------------------------------------------------------
  realtime done_rise;

  always @(posedge cal_done)
    done_rise = $realtime;

  // Runs one calibration from a cal_start edge raised mid-cycle. The code
  // input changes every cycle to show that it is ignored until the end. A
  // second cal_start edge is raised at cycle restart_at and must be ignored.
  task automatic calibrate(input int restart_at);
    realtime first_edge;
    logic    done_before;

    cal_start = 1'b0;
    repeat (3) @(negedge clk);
    #123 cal_start = 1'b1;
    @(posedge clk);
    first_edge  = $realtime;
    done_before = cal_done;

    for (int n = -SYNC_CYCLES; n <= CAL_CYCLES + 3; n++) begin
      if (n > -SYNC_CYCLES)
        @(posedge clk);
      #1 check_schedule(n, 1'b0, done_before);

      @(negedge clk);
      #1 check_schedule(n, 1'b1, done_before);

      #(CODE_DELAY - 1) code = $urandom;
      if (n == restart_at)
        cal_start = 1'b0;
      if (n == restart_at + 20)
        cal_start = 1'b1;
    end

    check(cal_done && (done_rise - first_edge) == (SYNC_CYCLES + CAL_CYCLES) * PERIOD,
          $sformatf("cal_done rose %0t after cal_start was first sampled",
                    done_rise - first_edge));

    for (int k = 0; k < CELLS; k++)
      check(trim_of(k) == need[k],
            $sformatf("cell %0d: trim %0d, expected %0d", k, trim_of(k), need[k]));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  logic [9:0] previous;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #100 rst_n = 1'b0;
    #1 check_reset_state("reset");
    #2200 rst_n = 1'b1;

    // decoder over every code, idle
    for (int value = 0; value < 1024; value++) begin
      @(negedge clk);
      previous = code;
      #(CODE_DELAY) code = value;
      #1 check(on_m == thermometer(previous[9:6]) && on_l == previous[5:0],
               $sformatf("decoder changed before the clock edge at code %0d", value));
      @(posedge clk);
      #1 check_decode("idle");
      check(sample && !preset && !strobe && !sel_r && sel_m == '0,
            "idle switch pattern");
    end

    // first calibration, with a restart edge during the search
    need = '{0, 31, 16, 15, 17, 1, 30, 8, 24, 12, 20, 5, 27, 19, 14};
    calibrate(150);

    // decoder after calibration
    repeat (50) begin
      @(negedge clk);
      #(CODE_DELAY) code = $urandom;
      @(posedge clk);
      #1 check_decode("after calibration");
    end

    // second calibration over the first result
    need = '{31, 0, 15, 16, 2, 29, 17, 9, 23, 11, 21, 6, 26, 18, 13};
    calibrate(-100);

    // reset during a search
    cal_start = 1'b0;
    repeat (3) @(posedge clk);
    #100 cal_start = 1'b1;
    repeat (SYNC_CYCLES + SETTLE + 5 * CELL_CYCLES + 9) @(posedge clk);
    check(sel_m != '0, "a cell is under test before the reset");
    #300 rst_n = 1'b0;
    cal_start = 1'b0;
    #1 check_reset_state("reset during search");
    #2000 rst_n = 1'b1;

    // no calibration restarts after the reset
    repeat (CAL_CYCLES + 10) begin
      @(negedge clk);
      #1 check(sample && !preset && !strobe && !sel_r && sel_m == '0 && !cal_done,
               "idle after reset");
      check(trim == {CELLS{5'b10000}}, "trims stay at 16 after reset");
    end

    $display("logic failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL: testbench timed out");
    $display("logic failures = %0d", failed + 1);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
