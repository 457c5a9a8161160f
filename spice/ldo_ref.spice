* Current-mode bandgap reference

* poly units, one instance each so that every unit draws its own mismatch
.subckt ldo_ref_u1 P N B
XR P N B sky130_fd_pr__res_high_po_0p35 l=10
.ends ldo_ref_u1

.subckt ldo_ref_u4 P N B
XR1 P N1 B sky130_fd_pr__res_high_po_0p35 l=10
XR2 N1 N2 B sky130_fd_pr__res_high_po_0p35 l=10
XR3 N2 N3 B sky130_fd_pr__res_high_po_0p35 l=10
XR4 N3 N B sky130_fd_pr__res_high_po_0p35 l=10
.ends ldo_ref_u4

.subckt ldo_ref_u10 P N B
XR1 P N1 B sky130_fd_pr__res_high_po_0p35 l=10
XR2 N1 N2 B sky130_fd_pr__res_high_po_0p35 l=10
XR3 N2 N3 B sky130_fd_pr__res_high_po_0p35 l=10
XR4 N3 N4 B sky130_fd_pr__res_high_po_0p35 l=10
XR5 N4 N5 B sky130_fd_pr__res_high_po_0p35 l=10
XR6 N5 N6 B sky130_fd_pr__res_high_po_0p35 l=10
XR7 N6 N7 B sky130_fd_pr__res_high_po_0p35 l=10
XR8 N7 N8 B sky130_fd_pr__res_high_po_0p35 l=10
XR9 N8 N9 B sky130_fd_pr__res_high_po_0p35 l=10
XR10 N9 N B sky130_fd_pr__res_high_po_0p35 l=10
.ends ldo_ref_u10

.subckt ldo_ref VIN VSS EN TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VBG

* make the enable complement
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source the three branches
* W/L 8/4 near moderate inversion under 18 units (0.2 MOhm, 0.16 V): the resistor
* sets most of the current, so M3 follows MA closely, and its output
* resistance keeps VBG's line sensitivity low
XMA A VP SA VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB B VP SB VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 VBG VP S3 VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRSA_10 VIN RSA_10 VSS ldo_ref_u10
XRSA_14 RSA_10 RSA_14 VSS ldo_ref_u4
XRSA_18 RSA_14 SA VSS ldo_ref_u4
XRSB_10 VIN RSB_10 VSS ldo_ref_u10
XRSB_14 RSB_10 RSB_14 VSS ldo_ref_u4
XRSB_18 RSB_14 SB VSS ldo_ref_u4
XRS3_10 VIN RS3_10 VSS ldo_ref_u10
XRS3_14 RS3_10 RS3_14 VSS ldo_ref_u4
XRS3_18 RS3_14 S3 VSS ldo_ref_u4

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
* R1: 13 units
XR1_10 B R1_10 VSS ldo_ref_u10
XR1_11 R1_10 R1_11 VSS ldo_ref_u1
XR1_12 R1_11 R1_12 VSS ldo_ref_u1
XR1_13 R1_12 E8 VSS ldo_ref_u1

* R2 of the Q1 side: 139 units, tapped 58 units above VSS for the start-up detector
XR2A_10 A R2A_10 VSS ldo_ref_u10
XR2A_20 R2A_10 R2A_20 VSS ldo_ref_u10
XR2A_30 R2A_20 R2A_30 VSS ldo_ref_u10
XR2A_40 R2A_30 R2A_40 VSS ldo_ref_u10
XR2A_50 R2A_40 R2A_50 VSS ldo_ref_u10
XR2A_60 R2A_50 R2A_60 VSS ldo_ref_u10
XR2A_70 R2A_60 R2A_70 VSS ldo_ref_u10
XR2A_80 R2A_70 R2A_80 VSS ldo_ref_u10
XR2A_81 R2A_80 TS VSS ldo_ref_u1
XR2A_91 TS R2A_91 VSS ldo_ref_u10
XR2A_101 R2A_91 R2A_101 VSS ldo_ref_u10
XR2A_111 R2A_101 R2A_111 VSS ldo_ref_u10
XR2A_121 R2A_111 R2A_121 VSS ldo_ref_u10
XR2A_131 R2A_121 R2A_131 VSS ldo_ref_u10
XR2A_135 R2A_131 R2A_135 VSS ldo_ref_u4
XR2A_139 R2A_135 VSS VSS ldo_ref_u4

* R2 of the Q2 side: 139 units
XR2B_10 B R2B_10 VSS ldo_ref_u10
XR2B_20 R2B_10 R2B_20 VSS ldo_ref_u10
XR2B_30 R2B_20 R2B_30 VSS ldo_ref_u10
XR2B_40 R2B_30 R2B_40 VSS ldo_ref_u10
XR2B_50 R2B_40 R2B_50 VSS ldo_ref_u10
XR2B_60 R2B_50 R2B_60 VSS ldo_ref_u10
XR2B_70 R2B_60 R2B_70 VSS ldo_ref_u10
XR2B_80 R2B_70 R2B_80 VSS ldo_ref_u10
XR2B_90 R2B_80 R2B_90 VSS ldo_ref_u10
XR2B_100 R2B_90 R2B_100 VSS ldo_ref_u10
XR2B_110 R2B_100 R2B_110 VSS ldo_ref_u10
XR2B_120 R2B_110 R2B_120 VSS ldo_ref_u10
XR2B_130 R2B_120 R2B_130 VSS ldo_ref_u10
XR2B_134 R2B_130 R2B_134 VSS ldo_ref_u4
XR2B_138 R2B_134 R2B_138 VSS ldo_ref_u4
XR2B_139 R2B_138 VSS VSS ldo_ref_u1

