* ======================================================================
* tidal.spice  TIDAL top level, core and calibration logic
* ======================================================================

.subckt tidal vdd vss iref iout clk rst_n cal_start code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0] cal_done

* logic inputs
Ain [clk rst_n cal_start q code[9] code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0]] [dclk drst_n dcal_start dq dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] tidal_adc

* calibration logic, co-simulated
Alogic [dclk drst_n dcal_start dq dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [d_on_m14 d_on_m13 d_on_m12 d_on_m11 d_on_m10 d_on_m9 d_on_m8 d_on_m7 d_on_m6 d_on_m5 d_on_m4 d_on_m3 d_on_m2 d_on_m1 d_on_m0 d_sel_m14 d_sel_m13 d_sel_m12 d_sel_m11 d_sel_m10 d_sel_m9 d_sel_m8 d_sel_m7 d_sel_m6 d_sel_m5 d_sel_m4 d_sel_m3 d_sel_m2 d_sel_m1 d_sel_m0 d_on_l5 d_on_l4 d_on_l3 d_on_l2 d_on_l1 d_on_l0 d_sel_r d_sample d_preset d_strobe d_cal_done d_trim74 d_trim73 d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_b74 d_trim_b73 d_trim_b72 d_trim_b71 d_trim_b70 d_trim_b69 d_trim_b68 d_trim_b67 d_trim_b66 d_trim_b65 d_trim_b64 d_trim_b63 d_trim_b62 d_trim_b61 d_trim_b60 d_trim_b59 d_trim_b58 d_trim_b57 d_trim_b56 d_trim_b55 d_trim_b54 d_trim_b53 d_trim_b52 d_trim_b51 d_trim_b50 d_trim_b49 d_trim_b48 d_trim_b47 d_trim_b46 d_trim_b45 d_trim_b44 d_trim_b43 d_trim_b42 d_trim_b41 d_trim_b40 d_trim_b39 d_trim_b38 d_trim_b37 d_trim_b36 d_trim_b35 d_trim_b34 d_trim_b33 d_trim_b32 d_trim_b31 d_trim_b30 d_trim_b29 d_trim_b28 d_trim_b27 d_trim_b26 d_trim_b25 d_trim_b24 d_trim_b23 d_trim_b22 d_trim_b21 d_trim_b20 d_trim_b19 d_trim_b18 d_trim_b17 d_trim_b16 d_trim_b15 d_trim_b14 d_trim_b13 d_trim_b12 d_trim_b11 d_trim_b10 d_trim_b9 d_trim_b8 d_trim_b7 d_trim_b6 d_trim_b5 d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0] tidal_logic

* logic outputs
Aout [d_on_m14 d_on_m13 d_on_m12 d_on_m11 d_on_m10 d_on_m9 d_on_m8 d_on_m7 d_on_m6 d_on_m5 d_on_m4 d_on_m3 d_on_m2 d_on_m1 d_on_m0 d_sel_m14 d_sel_m13 d_sel_m12 d_sel_m11 d_sel_m10 d_sel_m9 d_sel_m8 d_sel_m7 d_sel_m6 d_sel_m5 d_sel_m4 d_sel_m3 d_sel_m2 d_sel_m1 d_sel_m0 d_on_l5 d_on_l4 d_on_l3 d_on_l2 d_on_l1 d_on_l0 d_sel_r d_sample d_preset d_strobe d_cal_done d_trim74 d_trim73 d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62 d_trim61 d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49 d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_b74 d_trim_b73 d_trim_b72 d_trim_b71 d_trim_b70 d_trim_b69 d_trim_b68 d_trim_b67 d_trim_b66 d_trim_b65 d_trim_b64 d_trim_b63 d_trim_b62 d_trim_b61 d_trim_b60 d_trim_b59 d_trim_b58 d_trim_b57 d_trim_b56 d_trim_b55 d_trim_b54 d_trim_b53 d_trim_b52 d_trim_b51 d_trim_b50 d_trim_b49 d_trim_b48 d_trim_b47 d_trim_b46 d_trim_b45 d_trim_b44 d_trim_b43 d_trim_b42 d_trim_b41 d_trim_b40 d_trim_b39 d_trim_b38 d_trim_b37 d_trim_b36 d_trim_b35 d_trim_b34 d_trim_b33 d_trim_b32 d_trim_b31 d_trim_b30 d_trim_b29 d_trim_b28 d_trim_b27 d_trim_b26 d_trim_b25 d_trim_b24 d_trim_b23 d_trim_b22 d_trim_b21 d_trim_b20 d_trim_b19 d_trim_b18 d_trim_b17 d_trim_b16 d_trim_b15 d_trim_b14 d_trim_b13 d_trim_b12 d_trim_b11 d_trim_b10 d_trim_b9 d_trim_b8 d_trim_b7 d_trim_b6 d_trim_b5 d_trim_b4 d_trim_b3 d_trim_b2 d_trim_b1 d_trim_b0]
+ [on_m[14] on_m[13] on_m[12] on_m[11] on_m[10] on_m[9] on_m[8] on_m[7] on_m[6] on_m[5] on_m[4] on_m[3] on_m[2] on_m[1] on_m[0] sel_m[14] sel_m[13] sel_m[12] sel_m[11] sel_m[10] sel_m[9] sel_m[8] sel_m[7] sel_m[6] sel_m[5] sel_m[4] sel_m[3] sel_m[2] sel_m[1] sel_m[0] on_l[5] on_l[4] on_l[3] on_l[2] on_l[1] on_l[0] sel_r sample preset strobe cal_done trim[74] trim[73] trim[72] trim[71] trim[70] trim[69] trim[68] trim[67] trim[66] trim[65] trim[64] trim[63] trim[62] trim[61] trim[60] trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[74] trim_b[73] trim_b[72] trim_b[71] trim_b[70] trim_b[69] trim_b[68] trim_b[67] trim_b[66] trim_b[65] trim_b[64] trim_b[63] trim_b[62] trim_b[61] trim_b[60] trim_b[59] trim_b[58] trim_b[57] trim_b[56] trim_b[55] trim_b[54] trim_b[53] trim_b[52] trim_b[51] trim_b[50] trim_b[49] trim_b[48] trim_b[47] trim_b[46] trim_b[45] trim_b[44] trim_b[43] trim_b[42] trim_b[41] trim_b[40] trim_b[39] trim_b[38] trim_b[37] trim_b[36] trim_b[35] trim_b[34] trim_b[33] trim_b[32] trim_b[31] trim_b[30] trim_b[29] trim_b[28] trim_b[27] trim_b[26] trim_b[25] trim_b[24] trim_b[23] trim_b[22] trim_b[21] trim_b[20] trim_b[19] trim_b[18] trim_b[17] trim_b[16] trim_b[15] trim_b[14] trim_b[13] trim_b[12] trim_b[11] trim_b[10] trim_b[9] trim_b[8] trim_b[7] trim_b[6] trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]] tidal_dac

