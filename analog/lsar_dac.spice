.subckt lsar_dac TOP REFN BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTD D7_A D6_A D5_A D4_A D3_A D2_A D1_A D0_A
+ PHD PHD_B VREF AVDD VSS

* CAPACITOR ARRAY
* Every unit is its own instance so that it draws its own mismatch.
XC7_0 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_1 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_2 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_3 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_4 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_5 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_6 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_7 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_8 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_9 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_10 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_11 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_12 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_13 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_14 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_15 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_16 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_17 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_18 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_19 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_20 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_21 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_22 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_23 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_24 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_25 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_26 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_27 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_28 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_29 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_30 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_31 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_32 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_33 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_34 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_35 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_36 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_37 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_38 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_39 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_40 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_41 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_42 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_43 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_44 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_45 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_46 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_47 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_48 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_49 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_50 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_51 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_52 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_53 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_54 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_55 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_56 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_57 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_58 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_59 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_60 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_61 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_62 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_63 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_64 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_65 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_66 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_67 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_68 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_69 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_70 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_71 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_72 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_73 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_74 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_75 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_76 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_77 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_78 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_79 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_80 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_81 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_82 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_83 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_84 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_85 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_86 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_87 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_88 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_89 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_90 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_91 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_92 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_93 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_94 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_95 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_96 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_97 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_98 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_99 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_100 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_101 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_102 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_103 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_104 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_105 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_106 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_107 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_108 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_109 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_110 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_111 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_112 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_113 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_114 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_115 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_116 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_117 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_118 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_119 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_120 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_121 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_122 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_123 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_124 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_125 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_126 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC7_127 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XC6_0 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_1 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_2 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_3 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_4 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_5 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_6 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_7 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_8 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_9 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_10 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_11 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_12 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_13 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_14 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_15 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_16 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_17 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_18 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_19 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_20 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_21 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_22 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_23 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_24 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_25 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_26 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_27 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_28 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_29 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_30 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_31 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_32 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_33 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_34 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_35 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_36 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_37 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_38 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_39 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_40 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_41 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_42 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_43 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_44 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_45 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_46 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_47 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_48 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_49 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_50 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_51 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_52 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_53 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_54 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_55 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_56 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_57 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_58 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_59 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_60 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_61 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_62 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC6_63 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XC5_0 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_1 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_2 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_3 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_4 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_5 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_6 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_7 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_8 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_9 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_10 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_11 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_12 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_13 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_14 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_15 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_16 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_17 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_18 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_19 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_20 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_21 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_22 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_23 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_24 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_25 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_26 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_27 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_28 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_29 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_30 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC5_31 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XC4_0 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_1 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_2 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_3 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_4 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_5 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_6 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_7 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_8 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_9 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_10 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_11 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_12 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_13 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_14 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC4_15 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XC3_0 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_1 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_2 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_3 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_4 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_5 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_6 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC3_7 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XC2_0 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC2_1 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC2_2 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC2_3 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XC1_0 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
XC1_1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XC0_0 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

XCD TOP BOTD sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1

* REPLICA PLATE
* 264 units are Ctot plus 71 fF, the estimated TOP parasitic in whole units.
XCR REFN VSS sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 m=264

* WIRE ESTIMATES
* TOP wire only. The comparator input and the reset gate bring TOP to about 75 fF.
CWTOP TOP VSS 40f
CWREFN REFN VSS 10f
CWBOT7 BOT7 VSS 30.6f
CWBOT6 BOT6 VSS 17.8f
CWBOT5 BOT5 VSS 11.4f
CWBOT4 BOT4 VSS 8.2f
CWBOT3 BOT3 VSS 6.6f
CWBOT2 BOT2 VSS 5.8f
CWBOT1 BOT1 VSS 5.4f
CWBOT0 BOT0 VSS 5.2f
CWBOTD BOTD VSS 5.2f

* BOTTOM-PLATE BALLAST
* TOP moves while the small plates are held by weak pull-downs, as the code returns to 128,
* and while they float, as the sampler joins BOT7 to the input at tracking start. About 35 fF
* on each of them keeps BOTD above -0.07 V on the return at slow_cold_high.
XCBD BOTD VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCB0 BOT0 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCB1 BOT1 VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCB2 BOT2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* About 135 fF on bits 4 to 7. They were added for the dip at the hold edge, which the
* sampling core now keeps near -0.03 V, and stay for the plates that float at tracking
* start or are held while TOP moves. The figure is the worst DAC device without the MIM.
* Bit 3 has none, and its keeper holds it while the other plates fall.
XCB4 BOT4 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 2.051 V on the bit 4 stack at tracking start, fast_hot, with bit 3 bare
XCB5 BOT5 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 2.074 V on the MSB pull-up in the bit 5 decision, ss -40C 1.98 V
XCB6 BOT6 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 2.055 V on the bit 6 pull-up in the bit 5 decision, ss -40C 1.98 V
XCB7 BOT7 VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 2.050 V on the MSB pull-up in the bit 5 decision, ss -40C 1.98 V