* R3: 52 units fixed, then the trim segments, MSB at the top
XR3_10 VBG R3_10 VSS ldo_ref_u10
XR3_20 R3_10 R3_20 VSS ldo_ref_u10
XR3_30 R3_20 R3_30 VSS ldo_ref_u10
XR3_40 R3_30 R3_40 VSS ldo_ref_u10
XR3_50 R3_40 R3_50 VSS ldo_ref_u10
XR3_51 R3_50 R3_51 VSS ldo_ref_u1
XR3_52 R3_51 T5 VSS ldo_ref_u1
* each bit's segment is shorted by an NMOS whose gate is the inverted bit; the
* switches sit at the VSS end for the largest Vgs, and their widths scale with
* 1/segment so that each Ron stays about 1.5 % of its own segment
XRT5 T5 T4 VSS ldo_ref_u4
XIT5P TN5 TRIM5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT5N TN5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW5 T5 TN5 T4 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
XRT4A T4 RT4 VSS ldo_ref_u1
XRT4B RT4 T3 VSS ldo_ref_u1
XIT4P TN4 TRIM4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT4N TN4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW4 T4 TN4 T3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRT3 T3 T2 VSS ldo_ref_u1
XIT3P TN3 TRIM3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT3N TN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW3 T3 TN3 T2 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRT2A T2 T1 VSS ldo_ref_u1
XRT2B T2 T1 VSS ldo_ref_u1
XIT2P TN2 TRIM2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT2N TN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW2 T2 TN2 T1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRT1A T1 T0 VSS ldo_ref_u1
XRT1B T1 T0 VSS ldo_ref_u1
XRT1C T1 T0 VSS ldo_ref_u1
XRT1D T1 T0 VSS ldo_ref_u1
XIT1P TN1 TRIM1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT1N TN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW1 T1 TN1 T0 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRT0A T0 VSS VSS ldo_ref_u1
XRT0B T0 VSS VSS ldo_ref_u1
XRT0C T0 VSS VSS ldo_ref_u1
XRT0D T0 VSS VSS ldo_ref_u1
XRT0E T0 VSS VSS ldo_ref_u1
XRT0F T0 VSS VSS ldo_ref_u1
XRT0G T0 VSS VSS ldo_ref_u1
XRT0H T0 VSS VSS ldo_ref_u1
XIT0P TN0 TRIM0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIT0N TN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSW0 T0 TN0 VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* copy the branch current for the amplifier's bias
* a quarter of a branch: W 1 under 88 units
XMC NTD VP SC VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNTD NTD NTD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSC_10 VIN RSC_10 VSS ldo_ref_u10
XRSC_20 RSC_10 RSC_20 VSS ldo_ref_u10
XRSC_30 RSC_20 RSC_30 VSS ldo_ref_u10
XRSC_40 RSC_30 RSC_40 VSS ldo_ref_u10
XRSC_50 RSC_40 RSC_50 VSS ldo_ref_u10
XRSC_60 RSC_50 RSC_60 VSS ldo_ref_u10
XRSC_70 RSC_60 RSC_70 VSS ldo_ref_u10
XRSC_80 RSC_70 RSC_80 VSS ldo_ref_u10
XRSC_84 RSC_80 RSC_84 VSS ldo_ref_u4
XRSC_88 RSC_84 SC VSS ldo_ref_u4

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
XLA Y0 Y0 SLA VIN sky130_fd_pr__pfet_01v8 w=6.0 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLB Y1 Y0 SLB VIN sky130_fd_pr__pfet_01v8 w=6.0 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRLA_10 VIN RLA_10 VSS ldo_ref_u10
XRLA_20 RLA_10 RLA_20 VSS ldo_ref_u10
XRLA_30 RLA_20 SLA VSS ldo_ref_u10
XRLB_10 VIN RLB_10 VSS ldo_ref_u10
XRLB_20 RLB_10 RLB_20 VSS ldo_ref_u10
XRLB_30 RLB_20 SLB VSS ldo_ref_u10

* drive the gate line
* B up pulls Y1 down, XLC lifts VP and the branches lose current: the R1 side
* has the higher impedance, so the loop is negative. XLC is a double copy of the
* load at the same density, and the sink is two units of the tail's 4/4, so Y1
* rests at Y0. A single 8/4 sink ran 14 % above the tail and held Y1 23 mV under
* Y0, which the pair near its knee at 1.65 V turned into an offset that moved
* with VIN (0.29 %/V at ss_cold)
* 15 units under XLC, half of each load's 30
XRLC_10 VIN RLC_10 VSS ldo_ref_u10
XRLC_14 RLC_10 RLC_14 VSS ldo_ref_u4
XRLC_15 RLC_14 SLC VSS ldo_ref_u1
XLC VP Y1 SLC VIN sky130_fd_pr__pfet_01v8 w=12.0 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSK1 VP NTD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSK2 VP NTD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensate
* 0.65 pF Miller capacitor with 60 units (0.66 MOhm) in series for a left-half-plane
* zero: crossover 0.28-0.5 MHz, 61-75 deg over the corners
XCC Y1 ZC sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XRZ_10 VP RZ_10 VSS ldo_ref_u10
XRZ_20 RZ_10 RZ_20 VSS ldo_ref_u10
XRZ_30 RZ_20 RZ_30 VSS ldo_ref_u10
XRZ_40 RZ_30 RZ_40 VSS ldo_ref_u10
XRZ_50 RZ_40 RZ_50 VSS ldo_ref_u10
XRZ_60 RZ_50 ZC VSS ldo_ref_u10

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
* W/L 8/1: at -40 C a 2/2 pair starved its tail with VBG at 0.5 V and
* injected part of its current in the started state
XKA KD VBG KS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKB S TS KS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
.ends ldo_ref
