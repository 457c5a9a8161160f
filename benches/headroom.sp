tahr_ldo headroom at full load
.include spice/ldo_core.spice

Vin vin 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 10k
Xdut vin 0 vout vref vin vin vin fb fb sns sns ldo_core
Cload vout 0 100p
Iload vout 0 10m

* on-chip reference beside the core, nominal code, in its started state
Xref vin 0 vin vin 0 0 0 0 0 vbg ldo_ref
Cvbg vbg 0 237f
.nodeset v(xref.vp)=0.3 v(vbg)=0.5 v(xref.a)=0.65 v(xref.b)=0.65

* Run with --schematic: the extracted cells lose the device names read here.
.control
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
let least = 10
let headroom_mp = @m.xdut.xpass.xmp.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xpass.xmp.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_mp_v = $&headroom_mp"
if headroom_mp lt least
  let least = headroom_mp
end
let headroom_gm4 = @m.xdut.xafb.xg4.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xafb.xg4.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_gm4_v = $&headroom_gm4"
if headroom_gm4 lt least
  let least = headroom_gm4
end
let headroom_gm4_sink = @m.xdut.xafb.xsk1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xafb.xsk1.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_gm4_sink_v = $&headroom_gm4_sink"
if headroom_gm4_sink lt least
  let least = headroom_gm4_sink
end
let headroom_av_tail = @m.xdut.xafb.xtc.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xafb.xtc.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_av_tail_v = $&headroom_av_tail"
if headroom_av_tail lt least
  let least = headroom_av_tail
end
let headroom_av_pair_sense = @m.xdut.xafb.xps.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xafb.xps.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_av_pair_sense_v = $&headroom_av_pair_sense"
if headroom_av_pair_sense lt least
  let least = headroom_av_pair_sense
end
let headroom_av_pair_reference = @m.xdut.xafb.xpr.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xafb.xpr.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_av_pair_reference_v = $&headroom_av_pair_reference"
if headroom_av_pair_reference lt least
  let least = headroom_av_pair_reference
end
let headroom_tail = @m.xdut.xamp.xta.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xta.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_tail_v = $&headroom_tail"
if headroom_tail lt least
  let least = headroom_tail
end
let headroom_pair_a = @m.xdut.xamp.xpa.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xpa.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_pair_a_v = $&headroom_pair_a"
if headroom_pair_a lt least
  let least = headroom_pair_a
end
let headroom_pair_b = @m.xdut.xamp.xpb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xpb.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_pair_b_v = $&headroom_pair_b"
if headroom_pair_b lt least
  let least = headroom_pair_b
end
let headroom_fold_sink_a = @m.xdut.xamp.xna.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xna.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_fold_sink_a_v = $&headroom_fold_sink_a"
if headroom_fold_sink_a lt least
  let least = headroom_fold_sink_a
end
let headroom_fold_sink_b = @m.xdut.xamp.xnb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xnb.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_fold_sink_b_v = $&headroom_fold_sink_b"
if headroom_fold_sink_b lt least
  let least = headroom_fold_sink_b
end
let headroom_cascode_a = @m.xdut.xamp.xka.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xka.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_cascode_a_v = $&headroom_cascode_a"
if headroom_cascode_a lt least
  let least = headroom_cascode_a
end
let headroom_cascode_b = @m.xdut.xamp.xkb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xkb.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_cascode_b_v = $&headroom_cascode_b"
if headroom_cascode_b lt least
  let least = headroom_cascode_b
end
let headroom_mirror_a = @m.xdut.xamp.xla.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xla.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_mirror_a_v = $&headroom_mirror_a"
if headroom_mirror_a lt least
  let least = headroom_mirror_a
end
let headroom_mirror_b = @m.xdut.xamp.xlb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xlb.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_mirror_b_v = $&headroom_mirror_b"
if headroom_mirror_b lt least
  let least = headroom_mirror_b
end
let headroom_mirror_cascode_a = @m.xdut.xamp.xqa.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xqa.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_mirror_cascode_a_v = $&headroom_mirror_cascode_a"
if headroom_mirror_cascode_a lt least
  let least = headroom_mirror_cascode_a
