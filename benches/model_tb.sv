`timescale 1ns/1ps
// =============================================================================
// model_tb.sv  Calibration and code sweeps of the real-number model
// =============================================================================

module model_tb;

  localparam int  PERIOD       = 1000;
  localparam real LOAD_OHM     = 50.0e3;
  localparam int  CAL_LIMIT    = 500;
  localparam int  CELLS        = 15;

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

  string       corner_file, cold_file, hot_file, given_file;
  logic [74:0] given_trim;

  tidal_cal logic_block (.*);

  tidal_model core (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Steps
  // ---------------------------------------------------------------------------
  task automatic use_parameters(input string path);
    core.load(path);
    vdd  = core.vdd_nominal;
    iref = core.iref_nominal;
  endtask

  task automatic reset(input logic start);
    @(negedge clk);
    rst_n     = 1'b0;
    cal_start = start;
    code      = '0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic calibrate(input string label);
    int cycles;
    reset(1'b1);
    cycles = 0;
    while (!cal_done && cycles < CAL_LIMIT) begin
      @(posedge clk);
      cycles++;
    end
    if (!cal_done)
      $fatal(1, "model_tb: no cal_done within %0d cycles", CAL_LIMIT);
    $display("cal_cycles %0d", cycles);
    for (int k = 0; k < CELLS; k++)
      $display("%s_trim %0d %0d", label, k, trim[5*k +: 5]);
  endtask

  task automatic read_trims(input string path);
    int fd, index, value;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_tb: cannot open %s", path);
    for (index = 0; index < CELLS; index++) begin
      if ($fscanf(fd, "%d\n", value) != 1 || value < 0 || value > 31)
        $fatal(1, "model_tb: %s: no trim code for cell %0d", path, index);
      given_trim[5*index +: 5] = value;
    end
    $fclose(fd);
  endtask

  // The bridge arm holds vout at iout times its resistance. Three passes
  // settle it, because the output conductance moves iout by parts per million.
  task automatic sweep(input string label);
    for (int value = 0; value < 1024; value++) begin
      @(negedge clk);
      code = value;
      @(posedge clk);
      #(PERIOD / 4);
      repeat (3) begin
        vout = iout * LOAD_OHM;
        #1;
      end
      $display("transfer %s %0d %.9e", label, value, iout);
    end
    vout = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Records
  // ---------------------------------------------------------------------------
  initial begin
    if (!$value$plusargs("corner=%s", corner_file) || !$value$plusargs("cold=%s", cold_file)
        || !$value$plusargs("hot=%s", hot_file))
      $fatal(1, "model_tb: +corner, +cold and +hot parameter files are needed");

    // The flops reset on the falling edge of rst_n, so it starts high.
    #1 rst_n = 1'b0;

    // trimmed and untrimmed at the corner
    use_parameters(corner_file);
    calibrate("corner");
    $display("closest_decision_lsb %.4f", core.closest_decision_lsb);
    sweep("trim");
    reset(1'b0);
    repeat (2) @(posedge clk);
    sweep("raw");

    // the transistors' own trims at the corner, where given
    if ($value$plusargs("given=%s", given_file)) begin
      read_trims(given_file);
      force trim   = given_trim;
      force trim_b = ~given_trim;
      sweep("given");
      release trim;
      release trim_b;
    end

    // trimmed at 0 C, read at 70 C
    use_parameters(cold_file);
    calibrate("cold");
    use_parameters(hot_file);
    sweep("drift");

    if (core.control_errors != 0)
      $fatal(1, "model_tb: %0d invalid control patterns reached the model", core.control_errors);
    $display("model_tb done");
    $finish;
  end

endmodule
