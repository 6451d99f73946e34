* ======================================================================
* tidal_core.spice  TIDAL analog core
* ======================================================================

.subckt tidal_core vdd vss iref iout on_m[14] on_m[13] on_m[12] on_m[11] on_m[10] on_m[9] on_m[8] on_m[7] on_m[6] on_m[5] on_m[4] on_m[3] on_m[2] on_m[1] on_m[0] sel_m[14] sel_m[13] sel_m[12] sel_m[11] sel_m[10] sel_m[9] sel_m[8] sel_m[7] sel_m[6] sel_m[5] sel_m[4] sel_m[3] sel_m[2] sel_m[1] sel_m[0] on_l[5] on_l[4] on_l[3] on_l[2] on_l[1] on_l[0] sel_r sample preset strobe q trim[74] trim[73] trim[72] trim[71] trim[70] trim[69] trim[68] trim[67] trim[66] trim[65] trim[64] trim[63] trim[62] trim[61] trim[60] trim[59] trim[58] trim[57] trim[56] trim[55] trim[54] trim[53] trim[52] trim[51] trim[50] trim[49] trim[48] trim[47] trim[46] trim[45] trim[44] trim[43] trim[42] trim[41] trim[40] trim[39] trim[38] trim[37] trim[36] trim[35] trim[34] trim[33] trim[32] trim[31] trim[30] trim[29] trim[28] trim[27] trim[26] trim[25] trim[24] trim[23] trim[22] trim[21] trim[20] trim[19] trim[18] trim[17] trim[16] trim[15] trim[14] trim[13] trim[12] trim[11] trim[10] trim[9] trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[74] trim_b[73] trim_b[72] trim_b[71] trim_b[70] trim_b[69] trim_b[68] trim_b[67] trim_b[66] trim_b[65] trim_b[64] trim_b[63] trim_b[62] trim_b[61] trim_b[60] trim_b[59] trim_b[58] trim_b[57] trim_b[56] trim_b[55] trim_b[54] trim_b[53] trim_b[52] trim_b[51] trim_b[50] trim_b[49] trim_b[48] trim_b[47] trim_b[46] trim_b[45] trim_b[44] trim_b[43] trim_b[42] trim_b[41] trim_b[40] trim_b[39] trim_b[38] trim_b[37] trim_b[36] trim_b[35] trim_b[34] trim_b[33] trim_b[32] trim_b[31] trim_b[30] trim_b[29] trim_b[28] trim_b[27] trim_b[26] trim_b[25] trim_b[24] trim_b[23] trim_b[22] trim_b[21] trim_b[20] trim_b[19] trim_b[18] trim_b[17] trim_b[16] trim_b[15] trim_b[14] trim_b[13] trim_b[12] trim_b[11] trim_b[10] trim_b[9] trim_b[8] trim_b[7] trim_b[6] trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]

* bias
Xbias vdd vss iref vbp vbc vbnc vcmp tidal_bias

* unit array
Xarray vdd vbp src_m14 src_m13 src_m12 src_m11 src_m10 src_m9 src_m8 src_m7 src_m6 src_m5 src_m4 src_m3 src_m2 src_m1 src_m0 src_l5 src_l4 src_l3 src_l2 src_l1 src_l0 src_x tidal_array

