* ldo_afb: active-feedback compensation
* Av senses the divider tap through SNSI and drives X; Cm couples X into N1; gm4, a PMOS
* gated by N1, feeds VOUT directly; a fixed NMOS sink returns gm4's current and more.
* Ports: VIN VSS EN IB SNSI N1 VOUT
* Signs: SNSI -> X non-inverting (Av +1.7 at tt, +1.3 to +1.7 over corners; SNSI up,
*   XPC current down, XPD current up, X up); X -> N1 through Cm non-inverting;
*   N1 -> VOUT through gm4 inverting (N1 up, gm4 current down), in phase with
*   N1 -> VG -> VOUT. The sink is fixed: no signal path.
* Budget at tt, no load: reference 1.05, local level 1.06, Av tails 2.1, sink reference
*   1.06, gm4 7.5 uA: 12.8 uA from VIN. The sink takes 37.6 uA from VOUT, 30 uA over gm4,
*   so the net is a load on VOUT and Mp never idles below ~30 uA (light-load speed).
*   gm4 copies XS2 in the erramp (same Vsg, 16 x its size), so it grows with load: 0.18
*   mA at 10 mA, where the net becomes a source of ~0.14 mA into the 10 mA load.
* X sits at 0.10 V (ss_cold), 0.26 V (tt) and 0.42 V (ff_hot), XPD's current x Rv as the
*   local level spreads; it does not depend on VOUT, which the main loop holds.
* EN low: the reference gate goes to VIN, VR and NS to VSS; N1 is held at VIN by the
*   erramp, so gm4 is off.
.subckt ldo_afb VIN VSS EN IB SNSI N1 VOUT

* enable complement
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference: 1 uA from the bias sink
XSC PC EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC PC PC VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCC PC EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local level for Av: an NMOS diode in weak inversion at 1 uA, 0.49 V at tt, 0.56 V at
* ss_cold, 0.42 V at ff_hot; a resistor times the bias current would spread -25/+40 %
XVR VR PC VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XVN VR VR VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XZV VR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Av: PMOS pair on a 2 uA tail (two 1 uA units); Av = Rv gm/2 ~ 1.7. A larger Av would
* move X off its range for the level's spread (X range 0-0.6 V for 2 uA x 300 kOhm)
XTC SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTD SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPC VSS SNSI SC SC sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPD X VR SC SC sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Rv: X's DC level, and the zero 1/(Rv Cm) at ~5 MHz
XRV X VSS VSS sky130_fd_pr__res_high_po_0p35 l=300

* Cm: MIM, ~100 fF (6.9 um x 6.9 um), bottom plate (c1) on the driven node X
XCM N1 X sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* gm4: 16 x XS2 (W 183, L 1), 7.5 uA and 0.13 mS at no load. Its gate is most of the
* ~0.7 pF on N1, which with Cm sets the coupling k = Cm/(Cm + C(N1)) ~ 0.12 and keeps
* the active-feedback loop's crossing low enough at 10 pF
XG4 VOUT N1 VIN VIN sky130_fd_pr__pfet_01v8 w=183 l=1 ad=53.07 as=53.07 pd=366.58 ps=366.58

* return sink: 30 x the 1 uA reference, fixed, so it adds no signal path
XRP NS PC VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRN NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK VOUT NS VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XZR NS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire-load estimates (removed when the cell is drawn): Cm's bottom plate and X's wire
Cw_x X VSS 8f
.ends ldo_afb
