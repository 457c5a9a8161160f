* Slew-rate enhancement
.subckt ldo_sre VIN VSS EN IB VOUT VG

* enable complement
XIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference: 1 uA from the bias sink
XSE PE EN IB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units of XM24's size, drawn as one row with it
XMDEA PE PE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDEB PE PE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDEC PE PE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDED PE PE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCE PE EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Ra: biases A at the reference's Vsg; Ra Ca about 0.4 us at tt (the model bench's fit:
* 1.2 MOhm, 0.32 pF with wiring)
XRA PE A VSS sky130_fd_pr__res_high_po_0p35 l=1500
* Ca: MIM, 0.31 pF (12.2 um x 12.2 um), bottom plate (c1) on VOUT
XCA A VOUT sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* common-source stage: 1/4 of the reference's W at the same L
XM24 B A VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB B VSS VSS sky130_fd_pr__res_high_po_0p35 l=300
XM14 VG B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ldo_sre
