* Regulator macro
.subckt tahr_ldo VIN VSS VOUT VREF CLK EN PGOOD

* sequencer
Xseq VIN VSS EN CLK BIAS_EN AMP_EN PASS_EN PGOOD ldo_seq_wrap

* regulator
Xcore VIN VSS VOUT VREF BIAS_EN AMP_EN PASS_EN FB FB SNS SNS ldo_core

* estimated wire loads: 100 um of met1 on each enable
Cw_bias_en BIAS_EN VSS 10f
Cw_amp_en AMP_EN VSS 10f
Cw_pass_en PASS_EN VSS 10f
.ends tahr_ldo