* BIT DRIVERS
* NAND drives the pull-up gate and NOR the pull-down gate. Only the MSB pull-up moves at PHD rise.
* Every code input goes through a poly resistor that gives the 0.1 ns logic edges a time constant
* of about 0.9 ns with the gates behind it. Faster edges push gate charge into UP, DN and the stack
* nodes, which carry only a few fF.
* A PHD or PHD_B device that drives UP or DN is kept small and short. The phase edges take about
* 0.3 ns, and its gate-to-channel charge lands on a node that only this device holds at that moment.
* The pull-downs of bits 4 to 0 and the dummy are a short switch at VSS under a device with its gate on
* AVDD, so that little channel charge reaches the plate when they turn off at tracking start.
* bit 7
XRD7 D7_A DF7 VSS sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kohm, 45 fF of bit 7 code gates
XMUA7 UP7 DF7 AVDD AVDD sky130_fd_pr__pfet_01v8 w=10.08 l=0.35 ad=2.9232 as=2.9232 pd=20.74 ps=20.74 $ L 0.35 um for 0.004 nA/um off at ff 105C
XMUB7 UP7 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ at 10 um it lifted UP7 to 2.10 V at PHD rise, L 0.25 um leaks 0.01 nA/um off
XMUC7 UP7 PHD US7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the MSB pull-up back at PHD rise with a sixth of the gate area of 1.26/1.0
XMUD7 US7 DF7 VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ short to keep its channel charge off US
XMDA7 DS7 DF7 AVDD AVDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ lifts DS7 fast enough that BOT7 falls as BOT6 rises at the MSB decision
XMDB7 DN7 PHD_B DS7 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, its channel took DN7 below VSS as DS7 rose
XMDC7 DN7 DF7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, DN7 drives a 0.8 um gate
XMDD7 DN7 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ XMDC7 holds DN7 at both PHD edges
XMPU7 BOT7 UP7 VREF VREF sky130_fd_pr__pfet_01v8 w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ Ron 0.88 kohm at ss -40C, settles TOP to 1/4 LSB in 12.5 ns through the 100 ohm VREF source
XMPD7 BOT7 DN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ Ron 1.1 kohm at ss -40C to match the pull-up, table nfet_01v8 L=0.15 gives 17x the pfet current

* bit 6
XRD6 D6_A DF6 VSS sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50 kohm, 19 fF of gates
XMUA6 UP6 DF6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.25 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ L 0.25 um halves the charge pushed into UP6 as the code rises
XMUB6 UP6 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, bits 6 to 0 are parked low whenever PHD falls, and at 5.04/0.35 its channel lifted UP6 24 mV above AVDD at PHD rise
XMUC6 UP6 PHD US6 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ short, a 1 um gate here coupled 0.25 V into PHD
XMUD6 US6 DF6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ bit 7 / 2
XMDA6 DS6 DF6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as short as XMDB6, at 0.35 um DS6 settled near VSS while the bit was set and the falling code took it to -0.13 V
XMDB6 DN6 PHD_B DS6 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ at 10.08/0.35 it pushed DN6 0.09 V past either rail at the PHD edges
XMDC6 DN6 DF6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, DN6 drives a 0.42 um gate
XMDD6 DN6 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulls DN6 down at tracking start with less gate area than the old 0.42/0.35
XMPU6 BOT6 UP6 VREF VREF sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ half of bit 7
XMPD6 BOT6 DN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1/16 of the pull-up in W/L

* bit 5
XRD5 D5_A DF5 VSS sky130_fd_pr__res_high_po_0p35 l=69.3 $ 70 kohm, 14 fF of gates
XMUA5 UP5 DF5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as bit 6
XMUB5 UP5 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMUC5 UP5 PHD US5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ short, a 1 um gate here coupled 0.25 V into PHD
XMUD5 US5 DF5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bit 7 / 3
XMDA5 DS5 DF5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDB5 DN5 PHD_B DS5 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDC5 DN5 DF5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMDD5 DN5 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMPU5 BOT5 UP5 VREF VREF sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ half of bit 6
XMPD5 BOT5 DN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the largest plate held low while TOP falls in the MSB decision, -0.070 V at 0.84 um at ss -40C and 1.98 V, while at 1.26 um its own fall took BOT7 and BOT6 to -0.079 V

