* ============================================================================
* tidal_core.spice  TIDAL analog core
* ============================================================================

.subckt tidal_core vdd vss iref iout on_m_14 on_m_13 on_m_12 on_m_11 on_m_10 on_m_9 on_m_8 on_m_7
+ on_m_6 on_m_5 on_m_4 on_m_3 on_m_2 on_m_1 on_m_0 sel_m_14 sel_m_13 sel_m_12 sel_m_11 sel_m_10
+ sel_m_9 sel_m_8 sel_m_7 sel_m_6 sel_m_5 sel_m_4 sel_m_3 sel_m_2 sel_m_1 sel_m_0 on_l_5 on_l_4
+ on_l_3 on_l_2 on_l_1 on_l_0 sel_r sample preset strobe q trim_74 trim_73 trim_72 trim_71 trim_70
+ trim_69 trim_68 trim_67 trim_66 trim_65 trim_64 trim_63 trim_62 trim_61 trim_60 trim_59 trim_58
+ trim_57 trim_56 trim_55 trim_54 trim_53 trim_52 trim_51 trim_50 trim_49 trim_48 trim_47 trim_46
+ trim_45 trim_44 trim_43 trim_42 trim_41 trim_40 trim_39 trim_38 trim_37 trim_36 trim_35 trim_34
+ trim_33 trim_32 trim_31 trim_30 trim_29 trim_28 trim_27 trim_26 trim_25 trim_24 trim_23 trim_22
+ trim_21 trim_20 trim_19 trim_18 trim_17 trim_16 trim_15 trim_14 trim_13 trim_12 trim_11 trim_10
+ trim_9 trim_8 trim_7 trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trim_b_74 trim_b_73
+ trim_b_72 trim_b_71 trim_b_70 trim_b_69 trim_b_68 trim_b_67 trim_b_66 trim_b_65 trim_b_64
+ trim_b_63 trim_b_62 trim_b_61 trim_b_60 trim_b_59 trim_b_58 trim_b_57 trim_b_56 trim_b_55
+ trim_b_54 trim_b_53 trim_b_52 trim_b_51 trim_b_50 trim_b_49 trim_b_48 trim_b_47 trim_b_46
+ trim_b_45 trim_b_44 trim_b_43 trim_b_42 trim_b_41 trim_b_40 trim_b_39 trim_b_38 trim_b_37
+ trim_b_36 trim_b_35 trim_b_34 trim_b_33 trim_b_32 trim_b_31 trim_b_30 trim_b_29 trim_b_28
+ trim_b_27 trim_b_26 trim_b_25 trim_b_24 trim_b_23 trim_b_22 trim_b_21 trim_b_20 trim_b_19
+ trim_b_18 trim_b_17 trim_b_16 trim_b_15 trim_b_14 trim_b_13 trim_b_12 trim_b_11 trim_b_10 trim_b_9
+ trim_b_8 trim_b_7 trim_b_6 trim_b_5 trim_b_4 trim_b_3 trim_b_2 trim_b_1 trim_b_0

* bias
Xbias vdd vss iref vbp vbc vbnc vcmp tidal_bias

* unit array
Xarray vdd vbp src_m14 src_m13 src_m12 src_m11 src_m10 src_m9 src_m8 src_m7 src_m6 src_m5 src_m4 src_m3 src_m2 src_m1 src_m0 src_l5 src_l4 src_l3 src_l2 src_l1 src_l0 src_x tidal_array

* MSB steering
Xsw_m0  vdd vss vbc src_m0  iout vss cal on_m_0  sel_m_0  tidal_switch
Xsw_m1  vdd vss vbc src_m1  iout vss cal on_m_1  sel_m_1  tidal_switch
Xsw_m2  vdd vss vbc src_m2  iout vss cal on_m_2  sel_m_2  tidal_switch
Xsw_m3  vdd vss vbc src_m3  iout vss cal on_m_3  sel_m_3  tidal_switch
Xsw_m4  vdd vss vbc src_m4  iout vss cal on_m_4  sel_m_4  tidal_switch
Xsw_m5  vdd vss vbc src_m5  iout vss cal on_m_5  sel_m_5  tidal_switch
Xsw_m6  vdd vss vbc src_m6  iout vss cal on_m_6  sel_m_6  tidal_switch
Xsw_m7  vdd vss vbc src_m7  iout vss cal on_m_7  sel_m_7  tidal_switch
Xsw_m8  vdd vss vbc src_m8  iout vss cal on_m_8  sel_m_8  tidal_switch
Xsw_m9  vdd vss vbc src_m9  iout vss cal on_m_9  sel_m_9  tidal_switch
Xsw_m10 vdd vss vbc src_m10 iout vss cal on_m_10 sel_m_10 tidal_switch
Xsw_m11 vdd vss vbc src_m11 iout vss cal on_m_11 sel_m_11 tidal_switch
Xsw_m12 vdd vss vbc src_m12 iout vss cal on_m_12 sel_m_12 tidal_switch
Xsw_m13 vdd vss vbc src_m13 iout vss cal on_m_13 sel_m_13 tidal_switch
Xsw_m14 vdd vss vbc src_m14 iout vss cal on_m_14 sel_m_14 tidal_switch

