* compensation total test netlist: extracted and schematic styles
.subckt ldo_afb VIN VSS EN IB SNSI VREF N1 VOUT
X3 VOUT N1 VIN VIN sky130_fd_pr__pfet_01v8 ad=12.76 pd=88.58 as=12.76 ps=88.58 w=44 l=0.35
X41 N1 x sky130_fd_pr__cap_mim_m3_1 l=7.5 w=7.5
Cw45 N1 x 1.2e-16
.ends ldo_afb

.subckt ldo_pass VIN VSS EN AMP_EN VG VOUT FB
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=2000 l=0.25 nf=200
XCF VG VOUT sky130_fd_pr__cap_mim_m3_1
+ w=25.6 l=20
XC1 FB VOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCL CLG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSS SSR VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
.ends ldo_pass

.subckt ldo_sre VIN VSS EN IB VOUT VG
X17 VOUT a sky130_fd_pr__cap_mim_m3_1 l=13.2 w=13.2
.ends ldo_sre
