* Current-mode bandgap reference
.subckt ldo_ref VIN VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBG

* make the enable complement
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source the three branches
* W/L 8/4 near moderate inversion under 18 units (0.2 MOhm, 0.16 V): the resistor
* sets most of the current, so M3 follows MA closely, and its output
* resistance keeps VBG's line sensitivity low
XRSA_001 VIN RSA_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_002 RSA_1 RSA_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_003 RSA_2 RSA_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_004 RSA_3 RSA_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_005 RSA_4 RSA_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_006 RSA_5 RSA_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_007 RSA_6 RSA_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_008 RSA_7 RSA_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_009 RSA_8 RSA_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_010 RSA_9 RSA_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_011 RSA_10 RSA_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_012 RSA_11 RSA_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_013 RSA_12 RSA_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_014 RSA_13 RSA_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_015 RSA_14 RSA_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_016 RSA_15 RSA_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_017 RSA_16 RSA_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSA_018 RSA_17 SA VSS sky130_fd_pr__res_high_po_0p35 l=10
XMA A VP SA VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSB_001 VIN RSB_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_002 RSB_1 RSB_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_003 RSB_2 RSB_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_004 RSB_3 RSB_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_005 RSB_4 RSB_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_006 RSB_5 RSB_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_007 RSB_6 RSB_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_008 RSB_7 RSB_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_009 RSB_8 RSB_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_010 RSB_9 RSB_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_011 RSB_10 RSB_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_012 RSB_11 RSB_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_013 RSB_12 RSB_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_014 RSB_13 RSB_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_015 RSB_14 RSB_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_016 RSB_15 RSB_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_017 RSB_16 RSB_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSB_018 RSB_17 SB VSS sky130_fd_pr__res_high_po_0p35 l=10
XMB B VP SB VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS3_001 VIN RS3_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_002 RS3_1 RS3_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_003 RS3_2 RS3_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_004 RS3_3 RS3_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_005 RS3_4 RS3_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_006 RS3_5 RS3_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_007 RS3_6 RS3_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_008 RS3_7 RS3_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_009 RS3_8 RS3_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_010 RS3_9 RS3_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_011 RS3_10 RS3_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_012 RS3_11 RS3_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_013 RS3_12 RS3_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_014 RS3_13 RS3_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_015 RS3_14 RS3_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_016 RS3_15 RS3_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_017 RS3_16 RS3_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRS3_018 RS3_17 S3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XM3 VBG VP S3 VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PNPs, one against eight, one instance a unit
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, R2 and R3 from one unit (0p35, l = 10, about 11 kOhm)
* R2/R1 = 139/13 gives the least box over -40..105 C; one unit is 0.7 % of R2
XR1_001 B R1_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_002 R1_1 R1_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_003 R1_2 R1_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_004 R1_3 R1_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_005 R1_4 R1_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_006 R1_5 R1_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_007 R1_6 R1_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_008 R1_7 R1_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_009 R1_8 R1_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_010 R1_9 R1_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_011 R1_10 R1_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_012 R1_11 R1_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR1_013 R1_12 E8 VSS sky130_fd_pr__res_high_po_0p35 l=10
* R2 of the Q1 side, tapped at 58/139 for the start-up detector
XR2A_001 A R2A_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_002 R2A_1 R2A_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_003 R2A_2 R2A_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_004 R2A_3 R2A_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_005 R2A_4 R2A_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_006 R2A_5 R2A_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_007 R2A_6 R2A_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_008 R2A_7 R2A_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_009 R2A_8 R2A_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_010 R2A_9 R2A_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_011 R2A_10 R2A_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_012 R2A_11 R2A_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_013 R2A_12 R2A_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_014 R2A_13 R2A_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_015 R2A_14 R2A_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_016 R2A_15 R2A_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_017 R2A_16 R2A_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_018 R2A_17 R2A_18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_019 R2A_18 R2A_19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_020 R2A_19 R2A_20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_021 R2A_20 R2A_21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_022 R2A_21 R2A_22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_023 R2A_22 R2A_23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_024 R2A_23 R2A_24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_025 R2A_24 R2A_25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_026 R2A_25 R2A_26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_027 R2A_26 R2A_27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_028 R2A_27 R2A_28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_029 R2A_28 R2A_29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_030 R2A_29 R2A_30 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_031 R2A_30 R2A_31 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_032 R2A_31 R2A_32 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_033 R2A_32 R2A_33 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_034 R2A_33 R2A_34 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_035 R2A_34 R2A_35 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_036 R2A_35 R2A_36 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_037 R2A_36 R2A_37 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_038 R2A_37 R2A_38 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_039 R2A_38 R2A_39 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_040 R2A_39 R2A_40 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_041 R2A_40 R2A_41 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_042 R2A_41 R2A_42 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_043 R2A_42 R2A_43 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_044 R2A_43 R2A_44 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_045 R2A_44 R2A_45 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_046 R2A_45 R2A_46 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_047 R2A_46 R2A_47 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_048 R2A_47 R2A_48 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_049 R2A_48 R2A_49 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_050 R2A_49 R2A_50 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_051 R2A_50 R2A_51 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_052 R2A_51 R2A_52 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_053 R2A_52 R2A_53 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_054 R2A_53 R2A_54 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_055 R2A_54 R2A_55 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_056 R2A_55 R2A_56 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_057 R2A_56 R2A_57 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_058 R2A_57 R2A_58 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_059 R2A_58 R2A_59 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_060 R2A_59 R2A_60 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_061 R2A_60 R2A_61 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_062 R2A_61 R2A_62 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_063 R2A_62 R2A_63 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_064 R2A_63 R2A_64 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_065 R2A_64 R2A_65 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_066 R2A_65 R2A_66 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_067 R2A_66 R2A_67 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_068 R2A_67 R2A_68 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_069 R2A_68 R2A_69 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_070 R2A_69 R2A_70 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_071 R2A_70 R2A_71 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_072 R2A_71 R2A_72 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_073 R2A_72 R2A_73 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_074 R2A_73 R2A_74 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_075 R2A_74 R2A_75 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_076 R2A_75 R2A_76 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_077 R2A_76 R2A_77 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_078 R2A_77 R2A_78 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_079 R2A_78 R2A_79 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_080 R2A_79 R2A_80 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_081 R2A_80 TS VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_082 TS R2A_82 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_083 R2A_82 R2A_83 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_084 R2A_83 R2A_84 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_085 R2A_84 R2A_85 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_086 R2A_85 R2A_86 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_087 R2A_86 R2A_87 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_088 R2A_87 R2A_88 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_089 R2A_88 R2A_89 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_090 R2A_89 R2A_90 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_091 R2A_90 R2A_91 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_092 R2A_91 R2A_92 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_093 R2A_92 R2A_93 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_094 R2A_93 R2A_94 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_095 R2A_94 R2A_95 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_096 R2A_95 R2A_96 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_097 R2A_96 R2A_97 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_098 R2A_97 R2A_98 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_099 R2A_98 R2A_99 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_100 R2A_99 R2A_100 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_101 R2A_100 R2A_101 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_102 R2A_101 R2A_102 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_103 R2A_102 R2A_103 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_104 R2A_103 R2A_104 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_105 R2A_104 R2A_105 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_106 R2A_105 R2A_106 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_107 R2A_106 R2A_107 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_108 R2A_107 R2A_108 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_109 R2A_108 R2A_109 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_110 R2A_109 R2A_110 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_111 R2A_110 R2A_111 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_112 R2A_111 R2A_112 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_113 R2A_112 R2A_113 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_114 R2A_113 R2A_114 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_115 R2A_114 R2A_115 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_116 R2A_115 R2A_116 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_117 R2A_116 R2A_117 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_118 R2A_117 R2A_118 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_119 R2A_118 R2A_119 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_120 R2A_119 R2A_120 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_121 R2A_120 R2A_121 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_122 R2A_121 R2A_122 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_123 R2A_122 R2A_123 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_124 R2A_123 R2A_124 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_125 R2A_124 R2A_125 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_126 R2A_125 R2A_126 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_127 R2A_126 R2A_127 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_128 R2A_127 R2A_128 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_129 R2A_128 R2A_129 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_130 R2A_129 R2A_130 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_131 R2A_130 R2A_131 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_132 R2A_131 R2A_132 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_133 R2A_132 R2A_133 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_134 R2A_133 R2A_134 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_135 R2A_134 R2A_135 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_136 R2A_135 R2A_136 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_137 R2A_136 R2A_137 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_138 R2A_137 R2A_138 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2A_139 R2A_138 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_001 B R2B_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_002 R2B_1 R2B_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_003 R2B_2 R2B_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_004 R2B_3 R2B_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_005 R2B_4 R2B_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_006 R2B_5 R2B_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_007 R2B_6 R2B_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_008 R2B_7 R2B_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_009 R2B_8 R2B_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_010 R2B_9 R2B_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_011 R2B_10 R2B_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_012 R2B_11 R2B_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_013 R2B_12 R2B_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_014 R2B_13 R2B_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_015 R2B_14 R2B_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_016 R2B_15 R2B_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_017 R2B_16 R2B_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_018 R2B_17 R2B_18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_019 R2B_18 R2B_19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_020 R2B_19 R2B_20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_021 R2B_20 R2B_21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_022 R2B_21 R2B_22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_023 R2B_22 R2B_23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_024 R2B_23 R2B_24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_025 R2B_24 R2B_25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_026 R2B_25 R2B_26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_027 R2B_26 R2B_27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_028 R2B_27 R2B_28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_029 R2B_28 R2B_29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_030 R2B_29 R2B_30 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_031 R2B_30 R2B_31 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_032 R2B_31 R2B_32 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_033 R2B_32 R2B_33 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_034 R2B_33 R2B_34 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_035 R2B_34 R2B_35 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_036 R2B_35 R2B_36 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_037 R2B_36 R2B_37 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_038 R2B_37 R2B_38 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_039 R2B_38 R2B_39 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_040 R2B_39 R2B_40 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_041 R2B_40 R2B_41 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_042 R2B_41 R2B_42 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_043 R2B_42 R2B_43 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_044 R2B_43 R2B_44 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_045 R2B_44 R2B_45 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_046 R2B_45 R2B_46 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_047 R2B_46 R2B_47 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_048 R2B_47 R2B_48 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_049 R2B_48 R2B_49 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_050 R2B_49 R2B_50 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_051 R2B_50 R2B_51 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_052 R2B_51 R2B_52 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_053 R2B_52 R2B_53 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_054 R2B_53 R2B_54 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_055 R2B_54 R2B_55 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_056 R2B_55 R2B_56 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_057 R2B_56 R2B_57 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_058 R2B_57 R2B_58 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_059 R2B_58 R2B_59 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_060 R2B_59 R2B_60 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_061 R2B_60 R2B_61 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_062 R2B_61 R2B_62 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_063 R2B_62 R2B_63 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_064 R2B_63 R2B_64 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_065 R2B_64 R2B_65 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_066 R2B_65 R2B_66 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_067 R2B_66 R2B_67 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_068 R2B_67 R2B_68 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_069 R2B_68 R2B_69 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_070 R2B_69 R2B_70 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_071 R2B_70 R2B_71 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_072 R2B_71 R2B_72 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_073 R2B_72 R2B_73 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_074 R2B_73 R2B_74 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_075 R2B_74 R2B_75 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_076 R2B_75 R2B_76 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_077 R2B_76 R2B_77 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_078 R2B_77 R2B_78 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_079 R2B_78 R2B_79 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_080 R2B_79 R2B_80 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_081 R2B_80 R2B_81 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_082 R2B_81 R2B_82 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_083 R2B_82 R2B_83 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_084 R2B_83 R2B_84 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_085 R2B_84 R2B_85 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_086 R2B_85 R2B_86 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_087 R2B_86 R2B_87 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_088 R2B_87 R2B_88 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_089 R2B_88 R2B_89 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_090 R2B_89 R2B_90 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_091 R2B_90 R2B_91 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_092 R2B_91 R2B_92 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_093 R2B_92 R2B_93 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_094 R2B_93 R2B_94 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_095 R2B_94 R2B_95 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_096 R2B_95 R2B_96 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_097 R2B_96 R2B_97 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_098 R2B_97 R2B_98 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_099 R2B_98 R2B_99 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_100 R2B_99 R2B_100 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_101 R2B_100 R2B_101 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_102 R2B_101 R2B_102 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_103 R2B_102 R2B_103 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_104 R2B_103 R2B_104 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_105 R2B_104 R2B_105 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_106 R2B_105 R2B_106 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_107 R2B_106 R2B_107 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_108 R2B_107 R2B_108 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_109 R2B_108 R2B_109 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_110 R2B_109 R2B_110 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_111 R2B_110 R2B_111 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_112 R2B_111 R2B_112 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_113 R2B_112 R2B_113 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_114 R2B_113 R2B_114 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_115 R2B_114 R2B_115 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_116 R2B_115 R2B_116 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_117 R2B_116 R2B_117 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_118 R2B_117 R2B_118 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_119 R2B_118 R2B_119 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_120 R2B_119 R2B_120 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_121 R2B_120 R2B_121 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_122 R2B_121 R2B_122 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_123 R2B_122 R2B_123 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_124 R2B_123 R2B_124 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_125 R2B_124 R2B_125 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_126 R2B_125 R2B_126 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_127 R2B_126 R2B_127 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_128 R2B_127 R2B_128 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_129 R2B_128 R2B_129 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_130 R2B_129 R2B_130 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_131 R2B_130 R2B_131 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_132 R2B_131 R2B_132 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_133 R2B_132 R2B_133 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_134 R2B_133 R2B_134 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_135 R2B_134 R2B_135 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_136 R2B_135 R2B_136 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_137 R2B_136 R2B_137 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_138 R2B_137 R2B_138 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR2B_139 R2B_138 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10

