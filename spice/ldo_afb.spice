* Active-feedback compensation
.subckt ldo_afb VIN VSS EN IB SNSI VREF N1 VOUT

* make the enable complement
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* take 1 uA from the bias sink
XSC PC EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDC PC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC PC EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias the Av tail, eight units
XTA SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTC SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTD SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTE SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTF SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTG SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTH SC PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Av input pair
* SNSI up steers tail current into the VREF side, so X rises: Av is non-inverting
* W/L 80, 10 um^2 a side for about 2 mV sigma
XPS XS SNSI SC SC sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
XPR X VREF SC SC sky130_fd_pr__pfet_01v8 w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58

* load the pair with a mirror
* XS is the mirror's diode; Rv from X to XS sets Av = gm Rv, twice a resistor
* load's gain for the same Rv, and holds X at the diode's Vgs, 0.45-0.7 V over
* corners, because no DC current flows in Rv at balance
XLD XS XS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLM X XS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV X XS VSS sky130_fd_pr__res_high_po_0p35 l=420

* couple X into N1
* 112 fF, bottom plate (c1) on X, the driven node; 98 fF left the main loop
* 55 deg at no load, 100 pF, ff_hot, and 128 fF the active-feedback loop 47 deg
* at 500 uA, 100 pF (extracted)
XCM N1 X sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* feed forward from N1 into VOUT
* 22 times the stage-2 input device of the error amplifier at the same Vsg,
* about 22 uA and 0.35 mS at rest (tt); L 0.35 keeps its gate, most of N1's
* load, small
XG4 VOUT N1 VIN VIN sky130_fd_pr__pfet_01v8 w=44 l=0.35 ad=12.76 as=12.76 pd=88.58 ps=88.58

* return gm4's current
* fixed at 19.5 units of the reference, 26.1 uA at tt against gm4's 22.6 uA:
* it must carry no signal. Both scale with the bias current, and Mp carries
* the difference plus the divider's 4 uA at no load, 3.2 uA at ss_hot to
* 10.6 uA at ss_cold
XRP NS PC VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRN NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK1 VOUT NS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSK2 VOUT NS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSK3 VOUT NS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSK4 VOUT NS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XZR NS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends ldo_afb