* MSB cells: trim DAC and steering
Xtrim0  vdd vbp src_m0 vss trim[4] trim[3] trim[2] trim[1] trim[0] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0] tidal_trim
Xtrim1  vdd vbp src_m1 vss trim[9] trim[8] trim[7] trim[6] trim[5] trim_b[9] trim_b[8] trim_b[7] trim_b[6] trim_b[5] tidal_trim
Xtrim2  vdd vbp src_m2 vss trim[14] trim[13] trim[12] trim[11] trim[10] trim_b[14] trim_b[13] trim_b[12] trim_b[11] trim_b[10] tidal_trim
Xtrim3  vdd vbp src_m3 vss trim[19] trim[18] trim[17] trim[16] trim[15] trim_b[19] trim_b[18] trim_b[17] trim_b[16] trim_b[15] tidal_trim
Xtrim4  vdd vbp src_m4 vss trim[24] trim[23] trim[22] trim[21] trim[20] trim_b[24] trim_b[23] trim_b[22] trim_b[21] trim_b[20] tidal_trim
Xtrim5  vdd vbp src_m5 vss trim[29] trim[28] trim[27] trim[26] trim[25] trim_b[29] trim_b[28] trim_b[27] trim_b[26] trim_b[25] tidal_trim
Xtrim6  vdd vbp src_m6 vss trim[34] trim[33] trim[32] trim[31] trim[30] trim_b[34] trim_b[33] trim_b[32] trim_b[31] trim_b[30] tidal_trim
Xtrim7  vdd vbp src_m7 vss trim[39] trim[38] trim[37] trim[36] trim[35] trim_b[39] trim_b[38] trim_b[37] trim_b[36] trim_b[35] tidal_trim
Xtrim8  vdd vbp src_m8 vss trim[44] trim[43] trim[42] trim[41] trim[40] trim_b[44] trim_b[43] trim_b[42] trim_b[41] trim_b[40] tidal_trim
Xtrim9  vdd vbp src_m9 vss trim[49] trim[48] trim[47] trim[46] trim[45] trim_b[49] trim_b[48] trim_b[47] trim_b[46] trim_b[45] tidal_trim
Xtrim10 vdd vbp src_m10 vss trim[54] trim[53] trim[52] trim[51] trim[50] trim_b[54] trim_b[53] trim_b[52] trim_b[51] trim_b[50] tidal_trim
Xtrim11 vdd vbp src_m11 vss trim[59] trim[58] trim[57] trim[56] trim[55] trim_b[59] trim_b[58] trim_b[57] trim_b[56] trim_b[55] tidal_trim
Xtrim12 vdd vbp src_m12 vss trim[64] trim[63] trim[62] trim[61] trim[60] trim_b[64] trim_b[63] trim_b[62] trim_b[61] trim_b[60] tidal_trim
Xtrim13 vdd vbp src_m13 vss trim[69] trim[68] trim[67] trim[66] trim[65] trim_b[69] trim_b[68] trim_b[67] trim_b[66] trim_b[65] tidal_trim
Xtrim14 vdd vbp src_m14 vss trim[74] trim[73] trim[72] trim[71] trim[70] trim_b[74] trim_b[73] trim_b[72] trim_b[71] trim_b[70] tidal_trim
Xsw_m0  vdd vss vbc src_m0 iout vss cal on_m[0] sel_m[0] tidal_switch
Xsw_m1  vdd vss vbc src_m1 iout vss cal on_m[1] sel_m[1] tidal_switch
Xsw_m2  vdd vss vbc src_m2 iout vss cal on_m[2] sel_m[2] tidal_switch
Xsw_m3  vdd vss vbc src_m3 iout vss cal on_m[3] sel_m[3] tidal_switch
Xsw_m4  vdd vss vbc src_m4 iout vss cal on_m[4] sel_m[4] tidal_switch
Xsw_m5  vdd vss vbc src_m5 iout vss cal on_m[5] sel_m[5] tidal_switch
Xsw_m6  vdd vss vbc src_m6 iout vss cal on_m[6] sel_m[6] tidal_switch
Xsw_m7  vdd vss vbc src_m7 iout vss cal on_m[7] sel_m[7] tidal_switch
Xsw_m8  vdd vss vbc src_m8 iout vss cal on_m[8] sel_m[8] tidal_switch
Xsw_m9  vdd vss vbc src_m9 iout vss cal on_m[9] sel_m[9] tidal_switch
Xsw_m10 vdd vss vbc src_m10 iout vss cal on_m[10] sel_m[10] tidal_switch
Xsw_m11 vdd vss vbc src_m11 iout vss cal on_m[11] sel_m[11] tidal_switch
Xsw_m12 vdd vss vbc src_m12 iout vss cal on_m[12] sel_m[12] tidal_switch
Xsw_m13 vdd vss vbc src_m13 iout vss cal on_m[13] sel_m[13] tidal_switch
Xsw_m14 vdd vss vbc src_m14 iout vss cal on_m[14] sel_m[14] tidal_switch

* LSB bits and extra source
Xsw_l0 vdd vss vbc src_l0 iout vss cal on_l[0] sel_r tidal_switch
Xsw_l1 vdd vss vbc src_l1 iout vss cal on_l[1] sel_r tidal_switch
Xsw_l2 vdd vss vbc src_l2 iout vss cal on_l[2] sel_r tidal_switch
Xsw_l3 vdd vss vbc src_l3 iout vss cal on_l[3] sel_r tidal_switch
Xsw_l4 vdd vss vbc src_l4 iout vss cal on_l[4] sel_r tidal_switch
Xsw_l5 vdd vss vbc src_l5 iout vss cal on_l[5] sel_r tidal_switch
Xsw_x  vdd vss vbc src_x vss vss cal vss sel_r tidal_switch

* current memory and comparator
Xmemory vdd vss cal ref vbnc vcmp sample preset tidal_memory
Xcomparator vdd vss cal ref strobe q tidal_comparator

* estimated wire loads
Cw_iout iout vss 300f
Cw_cal  cal  vss 30f
Cw_ref  ref  vss 5f
Cw_vbp  vbp  vss 200f
Cw_vbc  vbc  vss 100f
.ends
