* ============================================================================
* tidal.spice  TIDAL top level, core and calibration logic
* ============================================================================

.subckt tidal vdd vss iref iout clk rst_n cal_start code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 cal_done

* logic inputs
* clk is a digital net: it reaches only the co-simulated logic, and an analog clock
* edge costs the whole circuit about twenty time points.
* Nets on A lines carry no brackets, which crash the ngspice parser.
Ain [rst_n cal_start q code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] [d_rst_n
+ d_cal_start d_q d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ tidal_adc

* calibration logic, co-simulated
Alogic [clk d_rst_n d_cal_start d_q d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0] [d_on_m_14 d_on_m_13 d_on_m_12 d_on_m_11 d_on_m_10 d_on_m_9 d_on_m_8 d_on_m_7
+ d_on_m_6 d_on_m_5 d_on_m_4 d_on_m_3 d_on_m_2 d_on_m_1 d_on_m_0 d_sel_m_14 d_sel_m_13 d_sel_m_12
+ d_sel_m_11 d_sel_m_10 d_sel_m_9 d_sel_m_8 d_sel_m_7 d_sel_m_6 d_sel_m_5 d_sel_m_4 d_sel_m_3
+ d_sel_m_2 d_sel_m_1 d_sel_m_0 d_on_l_5 d_on_l_4 d_on_l_3 d_on_l_2 d_on_l_1 d_on_l_0 d_sel_r
+ d_sample d_preset d_strobe d_cal_done d_trim_74 d_trim_73 d_trim_72 d_trim_71 d_trim_70 d_trim_69
+ d_trim_68 d_trim_67 d_trim_66 d_trim_65 d_trim_64 d_trim_63 d_trim_62 d_trim_61 d_trim_60
+ d_trim_59 d_trim_58 d_trim_57 d_trim_56 d_trim_55 d_trim_54 d_trim_53 d_trim_52 d_trim_51
+ d_trim_50 d_trim_49 d_trim_48 d_trim_47 d_trim_46 d_trim_45 d_trim_44 d_trim_43 d_trim_42
+ d_trim_41 d_trim_40 d_trim_39 d_trim_38 d_trim_37 d_trim_36 d_trim_35 d_trim_34 d_trim_33
+ d_trim_32 d_trim_31 d_trim_30 d_trim_29 d_trim_28 d_trim_27 d_trim_26 d_trim_25 d_trim_24
+ d_trim_23 d_trim_22 d_trim_21 d_trim_20 d_trim_19 d_trim_18 d_trim_17 d_trim_16 d_trim_15
+ d_trim_14 d_trim_13 d_trim_12 d_trim_11 d_trim_10 d_trim_9 d_trim_8 d_trim_7 d_trim_6 d_trim_5
+ d_trim_4 d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_trim_b_74 d_trim_b_73 d_trim_b_72 d_trim_b_71
+ d_trim_b_70 d_trim_b_69 d_trim_b_68 d_trim_b_67 d_trim_b_66 d_trim_b_65 d_trim_b_64 d_trim_b_63
+ d_trim_b_62 d_trim_b_61 d_trim_b_60 d_trim_b_59 d_trim_b_58 d_trim_b_57 d_trim_b_56 d_trim_b_55
+ d_trim_b_54 d_trim_b_53 d_trim_b_52 d_trim_b_51 d_trim_b_50 d_trim_b_49 d_trim_b_48 d_trim_b_47
+ d_trim_b_46 d_trim_b_45 d_trim_b_44 d_trim_b_43 d_trim_b_42 d_trim_b_41 d_trim_b_40 d_trim_b_39
+ d_trim_b_38 d_trim_b_37 d_trim_b_36 d_trim_b_35 d_trim_b_34 d_trim_b_33 d_trim_b_32 d_trim_b_31
+ d_trim_b_30 d_trim_b_29 d_trim_b_28 d_trim_b_27 d_trim_b_26 d_trim_b_25 d_trim_b_24 d_trim_b_23
+ d_trim_b_22 d_trim_b_21 d_trim_b_20 d_trim_b_19 d_trim_b_18 d_trim_b_17 d_trim_b_16 d_trim_b_15
+ d_trim_b_14 d_trim_b_13 d_trim_b_12 d_trim_b_11 d_trim_b_10 d_trim_b_9 d_trim_b_8 d_trim_b_7
+ d_trim_b_6 d_trim_b_5 d_trim_b_4 d_trim_b_3 d_trim_b_2 d_trim_b_1 d_trim_b_0] tidal_logic

* logic outputs
Aout [d_on_m_14 d_on_m_13 d_on_m_12 d_on_m_11 d_on_m_10 d_on_m_9 d_on_m_8 d_on_m_7 d_on_m_6 d_on_m_5
+ d_on_m_4 d_on_m_3 d_on_m_2 d_on_m_1 d_on_m_0 d_sel_m_14 d_sel_m_13 d_sel_m_12 d_sel_m_11
+ d_sel_m_10 d_sel_m_9 d_sel_m_8 d_sel_m_7 d_sel_m_6 d_sel_m_5 d_sel_m_4 d_sel_m_3 d_sel_m_2
+ d_sel_m_1 d_sel_m_0 d_on_l_5 d_on_l_4 d_on_l_3 d_on_l_2 d_on_l_1 d_on_l_0 d_sel_r d_sample
+ d_preset d_strobe d_cal_done d_trim_74 d_trim_73 d_trim_72 d_trim_71 d_trim_70 d_trim_69 d_trim_68
+ d_trim_67 d_trim_66 d_trim_65 d_trim_64 d_trim_63 d_trim_62 d_trim_61 d_trim_60 d_trim_59
+ d_trim_58 d_trim_57 d_trim_56 d_trim_55 d_trim_54 d_trim_53 d_trim_52 d_trim_51 d_trim_50
+ d_trim_49 d_trim_48 d_trim_47 d_trim_46 d_trim_45 d_trim_44 d_trim_43 d_trim_42 d_trim_41
+ d_trim_40 d_trim_39 d_trim_38 d_trim_37 d_trim_36 d_trim_35 d_trim_34 d_trim_33 d_trim_32
+ d_trim_31 d_trim_30 d_trim_29 d_trim_28 d_trim_27 d_trim_26 d_trim_25 d_trim_24 d_trim_23
+ d_trim_22 d_trim_21 d_trim_20 d_trim_19 d_trim_18 d_trim_17 d_trim_16 d_trim_15 d_trim_14
+ d_trim_13 d_trim_12 d_trim_11 d_trim_10 d_trim_9 d_trim_8 d_trim_7 d_trim_6 d_trim_5 d_trim_4
+ d_trim_3 d_trim_2 d_trim_1 d_trim_0 d_trim_b_74 d_trim_b_73 d_trim_b_72 d_trim_b_71 d_trim_b_70
+ d_trim_b_69 d_trim_b_68 d_trim_b_67 d_trim_b_66 d_trim_b_65 d_trim_b_64 d_trim_b_63 d_trim_b_62
+ d_trim_b_61 d_trim_b_60 d_trim_b_59 d_trim_b_58 d_trim_b_57 d_trim_b_56 d_trim_b_55 d_trim_b_54
+ d_trim_b_53 d_trim_b_52 d_trim_b_51 d_trim_b_50 d_trim_b_49 d_trim_b_48 d_trim_b_47 d_trim_b_46
+ d_trim_b_45 d_trim_b_44 d_trim_b_43 d_trim_b_42 d_trim_b_41 d_trim_b_40 d_trim_b_39 d_trim_b_38
+ d_trim_b_37 d_trim_b_36 d_trim_b_35 d_trim_b_34 d_trim_b_33 d_trim_b_32 d_trim_b_31 d_trim_b_30
+ d_trim_b_29 d_trim_b_28 d_trim_b_27 d_trim_b_26 d_trim_b_25 d_trim_b_24 d_trim_b_23 d_trim_b_22
+ d_trim_b_21 d_trim_b_20 d_trim_b_19 d_trim_b_18 d_trim_b_17 d_trim_b_16 d_trim_b_15 d_trim_b_14
+ d_trim_b_13 d_trim_b_12 d_trim_b_11 d_trim_b_10 d_trim_b_9 d_trim_b_8 d_trim_b_7 d_trim_b_6
+ d_trim_b_5 d_trim_b_4 d_trim_b_3 d_trim_b_2 d_trim_b_1 d_trim_b_0] [on_m_14 on_m_13 on_m_12
+ on_m_11 on_m_10 on_m_9 on_m_8 on_m_7 on_m_6 on_m_5 on_m_4 on_m_3 on_m_2 on_m_1 on_m_0 sel_m_14
+ sel_m_13 sel_m_12 sel_m_11 sel_m_10 sel_m_9 sel_m_8 sel_m_7 sel_m_6 sel_m_5 sel_m_4 sel_m_3
+ sel_m_2 sel_m_1 sel_m_0 on_l_5 on_l_4 on_l_3 on_l_2 on_l_1 on_l_0 sel_r sample preset strobe
+ cal_done trim_74 trim_73 trim_72 trim_71 trim_70 trim_69 trim_68 trim_67 trim_66 trim_65 trim_64
+ trim_63 trim_62 trim_61 trim_60 trim_59 trim_58 trim_57 trim_56 trim_55 trim_54 trim_53 trim_52
+ trim_51 trim_50 trim_49 trim_48 trim_47 trim_46 trim_45 trim_44 trim_43 trim_42 trim_41 trim_40
+ trim_39 trim_38 trim_37 trim_36 trim_35 trim_34 trim_33 trim_32 trim_31 trim_30 trim_29 trim_28
+ trim_27 trim_26 trim_25 trim_24 trim_23 trim_22 trim_21 trim_20 trim_19 trim_18 trim_17 trim_16
+ trim_15 trim_14 trim_13 trim_12 trim_11 trim_10 trim_9 trim_8 trim_7 trim_6 trim_5 trim_4 trim_3
+ trim_2 trim_1 trim_0 trim_b_74 trim_b_73 trim_b_72 trim_b_71 trim_b_70 trim_b_69 trim_b_68
+ trim_b_67 trim_b_66 trim_b_65 trim_b_64 trim_b_63 trim_b_62 trim_b_61 trim_b_60 trim_b_59
+ trim_b_58 trim_b_57 trim_b_56 trim_b_55 trim_b_54 trim_b_53 trim_b_52 trim_b_51 trim_b_50
+ trim_b_49 trim_b_48 trim_b_47 trim_b_46 trim_b_45 trim_b_44 trim_b_43 trim_b_42 trim_b_41
+ trim_b_40 trim_b_39 trim_b_38 trim_b_37 trim_b_36 trim_b_35 trim_b_34 trim_b_33 trim_b_32
+ trim_b_31 trim_b_30 trim_b_29 trim_b_28 trim_b_27 trim_b_26 trim_b_25 trim_b_24 trim_b_23
+ trim_b_22 trim_b_21 trim_b_20 trim_b_19 trim_b_18 trim_b_17 trim_b_16 trim_b_15 trim_b_14
+ trim_b_13 trim_b_12 trim_b_11 trim_b_10 trim_b_9 trim_b_8 trim_b_7 trim_b_6 trim_b_5 trim_b_4
+ trim_b_3 trim_b_2 trim_b_1 trim_b_0] tidal_dac

* analog core
Xcore vdd vss iref iout on_m_14 on_m_13 on_m_12 on_m_11 on_m_10 on_m_9 on_m_8 on_m_7 on_m_6 on_m_5
+ on_m_4 on_m_3 on_m_2 on_m_1 on_m_0 sel_m_14 sel_m_13 sel_m_12 sel_m_11 sel_m_10 sel_m_9 sel_m_8
+ sel_m_7 sel_m_6 sel_m_5 sel_m_4 sel_m_3 sel_m_2 sel_m_1 sel_m_0 on_l_5 on_l_4 on_l_3 on_l_2 on_l_1
+ on_l_0 sel_r sample preset strobe q trim_74 trim_73 trim_72 trim_71 trim_70 trim_69 trim_68
+ trim_67 trim_66 trim_65 trim_64 trim_63 trim_62 trim_61 trim_60 trim_59 trim_58 trim_57 trim_56
+ trim_55 trim_54 trim_53 trim_52 trim_51 trim_50 trim_49 trim_48 trim_47 trim_46 trim_45 trim_44
+ trim_43 trim_42 trim_41 trim_40 trim_39 trim_38 trim_37 trim_36 trim_35 trim_34 trim_33 trim_32
+ trim_31 trim_30 trim_29 trim_28 trim_27 trim_26 trim_25 trim_24 trim_23 trim_22 trim_21 trim_20
+ trim_19 trim_18 trim_17 trim_16 trim_15 trim_14 trim_13 trim_12 trim_11 trim_10 trim_9 trim_8
+ trim_7 trim_6 trim_5 trim_4 trim_3 trim_2 trim_1 trim_0 trim_b_74 trim_b_73 trim_b_72 trim_b_71
+ trim_b_70 trim_b_69 trim_b_68 trim_b_67 trim_b_66 trim_b_65 trim_b_64 trim_b_63 trim_b_62
+ trim_b_61 trim_b_60 trim_b_59 trim_b_58 trim_b_57 trim_b_56 trim_b_55 trim_b_54 trim_b_53
+ trim_b_52 trim_b_51 trim_b_50 trim_b_49 trim_b_48 trim_b_47 trim_b_46 trim_b_45 trim_b_44
+ trim_b_43 trim_b_42 trim_b_41 trim_b_40 trim_b_39 trim_b_38 trim_b_37 trim_b_36 trim_b_35
+ trim_b_34 trim_b_33 trim_b_32 trim_b_31 trim_b_30 trim_b_29 trim_b_28 trim_b_27 trim_b_26
+ trim_b_25 trim_b_24 trim_b_23 trim_b_22 trim_b_21 trim_b_20 trim_b_19 trim_b_18 trim_b_17
+ trim_b_16 trim_b_15 trim_b_14 trim_b_13 trim_b_12 trim_b_11 trim_b_10 trim_b_9 trim_b_8 trim_b_7
+ trim_b_6 trim_b_5 trim_b_4 trim_b_3 trim_b_2 trim_b_1 trim_b_0 tidal_core
.ends