Xcore vdd vss iref iout on_m[14] on_m[13] on_m[12] on_m[11] on_m[10] on_m[9] on_m[8] on_m[7] on_m[6] on_m[5] on_m[4] on_m[3] on_m[2] on_m[1] on_m[0] sel_m[14] sel_m[13] sel_m[12] sel_m[11] sel_m[10] sel_m[9] sel_m[8] sel_m[7] sel_m[6] sel_m[5] sel_m[4] sel_m[3] sel_m[2] sel_m[1] sel_m[0] on_l[5] on_l[4] on_l[3] on_l[2] on_l[1] on_l[0] sel_r sample preset strobe q trim[74] trim[73] trim[72] trim[71] trim[70] trim[69] trim[68] trim[67] trim[66] trim[65] trim[64] trim[63] trim[62] trim[61] trim[60] trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[74] trim_b[73] trim_b[72] trim_b[71] trim_b[70] trim_b[69] trim_b[68] trim_b[67] trim_b[66] trim_b[65] trim_b[64] trim_b[63] trim_b[62] trim_b[61] trim_b[60] trim_b[59] trim_b[58] trim_b[57] trim_b[56] trim_b[55] trim_b[54] trim_b[53] trim_b[52] trim_b[51] trim_b[50] trim_b[49] trim_b[48] trim_b[47] trim_b[46] trim_b[45] trim_b[44] trim_b[43] trim_b[42] trim_b[41] trim_b[40] trim_b[39] trim_b[38] trim_b[37] trim_b[36] trim_b[35] trim_b[34] trim_b[33] trim_b[32] trim_b[31] trim_b[30] trim_b[29] trim_b[28] trim_b[27] trim_b[26] trim_b[25] trim_b[24] trim_b[23] trim_b[22] trim_b[21] trim_b[20] trim_b[19] trim_b[18] trim_b[17] trim_b[16] trim_b[15] trim_b[14] trim_b[13] trim_b[12] trim_b[11] trim_b[10] trim_b[9] trim_b[8] trim_b[7] trim_b[6] trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0] tidal_core
.ends
