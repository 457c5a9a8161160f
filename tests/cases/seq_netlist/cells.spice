* Cells for the netlist writer test
* Port headers only, in the kit's order (inputs, bulk and supplies,
* outputs); one header runs over a continuation line.
.subckt lib__buf A VGND VNB VPB VPWR X
.ends
.subckt lib__and2 A B VGND VNB VPB VPWR X
.ends
.subckt lib__dff CLK D RESET_B
+ VGND VNB VPB VPWR Q
.ends
.subckt lib__half_adder A B VGND VNB VPB VPWR COUT SUM
.ends
