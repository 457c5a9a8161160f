* Two-stage error amplifier
.subckt ldo_erramp VIN VSS EN IB_EA IB_CS INP INN N1 VG

* make the enable complement
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* take 1 uA from the bias sink
* the series NMOS passes the 0.7 V diode node with its gate at VIN
XSA PA EN IB_EA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDA PA PA VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCA PA EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias the input pair
* a fifth of the reference, so that gm1 stays near 3 uS and the main loop crosses
* near 0.6 MHz, below the inner loop at light load and 100 pF
XTA SA PA VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* W/L 16 in weak inversion at 0.15 uA a side, wells on the common source
XPA DA INP SA SA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPB DB INN SA SA sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bias the folded sinks and the cascode gates
XRN NB PA VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC NC PA VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 1/8 in strong inversion: about 0.28 V more Vgs than the cascodes, left on the sinks
XNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZB NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZC NC ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* folded sinks
* 0.5 uA each, 32 um^2 in strong inversion: their mismatch, referred through gm1,
* stays near 1 mV sigma
XNA DA NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB DB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKA D1 NC DA VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XKB N1 NC DB VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold into a cascoded mirror
* low-voltage cascodes hold both mirror drains 0.15-0.25 V under VIN, so the
* mirror matches whatever level stage 2 sets on N1
* 40 um^2 each, W/L 0.6 for a low gm/Id
XLA EA D1 VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLB EB D1 VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQA D1 VCP EA EA sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XQB N1 VCP EB EB sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode gate: a copy of XQA's Vsg plus 1 uA x 150 kOhm under VIN
XQD Q1 Q1 VIN VIN sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRQ Q1 VCP VSS sky130_fd_pr__res_high_po_0p35 l=150
XSB VCP EN IB_CS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD D1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCQ Q1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN N1 EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2: pull VG down
* N1 up lowers XS2's current and the sink on VG, so VG rises: non-inverting.
* The fixed pull-up sets the sink at rest, so gm2 is 1 uA/(n UT), about 17 uS,
* at every load, and gm4 (a copy of XS2) keeps its current too.
XS2 D2 N1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2D D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2O VG D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XZ2 D2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2: hold VG up
* 1.5 reference units
XUF VG PA VIN VIN sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* stage 2: boost the pull-up
* XS3 copies XS2 into U against a fixed 1 uA, and U's diode takes what XS3 no
* longer carries, so the boost is 5 x (1 uA - I(XS3)): nothing at rest, and a
* pull-up that grows smoothly once N1 has cut XS2 to half. A comparator in its
* place made VG overshoot after a load release and VOUT ring.
XS3 U N1 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUS U NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUD U U VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUB VG U VIN VIN sky130_fd_pr__pfet_01v8 w=2.1 l=2 ad=0.61 as=0.61 pd=4.78 ps=4.78
XCU U EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ldo_erramp
