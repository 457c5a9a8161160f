* Regulator macro
.subckt tahr_ldo VIN VSS VOUT VREF CLK EN PGOOD REF_SEL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* sequencer
Xseq VIN VSS EN CLK REF_SEL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BIAS_EN AMP_EN PASS_EN PGOOD
+ REF_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 ldo_seq_wrap

* on-chip reference and the selector
Xref VIN VSS REF_EN CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VBG ldo_ref
Xrefsel VIN VSS REF_EN VBG VREF VREF_CORE ldo_refsel

* regulator
Xcore VIN VSS VOUT VREF_CORE BIAS_EN AMP_EN PASS_EN FB FB SNS SNS ldo_core

* estimated wire loads: 100 um of met1 on each enable and trim line
Cw_bias_en BIAS_EN VSS 10f
Cw_amp_en AMP_EN VSS 10f
Cw_pass_en PASS_EN VSS 10f
Cw_ref_en REF_EN VSS 10f
Cw_code5 CODE5 VSS 10f
Cw_code4 CODE4 VSS 10f
Cw_code3 CODE3 VSS 10f
Cw_code2 CODE2 VSS 10f
Cw_code1 CODE1 VSS 10f
Cw_code0 CODE0 VSS 10f

* estimated wire loads: 50 um of met1 from the reference to the selector, 100 um on to the core
Cw_vbg VBG VSS 5f
Cw_vref_core VREF_CORE VSS 10f
.ends tahr_ldo
