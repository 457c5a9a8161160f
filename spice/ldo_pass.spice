* ldo_pass: pass device, divider, sleep clamps and soft start
* Mp passes VIN to VOUT under control of VG; R1/R2 = 9/5 units return FB = VOUT/2.8.
* EN low: a PMOS clamp holds VG at VIN and an NMOS pulls VOUT to VSS. EN high: the
* clamp's gate ramps to VIN in about 1.5 us, while a current into FB, turned off by a
* slower ramp, lifts FB above VREF and lets the closed loop bring VOUT up over a few us.
* Ports: VIN VSS EN VG VOUT FB
* Signs: VG -> VOUT inverting (Mp); VOUT -> FB non-inverting, 1/2.8; soft-start
* current -> FB non-inverting, so it lowers VOUT's target while it flows.
* Budget: divider 4.0 uA at 1.4 V, tt; clamps and soft start draw leakage only at rest.
* Mp at ss_cold, 1.65 V, VOUT 1.4 V: VG 0.42 V for 10 mA, gm*ro 17. Mp off (VG = VIN,
* 1.95 V across): 2.2 pA at ff, 27 C and 2.9 nA at ff, 105 C. Whole cell asleep at 1.95 V:
* 0.5 nA at ff, 27 C.
.subckt ldo_pass VIN VSS EN VG VOUT FB

* local inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass device: L 0.25 for picoampere leakage at ff, 27 C; W 2000 needs VG 0.42 V for
* 10 mA at ss_cold, 1.65 V, VOUT 1.4 V, where gm*ro = 17 (saturated); 200 fingers of 10 um
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=2000 l=0.25 nf=200 ad=290 as=290 pd=2060 ps=2060

* divider: 14 units of 24.9 kOhm (w 1.41 for the ratio's matching), 9 over 5
XR1A VOUT R1A VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1B R1A R1B VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1C R1B R1C VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1D R1C R1D VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1E R1D R1E VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1F R1E R1F VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1G R1F R1G VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1H R1G R1H VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR1I R1H FB VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR2A FB R2A VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR2B R2A R2B VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR2C R2B R2C VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR2D R2C R2D VSS sky130_fd_pr__res_high_po w=1.41 l=107
XR2E R2D VSS VSS sky130_fd_pr__res_high_po w=1.41 l=107

* output pull-down: ~0.3 mA at 1.4 V, takes 100 pF from 1.4 V to 0.1 V in 0.6 us
XMPD VOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp release: 0.42/20 starves the charge of CLG, about 1.5 us to VIN
XMCP CA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCS CLG ENB CA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCN CLG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 400 fF: the clamp lets go only after the amplifier's N1 has left its low rail
XCCL CLG VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* gate clamp: W 4 pulls the 1.4-3 pF gate to VIN within 35 ns when EN falls
XMCL VG CLG VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* soft-start ramp: the same starved inverter into 1.6 pF, about 4 us to VIN
XMSP SA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSS SSR ENB SA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN SSR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCSS SSR VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* soft-start current into FB: switch off in sleep; W/L 2/2 sources 10-20 uA at SSR = 0
* (ss_cold-tt), above the 6 uA that holds FB at VREF with VOUT at 0, and falls to nothing
* as SSR rises; at SSR = VIN it leaks picoamperes, microvolts at FB
XMIA IA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIB FB SSR IA VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ldo_pass
