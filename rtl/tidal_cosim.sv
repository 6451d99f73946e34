`timescale 1ns/1ps
// =============================================================================
// tidal_cosim.sv  Two-vector wrapper of tidal_cal for d_cosim
// =============================================================================

// Every signal travels in one input and one output vector because some
// d_cosim back ends reorder separate ports.
module tidal_cosim (
  input  logic [13:0]  din,
  output logic [190:0] dout
);

  logic [14:0] on_m, sel_m;
  logic [5:0]  on_l;
  logic        sel_r, sample, preset, strobe, cal_done;
  logic [74:0] trim, trim_b;

  tidal_cal cal (
    .clk       (din[13]),
    .rst_n     (din[12]),
    .cal_start (din[11]),
    .q         (din[10]),
    .code      (din[9:0]),
    .on_m      (on_m),
    .sel_m     (sel_m),
    .on_l      (on_l),
    .sel_r     (sel_r),
    .sample    (sample),
    .preset    (preset),
    .strobe    (strobe),
    .cal_done  (cal_done),
    .trim      (trim),
    .trim_b    (trim_b)
  );

  assign dout = {on_m, sel_m, on_l, sel_r, sample, preset, strobe, cal_done, trim, trim_b};

endmodule
