* ldo_erramp: two-stage error amplifier
* A PMOS-input folded cascode (gm1, R1 at N1) drives a PMOS common-source stage (XS2)
* whose NMOS mirror pulls the pass gate VG against a resistor and a diode scaled from Mp.
* Ports: VIN VSS EN IB_EA IB_CS INP INN N1 VG
* Signs: N1 = +A1 (INP - INN): INP -> N1 non-inverting, INN -> N1 inverting.
*   N1 -> VG non-inverting (N1 up, XS2 current down, mirror sink down, VG up).
*   With Mp after VG, N1 -> VOUT is inverting, so FB on INP closes a negative loop.
* Budget at tt, no load: stage 1 5.7 uA (reference 1.05, tails 0.65, NMOS references
*   2.1, folded branches 0.9, cascode-gate reference 1.04 from IB_CS); stage 2 3.3 uA
*   (pull-up resistor 2.8, XS2 0.5). Total 9 uA against 18 uA. With load the VG diode
*   carries I(Mp)/200 and the mirror returns it: 63 uA in the diode and 12 uA in XS2 at
*   10 mA (ss_cold), which is load current, not quiescent current.
* Headroom at ss_cold, 1.65 V, INN 0.5 V, 10 mA (Vds - Vdsat): tails 0.24 V, folded sinks
*   0.15 V, cascode XKB 0.13 V (N1 at 0.37 V), mirror XLB 0.12 V, XM2O 0.25 V.
* EN low: PA and Q1 to VIN, NB, NC and D2 to VSS, N1 and D1 to VIN (XS2 and gm4 off),
*   and both reference inputs open from the bias sinks: no current, no floating gate.
.subckt ldo_erramp VIN VSS EN IB_EA IB_CS INP INN N1 VG

* enable complement
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* stage 1 reference: 1 uA from the bias sink into a PMOS diode
* series switch: an NMOS passes the ~0.7 V diode node with its gate at VIN
XSA PA EN IB_EA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W/L 10 at 1 uA, Vsg 1.01 V at tt and 1.12 V at ss_cold
XMDA PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA PA EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* split tail: 0.32 uA into each source, so the degeneration carries no DC current
XTA SA PA VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB SB PA VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, W/L 56 per side in weak inversion (Vsg 0.60 V at tt, 0.81 V at ss_cold):
* one third of each side goes to the folded node and two thirds, same gate and source,
* to DD. This current division lowers gm1 without more degeneration, whose own
* capacitance shunts it near 1 MHz and left a -8 dB shelf in the loop gain; wells on
* the sources
XPA DA INP SA SA sky130_fd_pr__pfet_01v8 w=3.3 l=0.18 ad=0.957 as=0.957 pd=7.18 ps=7.18
XPB DB INN SB SB sky130_fd_pr__pfet_01v8 w=3.3 l=0.18 ad=0.957 as=0.957 pd=7.18 ps=7.18
XPAD DD INP SA SA sky130_fd_pr__pfet_01v8 w=6.7 l=0.18 ad=1.943 as=1.943 pd=13.98 ps=13.98
XPBD DD INN SB SB sky130_fd_pr__pfet_01v8 w=6.7 l=0.18 ad=1.943 as=1.943 pd=13.98 ps=13.98
* dump diode: holds DD (~0.5 V) above the folded nodes, so a source cannot fall under
* its drain when FB is pulled below ground; dumping to VSS let XPA conduct backwards and
* gave a false operating point (VOUT -0.8 V, N1 at VIN) at 3-10 mA, ss_hot and ff_hot
XDD DD DD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* degeneration: gm1 = (1/3)/(Rdeg + 2/gm) ~ 0.1 uS; with Av ~1.7 and Cm 100 fF, eq. 9
* puts the main loop's unity gain at 80-180 kHz
XRD SA SB VSS sky130_fd_pr__res_high_po_0p35 l=3000

* NMOS references for the folded sinks and the cascode gates
XRN NB PA VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XND NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC NC PA VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 1/8 in strong inversion: ~0.28 V more Vgs than the cascodes, left on the sinks
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* folded sinks: 0.57 uA each (0.11 uA from the pair, 0.46 uA to the branch); the small
* branch current keeps R1 high
XNA DA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
XNB DB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
* cascodes: W/L 10 at 0.46 uA, weak inversion, L 1 for their gain
XKA D1 NC DA VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKB N1 NC DB VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folded mirror with low-voltage cascodes: diode side on INP, output N1 on INN.
* The cascodes hold both mirror drains 0.15-0.25 V under VIN, so the mirror matches
* whatever level XS2 sets on N1 and R1 is a cascoded impedance.
XLA EA D1 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLB EB D1 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQA D1 VCP EA EA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQB N1 VCP EB EB sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode gate: a copy of XQA's Vsg plus 1 uA x 150 kOhm under VIN, fed by IB_CS
XQD Q1 Q1 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQ Q1 VCP VSS sky130_fd_pr__res_high_po_0p35 l=150
XSB VCP EN IB_CS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD D1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCQ Q1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN N1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VG pull-up: Vsg(Mp)/250 kOhm, 2.8 uA at tt; sets the stage-2 current at no load and,
* with ~1.5 pF of gate, the VG pole at light load
XRPU VIN VG VSS sky130_fd_pr__res_high_po_0p35 l=250
* VG diode: Mp/200 (W 10, L 0.25). Its conductance follows gm3, so the VG pole rises
* with load and the active-feedback loop keeps its margin from 500 uA up
XDG VG VG VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* common-source stage: 0.5 uA at no load; L 1 so that gm4 (16 x this device, Vsd down
* to 0.25 V) keeps its ratio, and N1 carries gm4's gate as part of its load
XS2 D2 N1 VIN VIN sky130_fd_pr__pfet_01v8 w=11.4 l=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
* NMOS mirror 1:5 onto VG
XM2D D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2O VG D2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XZ2 D2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire-load estimates (removed when the cell is drawn)
Cw_da DA VSS 3f
Cw_db DB VSS 3f
Cw_d2 D2 VSS 3f
.ends ldo_erramp