* bit 4
XRD4 D4_A DF4 VSS sky130_fd_pr__res_high_po_0p35 l=99.4 $ 100 kohm, 8 fF of gates
XMUA4 UP4 DF4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as bit 6
XMUB4 UP4 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMUC4 UP4 PHD US4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, a 1 um gate here coupled 0.25 V into PHD
XMUD4 US4 DF4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 7 / 6
XMDA4 DS4 DF4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDB4 DN4 PHD_B DS4 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDC4 DN4 DF4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMDD4 DN4 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMPU4 BOT4 UP4 VREF VREF sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ half of bit 5
XMPS4 BOT4 AVDD PM4 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the 0.42 um stack, which let BOT4 follow TOP to -0.109 V in the MSB decision at ss -40C and 1.98 V
XMPD4 PM4 DN4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ switch

* bit 3
XRD3 D3_A DF3 VSS sky130_fd_pr__res_high_po_0p35 l=99.4 $ as bit 4
XMUA3 UP3 DF3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as bit 6
XMUB3 UP3 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMUC3 UP3 PHD US3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, a 1 um gate here coupled 0.25 V into PHD
XMUD3 US3 DF3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 7 / 6
XMDA3 DS3 DF3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDB3 DN3 PHD_B DS3 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDC3 DN3 DF3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMDD3 DN3 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMPU3 BOT3 UP3 VREF VREF sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ half of bit 4
XMPS3 BOT3 AVDD PM3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.95 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the 0.42 um stack, at which BOT3 reached -0.085 V in the MSB decision
XMPD3 PM3 DN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ switch, short to keep its channel charge off the plate

* bit 2
XRD2 D2_A DF2 VSS sky130_fd_pr__res_high_po_0p35 l=99.4 $ as bit 4
XMUA2 UP2 DF2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as bit 6
XMUB2 UP2 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMUC2 UP2 PHD US2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, a 1 um gate here coupled 0.25 V into PHD
XMUD2 US2 DF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 7 / 6
XMDA2 DS2 DF2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDB2 DN2 PHD_B DS2 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDC2 DN2 DF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMDD2 DN2 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMPU2 BOT2 UP2 VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMPS2 BOT2 AVDD PM2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.95 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 3, BOT2 reached -0.068 V at 0.42 um
XMPD2 PM2 DN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 3

* bit 1
XRD1 D1_A DF1 VSS sky130_fd_pr__res_high_po_0p35 l=99.4 $ as bit 4
XMUA1 UP1 DF1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as bit 6
XMUB1 UP1 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMUC1 UP1 PHD US1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, a 1 um gate here coupled 0.25 V into PHD
XMUD1 US1 DF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 7 / 6
XMDA1 DS1 DF1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDB1 DN1 PHD_B DS1 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDC1 DN1 DF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMDD1 DN1 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMPU1 BOT1 UP1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMPS1 BOT1 AVDD PM1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 3
XMPD1 PM1 DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 3

* bit 0
XRD0 D0_A DF0 VSS sky130_fd_pr__res_high_po_0p35 l=99.4 $ as bit 4
XMUA0 UP0 DF0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as bit 6
XMUB0 UP0 PHD AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMUC0 UP0 PHD US0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, a 1 um gate here coupled 0.25 V into PHD
XMUD0 US0 DF0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bit 7 / 6
XMDA0 DS0 DF0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDB0 DN0 PHD_B DS0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMDC0 DN0 DF0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 6
XMDD0 DN0 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 6
XMPU0 BOT0 UP0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XMPS0 BOT0 AVDD PM0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 3
XMPD0 PM0 DN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 3

* dummy
* One NOR input sits on VSS so that the dummy pull-down turns on with the bit pull-downs.
XMDAD DSD VSS AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMDBD DND PHD_B DSD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMDCD DND VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMDDD DND PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
XMPSD BOTD AVDD PMD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.95 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
XMPDD PMD DND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0

