* Reference selector
.subckt ldo_refsel VIN VSS SEL VBG VREF_PIN VREF

* local inverter
XMIP SELB SEL VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN SELB SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pass the on-chip reference
* NMOS alone: 0.5 V leaves it over 1.1 V of drive, where a PMOS would see 0.5 V of Vsg
* W/L 2/0.15: 1.0 kOhm at ss_cold, 1.65 V, against R3's 0.5 MOhm
XMB VBG SEL VREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass the pin
* W/L 2/0.15: 1.0 kOhm against the pin's 10 kOhm source
* open at ff_hot, with VREF fed through 0.5 MOhm, the cell pulls VREF 31 uV low (0.006 %)
* with the open side at 0 V and 8 uV low with it at 1.95 V, either side
XMP VREF_PIN SELB VREF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* filter the core's kicks on VREF
* 1.2 pF: VBG comes from 0.57 MOhm, and the error amplifier's inputs kick it by up
* to 90 mV when VOUT rises on a wake
XCF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends ldo_refsel
