Design review
=============

Every finding of the design reviews, with the case that fails, its severity,
the fix or the reason for none, and the test or run that covers it. Figures
are from ``signoff sim signoff/ldo.toml BENCH --corner C`` on 2026-12-23, on
the extracted layouts of ldo_erramp, ldo_afb and ldo_sre and the schematics
of ldo_bias and ldo_pass, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, state
   * - R1
     - gm4 of the wrong sign turns the inner loop positive
     - high
     - stage 2 non-inverting, Av non-inverting from SNSI, gm4 a PMOS on N1; signs beside the devices
     - loop bench prints av_1khz (+9.9 to +11.5); fault afb_inputs_swapped (Av's inputs exchanged in ldo_core) drives pm_afb negative and is caught
   * - R2
     - more current into VOUT at no load than the divider sinks
     - high
     - return sink of 26.1 uA against gm4's 22.6 uA at tt; Mp at L 0.25. At ss_hot gm4 carries 0.5 uA more than its sink and Mp idles at 3.2 uA, the divider's current less that excess, so the loop still holds VOUT through N1 (schematic operating point)
     - function bench prints vin_minus_vg_idle_v (0.39-0.82 V); margin script fails off 1.4 V
   * - R3
     - X without a DC level
     - high
     - Av a differential pair with an NMOS mirror load and Rv from X to the diode; X at 0.65-0.75 V
     - loop bench prints x_v at every point
   * - R4
     - loop bench cannot break FB or show the inner loop
     - high
     - FB/FBI and SNS/SNSI breaks in ldo_core
     - rows pm, pm_afb, gm; met at four corners
   * - R5
     - N1's wire between drawn cells counted as zero
     - medium
     - ldo_core keeps its wire estimates
     - ``make crossings`` (+20 fF on N1): pm and pm_afb move by under 2.5 deg at ss_hot and ff_hot (schematic)
   * - R6
     - headroom at ss_cold, 1.65 V
     - high
     - stacks budgeted at ss_cold
     - loadreg row at four corners (below 0.002 %); ``make headroom`` not rerun
   * - R7
     - wake overshoot, PGOOD by count
     - high
     - soft start; PGOOD after 19 cycles
     - wake_peak row (1.40-1.44 V); pgood_valid row (margin 12 us or more)
   * - R8
     - Mp leakage and a floating VOUT in sleep
     - high
     - Mp at L 0.25, NMOS pull-down on VOUT
     - shutdown row, 0.0009-0.0015 uA
   * - R9
     - sleep current leaves out the clocked logic
     - medium
     - gate-level sequencer in iq and shutdown, clock gated by EN
     - shutdown bench prints clock_share_na (under 0.08 nA)
   * - R10
     - triode Mp breaks the cancellation at 10 mA
     - medium
     - Mp W 2000, L 0.25, saturated at ss_cold
     - loop at 3 and 10 mA, both caps, four corners
   * - R11
     - 4 uA of gm4 cannot damp the light-load pair
     - high
     - gm4 0.38 mS (24 uA), Miller capacitor Cf beside Cgd
     - pm_afb at 0 and 50 uA: 54 deg or more
   * - R12
     - worst margin at ss and 1.95 V
     - medium
     - rows at both supply ends
     - locked rows at vdd 1.65 and 1.95
   * - S1
     - fixed gm4 damps only light load
     - medium
     - Cf makes VG to VOUT a Miller integrator above a few MHz
     - pm_afb at 500 uA, 100 pF: 45.3 deg worst (ss_cold, 1.95 V)
   * - S2
     - PGOOD before a loaded output is valid
     - medium
     - PGOOD count from the slowest loaded wake
     - pgood_valid row
   * - S3
     - slew path oscillation unseen
     - medium
     - settling check of both copies
     - step bench settle_swing_mv
   * - S4
     - a dead main loop reports 180 deg
     - high
     - margin script fails without a main-loop crossing
     - tests/margin_test.tcl
   * - L1
     - Av of 1.7 forces gm1 to 0.1 uS
     - high
     - Av near 10 on SNSI against VREF, gm1 near 3 uS
     - step rows (96-128 mV undershoot), accuracy row (1.5-1.7 %, 3 sigma)
   * - L2
     - VG cannot be pulled up fast
     - high
     - fixed pull-up plus a proportional boost of up to 5 uA
     - overshoot row, 64-89 mV; step prints vg_rise_ns
   * - L3
     - 10 pF copy rings, no bench sees it
     - high
     - step bench counts turns of 20 mV in both copies; slew path at 300 kOhm
     - step bench, ring counts 3 or fewer at four corners
   * - L4
     - no-load wake overshoot to 1.92 V
     - high
     - kick into FB from AMP_EN until after the clamp lets go
     - wake_peak row
   * - L5
     - quiescent current without margin
     - medium
     - stage 2 at 1.5 uA, no VG diode
     - iq row, 55.5 uA at tt (budget 47 uA not met)
   * - L6
     - review table in the wrong place
     - low
     - this file
     - this file
   * - L7
     - main job takes 10 minutes
     - low
     - function bench ramps in 50 us
     - function row; function_typ open in signoff/pending
   * - V1
     - divider tap delays the inner loop
     - high
     - MIM of 0.3 pF across R1, slightly above cancellation to give a lead
     - pm_afb at 0.1 mA, 10 pF; counted in the 1.85 pF total
   * - V2
     - Av's pole budgeted at light load
     - high
     - mirror-loaded Av doubles its pole
     - ``make pz`` record; pm_afb at 10 mA, 10 pF
   * - V3
     - a VG diode makes stage 2 and gm4 follow the load
     - high
     - no VG diode; VG's conductance replaced by Cf
     - loop and step at 10 mA, 10 pF
   * - V4
     - holding gm4 off keeps the wake overshoot
     - high
     - FB held above VREF from AMP_EN
     - wake_peak row
   * - V5
     - Av and gm4 need more current than budgeted
     - medium
     - accepted: Iq 55.5 uA against the 60 uA limit; since cut to 53.4 uA by a smaller return sink (M1)
     - iq row; ``make iq-breakdown``
   * - M1
     - light load has no margin: VOUT dips 1.64 % at the start of the ramp from no load (tt); pm_afb 45.3 deg, pm 56.5 deg
     - high
     - Cm 112 fF and Cf 1.31 pF, with the divider MIM and Ca resized since (B1); gm4's return sink cut by 2.2 uA. Raising stage 2's gain, a class-AB pull-down on VG and a more sensitive slew path were tried for the ramp and recorded in doc/design_failures.md (Light load)
     - loop, 80 points, four corners: pm 61.5 deg (ff_hot, 0 mA, 100 pF, 1.65 V), pm_afb 51.1 deg (ss_hot, 0 mA, 10 pF, 1.95 V), held by the row pm_afb_margin (50 deg); iq 53.4 uA. function_typ -1.78 % at tt, open and listed in signoff/pending
   * - M2
     - N1 is driven 0.45 V past VIN for about 1.5 us on every wake, forward-biasing the drain-well junctions of its PMOS devices
     - high
     - Av and the soft start's kick into FB start with BIAS_EN, so X is high while the amplifier still clamps N1 to VIN
     - row rail_excursion (0.3 V, every corner, both supply ends, 0 and 1 mA): the wake bench's worst excursion of N1, X, VG, FB and VOUT, EN low again included; 0.044 V or less (0.41-0.47 V before the fix). Done
   * - M3
     - the datasheet's PSR and line curves come from the model, whose supply path is wrong (43.5 dB against 24.6 dB at 100 kHz, 10 mA)
     - medium
     - psr and line benches on the extracted core, records at the four corners (``make supply-records``); the datasheet's curves from the transistors with the model beside them (T6)
     - psr and line benches; rows model_psr and model_line. Done
   * - M4
     - the crossings ran on schematics, after the cells were drawn
     - medium
     - records/ldo_records.toml lists the three layouts, as signoff/ldo.toml does
     - ``make crossings`` of 2026-12-24 on the extracted cells (README, Crossings): every locked row met at every crossing; least pm_afb 46.5 deg and pm 58.1 deg at ff_cold (100 pF, 100 uA and 0 mA), under the project's own 50 and 60 deg, which hold at the four locked corners only. Done
   * - M5
     - the README has no results table
     - low
     - a table of the headline rows near the README's top, copied from the datasheet's run; the full table stays in the datasheet
     - the README. Done
   * - M6
     - bench files open with a summary of their steps; ldo_afb's comment on the return sink does not match its devices
     - low
     - every bench opens with its title line alone, hazards kept as short comments in the body; ldo_afb's comments give the sink as 19.5 units, 26.1 uA against gm4's 22.6 uA at tt
     - reading. Done
   * - M7
     - the three layout scripts repeat their drawing helpers; 447 lines of Tcl write the sequencer's SPICE netlist
     - low
     - layout/primitives.tcl holds the drawing primitives that the three scripts source; flow/seq_netlist.tcl declares the kit cells to Yosys in their SPICE port order, with the bulk pins tied to the rails, and writes the netlist with write_spice
     - KLayout XOR of the three GDS before and after: no difference on any layer; signoff run of ldo_erramp, ldo_afb and ldo_sre: SIGNOFF PASS, the ldo_sre fault refused by LVS. The new netlist is the old one's graph; shutdown at tt 0.0013525 uA (27 C) and 0.0098036 uA (105 C) against 0.0013526 and 0.0098037 uA before; iq at tt 55.6047 uA with PGOOD at 26.506 us, as before; seq_reset 0 unknowns; fault count_not_cleared in a copy: the flow rebuilds the routed netlist, the writer turns it into 63 cells and seq_reset gives 264 unknowns (caught); tests/seq_netlist_test.tcl. Done
   * - T1
     - a PMOS input pair on the bandgap's emitters has no tail headroom at ss_cold, 1.65 V (VBE 0.76-0.85 V plus 0.78-1.02 V of Vsg)
     - high
     - a low-threshold NMOS pair (16/4) on the emitters, checked at ss_hot; the PMOS pair on taps of R2 was tried first and dropped (its tap poles left no phase margin and its output mirrors gave 7.8 % of spread, Design failures, Reference)
     - ``make headroom`` at ss_cold and ss_hot: least Vds - Vdsat 0.12 V (input pair, ss_cold) and 0.093 V (tail, ss_hot); ref_line, ref_start and ref_trimmed rows at every corner. Done
   * - T2
     - a start-up that lets go once some current flows leaves about half of the mismatch samples at VBG near zero
     - high
     - a detector compares VBG with a tap of R2 at 0.42 of VBE and pulls the gate line down until VBG passes it; its pair was widened to W/L 8/1 after a 2/2 pair failed to decide at -40 C (half-on in the started state, and a relaxation in the macro at ss_cold, 1.95 V)
     - ref_start row, 30 mismatch samples at every corner: every one of the 120 samples starts, met at tt, ss_hot and ff_hot, 23 of 30 over 3 us at ss_cold in CI (pending); the trim bench finds the started state in all 120 sample-corners. Open at ss_cold
   * - T3
     - the small PNP's curvature alone gives about 33 ppm/C against the 30 ppm/C box
     - high
     - W3p40L3p40 units, 1 + 8, one instance a unit, drawn as a 5 x 5 array with sixteen dummies; R2/R1 = 139/13 units, within 0.36 % of the best ratio
     - ref_tempco row (tt, both supply ends); the planted fault ref_pnp_one_short (one against seven) fails it. Done
   * - T4
     - 32 trim codes of 0.25 % reach +-3.9 %, short of the 5.8-7.2 % untrimmed spread
     - high
     - six bits on R3 at its VSS end, nominal steps of 0.17-0.23 %, range -6.9 to +6.7 %: the untrimmed 3-sigma spread of VBG (5.3 %) in root-sum-square with the regulator's 1.65 %, plus a step, needs 5.8 %. With mismatch the step at the chosen code reaches 0.31 % in some samples (trim bench, step_pct)
     - the trim search prints each sample's untrimmed parts (ref_err_pct, core_err_pct); ref_trimmed rows at every corner. Done
   * - T5
     - a code chosen on VBG leaves VOUT +1.65 % at ss_cold for a sample at the error amplifier's +3 sigma
     - high
     - the trim search (benches/trim.tcl) closes ldo_core at 1 mA on ldo_ref, picks the code on VOUT at 27 C by bisection with a check of the neighbouring codes, about 9 operating points a sample, and holds it at -40 and 105 C
     - rows ref_trimmed, ref_trimmed_cold and ref_trimmed_hot (mean +- 3 sigma within +-1 % at 27, -40 and 105 C, 30 samples, every corner); tests/trim_test.tcl. Done
   * - T6
     - one fitted term cannot mend the model's supply path: its PSR reads 19 dB better at 100 kHz while its line step is twice worse
     - medium
     - the return ratio at 100 kHz agreed within 2.1 dB at every corner, so the loop was not the cause; N1, VG, X and the slew path's sense node now rest on VIN, and the supply coupling of the error amplifier and Av, with the first stage's slewing on each VIN edge, is fitted from block runs
     - rows model_psr (within 3 dB at 100 kHz, 0.1 and 10 mA) and model_line (within 20 %, both edges, 1 and 10 mA), every corner: at most 0.62 dB and -13.2 % (ss_cold) on the final loop. Done
   * - T7
     - a plain PMOS mirror in the reference may miss ref_line (0.05-0.27 %/V against 0.1 %/V)
     - medium
     - degenerated 8/4 sources of equal Vsd sensitivity; the miss at ss_cold (0.29 %/V) came from the second stage's sink, 14 % stronger than the tail, and was mended by splitting it into two units of the tail's 4/4
     - ref_line row at every corner: at most 0.044 %/V (ss_cold). Done
   * - T8
     - the VG target of 0.15 V in 50 ns needs 7-12 uA of net pull-down
     - medium
     - target relaxed to 0.1 us (4-6 uA). Twice stage 2's sink ratio cut the ramp's dip from 21.8 to 15.7 mV but took pm_afb to 18.6 deg (ss_cold, 500 uA, 100 pF, 1.95 V), so the target was not met within the pm_afb and iq rows
     - function_typ (open, -1.78 % at tt), pm_afb_margin and iq rows; Design failures, Light load
   * - B1
     - pm_afb 44.2 deg at ff, -40 C, 1.95 V, 130 uA, 100 pF; compensation 2.006 pF on the kit's model
     - low
     - divider MIM C1 10.8 um, Ca 12.2 um
     - rows pm_afb_cold (46.3 deg), comp_total (1.988 pF). Done
   * - B2
     - internal mode on the drawn ldo_ref: VOUT unsettled at PGOOD, overshoot above 1.47 V; loop breaks and BIAS_EN's first delay misdescribed
     - medium
     - datasheet and README narrowed; pin mode until the layout is repaired
     - open in signoff/pending (ldo_ref-extracted)
   * - refuted
     - Mp was said to leak most at fs, which no bench runs
     - none
     - none needed: single-device runs give ff as the worst (3.1 uA against 0.59 uA at fs, W 1000, L 0.15, 1.95 V, 27 C)
     - ``make crossings`` runs shutdown at fs and sf, 1.95 V, 27 C: 0.0106 and 0.0026 uA in its run of 2026-12-24, with ldo_ref and the routed sequencer in the macro