* HELD-PLATE KEEPERS
* The pull-downs are sized to fall as fast as the pull-ups rise, which leaves a plate that is held
* low to follow TOP whenever other plates fall. In the return of code 63 to 128, BOT6 fell to
* -0.12 V on its 0.42 um pull-down at fast_hot, and in the return of code 119, BOT3 fell to -0.13 V
* on its stack. Every bit gets a keeper that a NOR4 turns on about 5 ns after its code and PHD_B have
* both fallen, so a falling plate is still driven by its matched pull-down alone and a plate that
* stays low is held by the keeper. A rising code or PHD_B releases the keeper at once. Without the
* delay on PHD_B the keepers came on at PHD rise, BOT6 outran BOT7 and TOP fell to 0.14 V at slow_cold.
* The shared PHD_B copy is 50 kohm into 100 fF. At 250 kohm into 20 fF the eight NOR4 gates coupled
* it to -0.095 V as the falling codes discharged their stacks, 2.075 V across the keepers' PMOS.
XRKP PHD_B PHDS_B VSS sky130_fd_pr__res_high_po_0p35 l=49.2 $ 50 kohm
XCKP PHDS_B VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
XRK7 DF7 DFS7 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK7 DFS7 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with the resistor about 5 ns
XKA7 KA7 DFS7 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB7 KB7 PHDS_B KA7 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC7 KC7 DF7 KB7 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD7 DK7 PHD_B KC7 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE7 DK7 DF7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases the keeper with the pull-down as the bit is set
XKF7 DK7 DFS7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG7 DK7 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases it at tracking start
XKH7 DK7 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK7 BOT7 DK7 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five times the pull-down, held in the bit 6 decision while BOT6 falls
XRK6 DF6 DFS6 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK6 DFS6 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with the resistor about 5 ns
XKA6 KA6 DFS6 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB6 KB6 PHDS_B KA6 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC6 KC6 DF6 KB6 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD6 DK6 PHD_B KC6 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE6 DK6 DF6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases the keeper with the pull-down as the bit is set
XKF6 DK6 DFS6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG6 DK6 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases it at tracking start
XKH6 DK6 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK6 BOT6 DK6 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten times the pull-down, held in the return to 128 while bits 5 to 0 fall
XRK5 DF5 DFS5 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK5 DFS5 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF, with the resistor about 5 ns
XKA5 KA5 DFS5 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB5 KB5 PHDS_B KA5 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC5 KC5 DF5 KB5 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD5 DK5 PHD_B KC5 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE5 DK5 DF5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases the keeper with the pull-down as the bit is set
XKF5 DK5 DFS5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG5 DK5 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ releases it at tracking start
XKH5 DK5 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK5 BOT5 DK5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the pull-down, held in the MSB decision

* The copies of bits 4 to 0 are taken ahead of the code resistor. Behind a 100 kohm code
* resistor the delay network held DF 0.25 V up and delayed the bit's fall by 0.4 ns.
XRK4 D4_A DFS4 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK4 DFS4 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XKA4 KA4 DFS4 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB4 KB4 PHDS_B KA4 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC4 KC4 DF4 KB4 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD4 DK4 PHD_B KC4 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE4 DK4 DF4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKF4 DK4 DFS4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG4 DK4 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKH4 DK4 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 BOT4 DK4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short, beside the 135 fF ballast
XRK3 D3_A DFS3 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK3 DFS3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XKA3 KA3 DFS3 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB3 KB3 PHDS_B KA3 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC3 KC3 DF3 KB3 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD3 DK3 PHD_B KC3 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE3 DK3 DF3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKF3 DK3 DFS3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG3 DK3 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKH3 DK3 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK3 BOT3 DK3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the largest plate without ballast
XRK2 D2_A DFS2 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK2 DFS2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XKA2 KA2 DFS2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB2 KB2 PHDS_B KA2 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC2 KC2 DF2 KB2 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD2 DK2 PHD_B KC2 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE2 DK2 DF2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKF2 DK2 DFS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG2 DK2 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKH2 DK2 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 BOT2 DK2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRK1 D1_A DFS1 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK1 DFS1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XKA1 KA1 DFS1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB1 KB1 PHDS_B KA1 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC1 KC1 DF1 KB1 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD1 DK1 PHD_B KC1 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE1 DK1 DF1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKF1 DK1 DFS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG1 DK1 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKH1 DK1 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK1 BOT1 DK1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRK0 D0_A DFS0 VSS sky130_fd_pr__res_high_po_0p35 l=249 $ 250 kohm
XCK0 DFS0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF
XKA0 KA0 DFS0 AVDD AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB0 KB0 PHDS_B KA0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKC0 KC0 DF0 KB0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKD0 DK0 PHD_B KC0 AVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKE0 DK0 DF0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKF0 DK0 DFS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKG0 DK0 PHD_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKH0 DK0 PHDS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK0 BOT0 DK0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends lsar_dac