* R3: 52 units fixed, then the trim segments, MSB at the top
XR3_001 VBG R3_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_002 R3_1 R3_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_003 R3_2 R3_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_004 R3_3 R3_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_005 R3_4 R3_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_006 R3_5 R3_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_007 R3_6 R3_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_008 R3_7 R3_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_009 R3_8 R3_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_010 R3_9 R3_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_011 R3_10 R3_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_012 R3_11 R3_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_013 R3_12 R3_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_014 R3_13 R3_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_015 R3_14 R3_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_016 R3_15 R3_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_017 R3_16 R3_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_018 R3_17 R3_18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_019 R3_18 R3_19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_020 R3_19 R3_20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_021 R3_20 R3_21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_022 R3_21 R3_22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_023 R3_22 R3_23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_024 R3_23 R3_24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_025 R3_24 R3_25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_026 R3_25 R3_26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_027 R3_26 R3_27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_028 R3_27 R3_28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_029 R3_28 R3_29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_030 R3_29 R3_30 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_031 R3_30 R3_31 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_032 R3_31 R3_32 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_033 R3_32 R3_33 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_034 R3_33 R3_34 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_035 R3_34 R3_35 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_036 R3_35 R3_36 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_037 R3_36 R3_37 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_038 R3_37 R3_38 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_039 R3_38 R3_39 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_040 R3_39 R3_40 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_041 R3_40 R3_41 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_042 R3_41 R3_42 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_043 R3_42 R3_43 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_044 R3_43 R3_44 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_045 R3_44 R3_45 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_046 R3_45 R3_46 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_047 R3_46 R3_47 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_048 R3_47 R3_48 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_049 R3_48 R3_49 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_050 R3_49 R3_50 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_051 R3_50 R3_51 VSS sky130_fd_pr__res_high_po_0p35 l=10
XR3_052 R3_51 T5 VSS sky130_fd_pr__res_high_po_0p35 l=10
* each bit's segment is shorted by an NMOS whose gate is the inverted bit; the
* switches sit at the VSS end for the largest Vgs, and their widths scale with
* 1/segment so that each Ron stays about 1.5 % of its own segment
XRT5_001 T5 RT5_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT5_002 RT5_1 RT5_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT5_003 RT5_2 RT5_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT5_004 RT5_3 T4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XIT5P TN5 TRIM5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT5N TN5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW5 T5 TN5 T4 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
XRT4_001 T4 RT4_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT4_002 RT4_1 T3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XIT4P TN4 TRIM4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT4N TN4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW4 T4 TN4 T3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRT3_001 T3 T2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XIT3P TN3 TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3N TN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW3 T3 TN3 T2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRT2_1 T2 T1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT2_2 T2 T1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XIT2P TN2 TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT2N TN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW2 T2 TN2 T1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRT1_1 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT1_2 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT1_3 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT1_4 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 l=10
XIT1P TN1 TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1N TN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW1 T1 TN1 T0 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRT0_1 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT0_2 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT0_3 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT0_4 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT0_5 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT0_6 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT0_7 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XRT0_8 T0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=10
XIT0P TN0 TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT0N TN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW0 T0 TN0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* copy the branch current for the amplifier's bias
* a quarter of a branch: W 1 under 88 units
XRSC_001 VIN RSC_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_002 RSC_1 RSC_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_003 RSC_2 RSC_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_004 RSC_3 RSC_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_005 RSC_4 RSC_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_006 RSC_5 RSC_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_007 RSC_6 RSC_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_008 RSC_7 RSC_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_009 RSC_8 RSC_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_010 RSC_9 RSC_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_011 RSC_10 RSC_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_012 RSC_11 RSC_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_013 RSC_12 RSC_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_014 RSC_13 RSC_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_015 RSC_14 RSC_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_016 RSC_15 RSC_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_017 RSC_16 RSC_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_018 RSC_17 RSC_18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_019 RSC_18 RSC_19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_020 RSC_19 RSC_20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_021 RSC_20 RSC_21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_022 RSC_21 RSC_22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_023 RSC_22 RSC_23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_024 RSC_23 RSC_24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_025 RSC_24 RSC_25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_026 RSC_25 RSC_26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_027 RSC_26 RSC_27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_028 RSC_27 RSC_28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_029 RSC_28 RSC_29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_030 RSC_29 RSC_30 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_031 RSC_30 RSC_31 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_032 RSC_31 RSC_32 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_033 RSC_32 RSC_33 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_034 RSC_33 RSC_34 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_035 RSC_34 RSC_35 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_036 RSC_35 RSC_36 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_037 RSC_36 RSC_37 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_038 RSC_37 RSC_38 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_039 RSC_38 RSC_39 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_040 RSC_39 RSC_40 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_041 RSC_40 RSC_41 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_042 RSC_41 RSC_42 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_043 RSC_42 RSC_43 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_044 RSC_43 RSC_44 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_045 RSC_44 RSC_45 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_046 RSC_45 RSC_46 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_047 RSC_46 RSC_47 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_048 RSC_47 RSC_48 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_049 RSC_48 RSC_49 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_050 RSC_49 RSC_50 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_051 RSC_50 RSC_51 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_052 RSC_51 RSC_52 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_053 RSC_52 RSC_53 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_054 RSC_53 RSC_54 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_055 RSC_54 RSC_55 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_056 RSC_55 RSC_56 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_057 RSC_56 RSC_57 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_058 RSC_57 RSC_58 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_059 RSC_58 RSC_59 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_060 RSC_59 RSC_60 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_061 RSC_60 RSC_61 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_062 RSC_61 RSC_62 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_063 RSC_62 RSC_63 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_064 RSC_63 RSC_64 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_065 RSC_64 RSC_65 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_066 RSC_65 RSC_66 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_067 RSC_66 RSC_67 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_068 RSC_67 RSC_68 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_069 RSC_68 RSC_69 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_070 RSC_69 RSC_70 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_071 RSC_70 RSC_71 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_072 RSC_71 RSC_72 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_073 RSC_72 RSC_73 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_074 RSC_73 RSC_74 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_075 RSC_74 RSC_75 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_076 RSC_75 RSC_76 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_077 RSC_76 RSC_77 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_078 RSC_77 RSC_78 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_079 RSC_78 RSC_79 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_080 RSC_79 RSC_80 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_081 RSC_80 RSC_81 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_082 RSC_81 RSC_82 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_083 RSC_82 RSC_83 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_084 RSC_83 RSC_84 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_085 RSC_84 RSC_85 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_086 RSC_85 RSC_86 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_087 RSC_86 RSC_87 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRSC_088 RSC_87 SC VSS sky130_fd_pr__res_high_po_0p35 l=10
XMC NTD VP SC VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTD NTD NTD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair on the emitters
* low-threshold NMOS: the tail keeps 0.09 V above Vdsat at ss_hot, where the
* emitters sit at 0.5 V; 64 um^2 a side for about 0.35 mV sigma
XNA Y0 A CSN VSS sky130_fd_pr__nfet_01v8_lvt w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNB Y1 B CSN VSS sky130_fd_pr__nfet_01v8_lvt w=16.0 l=4.0 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNT1 CSN NTD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNT2 CSN NTD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load the pair with a degenerated mirror
* 30 units (0.33 MOhm) under each side cut the PMOS mismatch referred to the
* input by about four
XRLA_001 VIN RLA_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_002 RLA_1 RLA_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_003 RLA_2 RLA_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_004 RLA_3 RLA_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_005 RLA_4 RLA_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_006 RLA_5 RLA_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_007 RLA_6 RLA_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_008 RLA_7 RLA_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_009 RLA_8 RLA_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_010 RLA_9 RLA_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_011 RLA_10 RLA_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_012 RLA_11 RLA_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_013 RLA_12 RLA_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_014 RLA_13 RLA_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_015 RLA_14 RLA_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_016 RLA_15 RLA_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_017 RLA_16 RLA_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_018 RLA_17 RLA_18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_019 RLA_18 RLA_19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_020 RLA_19 RLA_20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_021 RLA_20 RLA_21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_022 RLA_21 RLA_22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_023 RLA_22 RLA_23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_024 RLA_23 RLA_24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_025 RLA_24 RLA_25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_026 RLA_25 RLA_26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_027 RLA_26 RLA_27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_028 RLA_27 RLA_28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_029 RLA_28 RLA_29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLA_030 RLA_29 SLA VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_001 VIN RLB_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_002 RLB_1 RLB_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_003 RLB_2 RLB_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_004 RLB_3 RLB_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_005 RLB_4 RLB_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_006 RLB_5 RLB_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_007 RLB_6 RLB_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_008 RLB_7 RLB_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_009 RLB_8 RLB_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_010 RLB_9 RLB_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_011 RLB_10 RLB_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_012 RLB_11 RLB_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_013 RLB_12 RLB_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_014 RLB_13 RLB_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_015 RLB_14 RLB_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_016 RLB_15 RLB_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_017 RLB_16 RLB_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_018 RLB_17 RLB_18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_019 RLB_18 RLB_19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_020 RLB_19 RLB_20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_021 RLB_20 RLB_21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_022 RLB_21 RLB_22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_023 RLB_22 RLB_23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_024 RLB_23 RLB_24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_025 RLB_24 RLB_25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_026 RLB_25 RLB_26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_027 RLB_26 RLB_27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_028 RLB_27 RLB_28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_029 RLB_28 RLB_29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLB_030 RLB_29 SLB VSS sky130_fd_pr__res_high_po_0p35 l=10
XLA Y0 Y0 SLA VIN sky130_fd_pr__pfet_01v8 w=6.0 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB Y1 Y0 SLB VIN sky130_fd_pr__pfet_01v8 w=6.0 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* drive the gate line
* B up pulls Y1 down, XLC lifts VP and the branches lose current: the R1 side
* has the higher impedance, so the loop is negative. XLC is a double copy of the
* load at the same density, so Y1 rests within 25 mV of Y0 at every corner
XRLC_001 VIN RLC_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_002 RLC_1 RLC_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_003 RLC_2 RLC_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_004 RLC_3 RLC_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_005 RLC_4 RLC_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_006 RLC_5 RLC_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_007 RLC_6 RLC_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_008 RLC_7 RLC_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_009 RLC_8 RLC_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_010 RLC_9 RLC_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_011 RLC_10 RLC_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_012 RLC_11 RLC_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_013 RLC_12 RLC_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_014 RLC_13 RLC_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRLC_015 RLC_14 SLC VSS sky130_fd_pr__res_high_po_0p35 l=10
XLC VP Y1 SLC VIN sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSK VP NTD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compensate
* 0.65 pF Miller capacitor with 60 units (0.66 MOhm) in series for a left-half-plane
* zero: crossover 0.28-0.5 MHz, 61-75 deg over the corners
XRZ_001 VP RZ_1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_002 RZ_1 RZ_2 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_003 RZ_2 RZ_3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_004 RZ_3 RZ_4 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_005 RZ_4 RZ_5 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_006 RZ_5 RZ_6 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_007 RZ_6 RZ_7 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_008 RZ_7 RZ_8 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_009 RZ_8 RZ_9 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_010 RZ_9 RZ_10 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_011 RZ_10 RZ_11 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_012 RZ_11 RZ_12 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_013 RZ_12 RZ_13 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_014 RZ_13 RZ_14 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_015 RZ_14 RZ_15 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_016 RZ_15 RZ_16 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_017 RZ_16 RZ_17 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_018 RZ_17 RZ_18 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_019 RZ_18 RZ_19 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_020 RZ_19 RZ_20 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_021 RZ_20 RZ_21 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_022 RZ_21 RZ_22 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_023 RZ_22 RZ_23 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_024 RZ_23 RZ_24 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_025 RZ_24 RZ_25 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_026 RZ_25 RZ_26 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_027 RZ_26 RZ_27 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_028 RZ_27 RZ_28 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_029 RZ_28 RZ_29 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_030 RZ_29 RZ_30 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_031 RZ_30 RZ_31 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_032 RZ_31 RZ_32 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_033 RZ_32 RZ_33 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_034 RZ_33 RZ_34 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_035 RZ_34 RZ_35 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_036 RZ_35 RZ_36 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_037 RZ_36 RZ_37 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_038 RZ_37 RZ_38 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_039 RZ_38 RZ_39 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_040 RZ_39 RZ_40 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_041 RZ_40 RZ_41 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_042 RZ_41 RZ_42 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_043 RZ_42 RZ_43 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_044 RZ_43 RZ_44 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_045 RZ_44 RZ_45 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_046 RZ_45 RZ_46 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_047 RZ_46 RZ_47 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_048 RZ_47 RZ_48 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_049 RZ_48 RZ_49 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_050 RZ_49 RZ_50 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_051 RZ_50 RZ_51 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_052 RZ_51 RZ_52 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_053 RZ_52 RZ_53 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_054 RZ_53 RZ_54 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_055 RZ_54 RZ_55 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_056 RZ_55 RZ_56 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_057 RZ_56 RZ_57 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_058 RZ_57 RZ_58 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_059 RZ_58 RZ_59 VSS sky130_fd_pr__res_high_po_0p35 l=10
XRZ_060 RZ_59 ZC VSS sky130_fd_pr__res_high_po_0p35 l=10
XCC Y1 ZC sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* start-up: bias the detector
* the stack's gates on KN starve it to about 30 nA once KN is up
XK1 K1 ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2 K2 KN K1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3 K3 KN K2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK4 KN KN K3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKN KN KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKT0 KS KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKT1 KS KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKT2 KS KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKT3 KS KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up: compare VBG with the tap TS
* TS is 0.42 VBE: below VBG in the started state at every temperature (0.34 V
* against 0.46 V at -40 C and the lowest code), above it while the PNPs are off.
* The pair is off until VBG and TS pass a threshold, and XKP then holds S low, so
* the detector asks for current from zero without relying on its offset.
XKA KD VBG KS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKB S TS KS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKC KD KD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKE S KD VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one unit keeps the mirror biased, two pull S low against it
XKQ KD KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP0 S KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP1 S KN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSIP SI S VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSIN SI S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNP SN SI VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSNN SN SI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* start-up: pull the gate line down while SI is high
* about 1 uA, 32 detector units; off with KN in sleep
XINJ VP SI INJ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XINL INJ KN VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=1 ad=3.898 as=3.898 pd=27.46 ps=27.46
* short Y1 to Y0 while injecting, so that the second stage is balanced when the
* detector lets go; left free, Y1 wound up and the loop dragged the core back
* below the detector's threshold
XYN Y1 SI Y0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XYP Y1 SN Y0 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down: hold every gate line at its off rail
XZP VP EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZN NTD ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZ0 Y0 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZ1 Y1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZD KD EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZS S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimate the wires until drawn
* VP: 120 um of met1 across the sources; VBG: 60 um to the port
Cw_vp VP VSS 12f
Cw_vbg VBG VSS 8f
.ends ldo_ref
