* Cells for the netlist writer test
* Ports in the kit's order (inputs, bulk and supplies, outputs), one device
* a cell; one header runs over a continuation line. The fill and tap cells
* hold no device, as in the kit.
.subckt lib__buf A VGND VNB VPB VPWR X
R0 A X 1k
.ends
.subckt lib__and2 A B VGND VNB VPB VPWR X
R0 A X 1k
.ends
.subckt lib__dff CLK D RESET_B
+ VGND VNB VPB VPWR Q
R0 D Q 1k
.ends
.subckt lib__half_adder A B VGND VNB VPB VPWR COUT SUM
R0 A SUM 1k
.ends
.subckt lib__decap VGND VNB VPB VPWR
C0 VPWR VGND 1f
.ends
.subckt lib__fill VGND VNB VPB VPWR
.ends
.subckt lib__tap VGND VPWR
.ends
.subckt lib__empty A VGND VNB VPB VPWR X
.ends
