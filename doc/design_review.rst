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
     - return sink of 28.5 uA against gm4's 24 uA; Mp at L 0.25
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
     - accepted: Iq 55.5 uA against the 60 uA limit
     - iq row; ``make iq-breakdown``
