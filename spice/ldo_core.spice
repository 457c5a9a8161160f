* Regulator core
.subckt ldo_core VIN VSS VOUT VREF BIAS_EN AMP_EN PASS_EN FB FBI SNS SNSI

* bias
Xbias VIN VSS BIAS_EN IB_EA IB_CS IB_AFB IB_SRE ldo_bias

* error amplifier: FBI on the non-inverting input, VREF on the inverting one
Xamp VIN VSS AMP_EN IB_EA IB_CS FBI VREF N1 VG ldo_erramp

* active feedback: Av from SNSI, Cm into N1, gm4 into VOUT
* Av and the kick into FB start with the bias, so X has risen to its high level
* while the amplifier still clamps N1 to VIN; started with AMP_EN, X rose 1.6 V
* just after the clamp let go, and Cm lifted N1 0.37-0.47 V above VIN
Xafb VIN VSS BIAS_EN IB_AFB SNSI VREF N1 VOUT ldo_afb

* slew-rate enhancement on the pass gate
Xsre VIN VSS AMP_EN IB_SRE VOUT VG ldo_sre

* pass device and divider, the kick into FB from BIAS_EN
Xpass VIN VSS PASS_EN BIAS_EN VG VOUT FB ldo_pass

* sense line from the divider tap to the feedback amplifier, 40 um of met1; Av senses
* FB rather than VOUT, so its input sits at VREF, where the main loop holds it
Rw_sns FB SNS sky130_fd_pr__res_generic_m1 w=0.5 l=40

* estimated wire loads, kept after the cells are drawn
* N1: 60 um of met1 between erramp and afb, kept short by the floorplan
Cw_n1 N1 VSS 8f
* VG: 150 um of met2 from the erramp to the pass array
Cw_vg VG VSS 20f
* VOUT: 200 um of wide met3 across the pass array and to the afb and sre
Cw_vout VOUT VSS 60f
* FB: 80 um of met1 from the divider tap to the erramp
Cw_fb FB VSS 8f
* SNS: the sense line itself
Cw_sns SNS VSS 5f
.ends ldo_core
