`timescale 1ns/1ps
// =============================================================================
// tidal_cosim.sv  tidal_cal in d_cosim ports of 32 bits
// =============================================================================

// Icarus passes at most 32 bits through one d_cosim port, so the 191 outputs
// leave in six ports. ngspice fills them port after port, most significant
// bit first, which keeps the A line in the order of the flat vector below.
module tidal_cosim (
  input  logic [13:0] din,
  output logic [31:0] dout0,
  output logic [31:0] dout1,
  output logic [31:0] dout2,
  output logic [31:0] dout3,
  output logic [31:0] dout4,
  output logic [30:0] dout5
);

  logic [14:0]  on_m, sel_m;
  logic [5:0]   on_l;
  logic         sel_r, sample, preset, strobe, cal_done;
  logic [74:0]  trim, trim_b;
  logic [190:0] flat;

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

  assign flat = {on_m, sel_m, on_l, sel_r, sample, preset, strobe, cal_done, trim, trim_b};
  assign {dout0, dout1, dout2, dout3, dout4, dout5} = flat;

endmodule