* LSB steering, all to cal while the reference is sampled. Each cascode
* runs at the MSB current density, W/L scaled with the bit's weight.
Xsw_l0 vdd vss vbc src_l0 iout vss cal on_l_0 sel_r tidal_switch_lsb wc=0.95 lc=7.6
Xsw_l1 vdd vss vbc src_l1 iout vss cal on_l_1 sel_r tidal_switch_lsb wc=1.05 lc=4.2
Xsw_l2 vdd vss vbc src_l2 iout vss cal on_l_2 sel_r tidal_switch_lsb wc=1.05 lc=2.1
Xsw_l3 vdd vss vbc src_l3 iout vss cal on_l_3 sel_r tidal_switch_lsb wc=1.25 lc=1.25
Xsw_l4 vdd vss vbc src_l4 iout vss cal on_l_4 sel_r tidal_switch_lsb wc=1.6 lc=0.8
Xsw_l5 vdd vss vbc src_l5 iout vss cal on_l_5 sel_r tidal_switch_lsb wc=2.4 lc=0.6

* extra source, never on the output, cascode sized for 11.25 nA
Xsw_x  vdd vss vbc src_x  vss  vss cal vss    sel_r tidal_switch_lsb wc=1 lc=7.1

* current memory and comparator
Xmemory     vdd vss cal ref vbnc vcmp sample preset tidal_memory
Xcomparator vdd vss cal ref strobe q tidal_comparator

* MSB trim DACs, dumped to ground. They come after the switches, memory and
* comparator, so a deck that holds cell 0's trim DAC alone keeps every
* mismatch draw of the core.
Xtrim0  vdd vbp src_m0  vss trim_4 trim_3 trim_2 trim_1 trim_0 trim_b_4 trim_b_3 trim_b_2 trim_b_1 trim_b_0 tidal_trim
Xtrim1  vdd vbp src_m1  vss trim_9 trim_8 trim_7 trim_6 trim_5 trim_b_9 trim_b_8 trim_b_7 trim_b_6 trim_b_5 tidal_trim
Xtrim2  vdd vbp src_m2  vss trim_14 trim_13 trim_12 trim_11 trim_10 trim_b_14 trim_b_13 trim_b_12 trim_b_11 trim_b_10 tidal_trim
Xtrim3  vdd vbp src_m3  vss trim_19 trim_18 trim_17 trim_16 trim_15 trim_b_19 trim_b_18 trim_b_17 trim_b_16 trim_b_15 tidal_trim
Xtrim4  vdd vbp src_m4  vss trim_24 trim_23 trim_22 trim_21 trim_20 trim_b_24 trim_b_23 trim_b_22 trim_b_21 trim_b_20 tidal_trim
Xtrim5  vdd vbp src_m5  vss trim_29 trim_28 trim_27 trim_26 trim_25 trim_b_29 trim_b_28 trim_b_27 trim_b_26 trim_b_25 tidal_trim
Xtrim6  vdd vbp src_m6  vss trim_34 trim_33 trim_32 trim_31 trim_30 trim_b_34 trim_b_33 trim_b_32 trim_b_31 trim_b_30 tidal_trim
Xtrim7  vdd vbp src_m7  vss trim_39 trim_38 trim_37 trim_36 trim_35 trim_b_39 trim_b_38 trim_b_37 trim_b_36 trim_b_35 tidal_trim
Xtrim8  vdd vbp src_m8  vss trim_44 trim_43 trim_42 trim_41 trim_40 trim_b_44 trim_b_43 trim_b_42 trim_b_41 trim_b_40 tidal_trim
Xtrim9  vdd vbp src_m9  vss trim_49 trim_48 trim_47 trim_46 trim_45 trim_b_49 trim_b_48 trim_b_47 trim_b_46 trim_b_45 tidal_trim
Xtrim10 vdd vbp src_m10 vss trim_54 trim_53 trim_52 trim_51 trim_50 trim_b_54 trim_b_53 trim_b_52 trim_b_51 trim_b_50 tidal_trim
Xtrim11 vdd vbp src_m11 vss trim_59 trim_58 trim_57 trim_56 trim_55 trim_b_59 trim_b_58 trim_b_57 trim_b_56 trim_b_55 tidal_trim
Xtrim12 vdd vbp src_m12 vss trim_64 trim_63 trim_62 trim_61 trim_60 trim_b_64 trim_b_63 trim_b_62 trim_b_61 trim_b_60 tidal_trim
Xtrim13 vdd vbp src_m13 vss trim_69 trim_68 trim_67 trim_66 trim_65 trim_b_69 trim_b_68 trim_b_67 trim_b_66 trim_b_65 tidal_trim
Xtrim14 vdd vbp src_m14 vss trim_74 trim_73 trim_72 trim_71 trim_70 trim_b_74 trim_b_73 trim_b_72 trim_b_71 trim_b_70 tidal_trim

* estimated wire loads
Cw_iout iout vss 300f
Cw_cal  cal  vss 30f
Cw_ref  ref  vss 30f
Cw_vbc  vbc  vss 100f
.ends
