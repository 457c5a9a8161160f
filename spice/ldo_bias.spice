* Beta-multiplier bias
.subckt ldo_bias VIN VSS EN IB_EA IB_CS IB_AFB IB_SRE

* local inverter
XMIP ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS mirror: W/L 16, Vsg 1.1 V at 1 uA at ss_cold, leaving MN2 0.5 V of Vds
XMP1 VBN VBP VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 VBP VBP VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* NMOS diode: W/L 2/4 in moderate inversion, long for the sinks' output resistance
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight-times device: eight repeated units of MN1, so K = 8 holds by construction;
* K = 8 rather than 4 raises Delta-Vgs and cuts the current's mismatch spread (sigma 10 % -> 8 %)
XMN2A VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2E VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2F VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2G VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2H VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* beta-multiplier resistor: 280 squares, ~91 kOhm at tt for 1 uA
XRS RS VSS VSS sky130_fd_pr__res_high_po w=1 l=280

* start-up: pull-up of three 0.42/20 devices in series, 13 nA at tt and 51 nA at ff_hot
* once running (its gates follow VBN, so it is weakest when the reference runs)
XMS1A SA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1B SB VBN SA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1C SC VBN SB VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1D S VBN SC VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense: a unit of MN1, sinks ~1 uA when running and holds S near VSS
XMS2 S VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* injector: on while S is high and VBN low, off (Vgs < 0) once the reference runs
XMS3 VBP S VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds S low while EN is low
XMS4 S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down: minimum devices, they only hold the gate lines at the rails
XMPD VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMND VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output sinks: units of MN1, one instance each for their own mismatch draw
XMEA IB_EA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCS IB_CS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAF IB_AFB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSR IB_SRE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ldo_bias