end
let headroom_mirror_cascode_b = @m.xdut.xamp.xqb.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xqb.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_mirror_cascode_b_v = $&headroom_mirror_cascode_b"
if headroom_mirror_cascode_b lt least
  let least = headroom_mirror_cascode_b
end
let headroom_stage2 = @m.xdut.xamp.xs2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xamp.xs2.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_stage2_v = $&headroom_stage2"
if headroom_stage2 lt least
  let least = headroom_stage2
end
let headroom_stage2_mirror = @m.xdut.xamp.xm2o.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xamp.xm2o.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_stage2_mirror_v = $&headroom_stage2_mirror"
if headroom_stage2_mirror lt least
  let least = headroom_stage2_mirror
end
let headroom_bias_mirror = @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_bias_mirror_v = $&headroom_bias_mirror"
if headroom_bias_mirror lt least
  let least = headroom_bias_mirror
end
let headroom_bias_multiplier = @m.xdut.xbias.xmn2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_bias_multiplier_v = $&headroom_bias_multiplier"
if headroom_bias_multiplier lt least
  let least = headroom_bias_multiplier
end
let headroom_bias_sink = @m.xdut.xbias.xmea.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmea.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_bias_sink_v = $&headroom_bias_sink"
if headroom_bias_sink lt least
  let least = headroom_bias_sink
end
let vbg_op = v(vbg)
echo "vbg_op_v = $&vbg_op"
if vbg_op lt 0.4
  echo "error: ldo_ref is not in its started state"
  quit 1
end
let headroom_ref_tail = @m.xref.xnt1.msky130_fd_pr__nfet_01v8[vds] - @m.xref.xnt1.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_ref_tail_v = $&headroom_ref_tail"
if headroom_ref_tail lt least
  let least = headroom_ref_tail
end
let headroom_ref_pair_a = @m.xref.xna.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xref.xna.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "headroom_ref_pair_a_v = $&headroom_ref_pair_a"
if headroom_ref_pair_a lt least
  let least = headroom_ref_pair_a
end
let headroom_ref_pair_b = @m.xref.xnb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xref.xnb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "headroom_ref_pair_b_v = $&headroom_ref_pair_b"
if headroom_ref_pair_b lt least
  let least = headroom_ref_pair_b
end
let headroom_ref_load = @m.xref.xlb.msky130_fd_pr__pfet_01v8[vds] - @m.xref.xlb.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_ref_load_v = $&headroom_ref_load"
if headroom_ref_load lt least
  let least = headroom_ref_load
end
let headroom_ref_stage2_source = @m.xref.xlc.msky130_fd_pr__pfet_01v8[vds] - @m.xref.xlc.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_ref_stage2_source_v = $&headroom_ref_stage2_source"
if headroom_ref_stage2_source lt least
  let least = headroom_ref_stage2_source
end
let headroom_ref_stage2_sink = @m.xref.xsk1.msky130_fd_pr__nfet_01v8[vds] - @m.xref.xsk1.msky130_fd_pr__nfet_01v8[vdsat]
echo "headroom_ref_stage2_sink_v = $&headroom_ref_stage2_sink"
if headroom_ref_stage2_sink lt least
  let least = headroom_ref_stage2_sink
end
let headroom_ref_branch_a = @m.xref.xma.msky130_fd_pr__pfet_01v8[vds] - @m.xref.xma.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_ref_branch_a_v = $&headroom_ref_branch_a"
if headroom_ref_branch_a lt least
  let least = headroom_ref_branch_a
end
let headroom_ref_branch_vbg = @m.xref.xm3.msky130_fd_pr__pfet_01v8[vds] - @m.xref.xm3.msky130_fd_pr__pfet_01v8[vdsat]
echo "headroom_ref_branch_vbg_v = $&headroom_ref_branch_vbg"
if headroom_ref_branch_vbg lt least
  let least = headroom_ref_branch_vbg
end
echo "headroom_min_v = $&least"
.endc
.end
