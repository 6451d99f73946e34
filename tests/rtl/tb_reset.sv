`timescale 1ns/1ps
// =============================================================================
// tb_reset.sv  Known outputs after reset
// =============================================================================

module tb_reset;

  localparam int PERIOD = 1000;

  logic        clk       = 1'b0;
  logic        rst_n     = 1'b1;
  logic        cal_start = 1'b0;
  logic        q         = 1'b0;
  logic [9:0]  code      = 10'd517;
  logic [14:0] on_m, sel_m;
  logic [5:0]  on_l;
  logic        sel_r, sample, preset, strobe, cal_done;
  logic [74:0] trim, trim_b;

  int          unknown = 0;
  int          samples = 0;

  tidal_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Counts every output bit that is x or z
  task automatic check_known(input string where);
    logic [190:0] outputs;
    int           bad;

    outputs = {on_m, sel_m, on_l, sel_r, sample, preset, strobe, cal_done, trim, trim_b};
    bad     = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        bad++;
    if (bad > 0 && unknown == 0)
      $display("first unknown outputs at %0t (%s): %b", $realtime, where, outputs);
    unknown += bad;
    samples++;
  endtask

  // Random inputs change away from both clock edges
  always @(negedge clk) begin
    #200 code = $urandom;
    q = $urandom_range(1, 0);
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #100 rst_n = 1'b0;

    // held in reset
    repeat (5) begin
      @(posedge clk) #1 check_known("reset, rising");
      @(negedge clk) #1 check_known("reset, falling");
    end
    #300 rst_n = 1'b1;

    // idle, then a full calibration
    repeat (5) begin
      @(posedge clk) #1 check_known("idle, rising");
      @(negedge clk) #1 check_known("idle, falling");
    end
    #300 cal_start = 1'b1;
    repeat (400) begin
      @(posedge clk) #1 check_known("calibration, rising");
      @(negedge clk) #1 check_known("calibration, falling");
    end

    $display("sampled %0d times", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
