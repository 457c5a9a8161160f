* Pass device, divider and soft start
.subckt ldo_pass VIN VSS EN AMP_EN VG VOUT FB

* make the enable complements
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAP AMPB AMP_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAN AMPB AMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass device: L 0.25 for picoampere leakage at ff, 27 C; W 2000 needs VG 0.42 V for
* 10 mA at ss_cold, 1.65 V, VOUT 1.4 V, where gm*ro = 17 (saturated); 200 fingers of 10 um
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=2000 l=0.25 nf=200 ad=290 as=290 pd=2060 ps=2060

* widen Mp's gate-drain capacitance
* 1.3 pF beside Cgd makes VG -> VOUT a Miller integrator above a few MHz, so the
* inner loop crosses near a gm2/(Cgd + Cf) at every load; 1.0 pF left the
* active-feedback loop 45 deg at 500 uA, 100 pF; bottom plate on VOUT
XCF VG VOUT sky130_fd_pr__cap_mim_m3_1 w=25.6 l=25.6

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
* cancel the tap's delay
* the divider's own capacitance lags FB by about 20 ns; 0.24 pF across R1
* restores it, bottom plate (c1) on VOUT. Av senses FB, so the same lead
* lifts the active-feedback loop's phase where Mp's weak-inversion pole with
* 100 pF nears its crossing (70-300 uA, ff, -40 C), and its gain at no load
* and 10 pF: 11 um left that loop 50.6 deg at ss_hot, 10 um 44.2 deg at ff
XC1 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* output pull-down: ~0.3 mA at 1.4 V, takes 100 pF from 1.4 V to 0.1 V in 0.6 us; held
* on until the clamp lets go, against gm4's current into VOUT while N1 is low
XMPD VOUT PDG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp release: 0.42/20 starves the charge of CLG, 1.3-1.9 us to VIN - 0.6 V
XMCP CA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCS CLG ENB CA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCN CLG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 800 fF: long enough for the kick to lift N1 at ff_hot before VG is let go
XCCL CLG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* gate clamp: W 4 pulls the 1.4-3 pF gate to VIN within 35 ns when EN falls
XMCL VG CLG VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down gate: CLG inverted; L 1 bounds the crossing current while CLG ramps
XMDP PDG CLG VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN PDG CLG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold FB above VREF from AMP_EN (BIAS_EN in the core)
* 15-42 uA at CLG = 0 (ss_cold-ff_hot), 2.5-7 times the 6 uA that holds FB at VREF
* with VOUT at 0, so N1 stands high, and gm4 and Mp stay off, until PASS_EN rises;
* it then fades with the clamp and leaks picoamperes at CLG = VIN
XMKA KA AMPB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKB FB CLH KA VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release the kick after the clamp
* CLH charges at half CLG's rate, so VG is free about 1-2 us before FB falls to
* VREF; the loop then closes from a high N1 through the replica path
XMHP HA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHS HB ENB HA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHT CLH ENB HB VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHN CLH ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCCH CLH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* soft-start ramp: the trigger, 1/222 of Mp, conducts only once Mp does, so SSR starts
* when the loop has brought VG down; 0.42/20 then limits the charge of 0.8 pF (under
* load about 2 us to VIN; at no load the trigger's own current sets a slower ramp)
XMST SA VG VIN VIN sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMSS SSR ENB SA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN SSR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCSS SSR VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* replica of Mp, 1/40 (W 50, L 0.25): 0.25 mA through Mp puts the 6 uA on FB, so the
* loop closes near VOUT = 0 V; ~0.1 pF on VG
XMRP IA VG VIN VIN sky130_fd_pr__pfet_01v8 w=50 l=0.25 ad=14.5 as=14.5 pd=100.58 ps=100.58
* envelope: W/L 2/2 passes 1.7-3.6 times the 6 uA at SSR = 0 (ss_cold-ff_hot) and
* nothing at SSR = VIN, so SSR hands FB back to the divider alone
XMIB FB SSR IA VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ldo_pass
