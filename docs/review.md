# Design review table

Every finding of the design review of the plan, and every case of the second
review, with the test or run that covers it in this project and its state.
Figures are from the schematic (no cell is drawn yet). A run named "signoff
loop" or similar is a bench of signoff/ldo.toml, run by `signoff run` in CI at
the four locked corners, or by `signoff sim signoff/ldo.toml BENCH --corner C`.

## First review (R1-R12)

| id | finding | test or run | state |
|---|---|---|---|
| R1 | feedforward gm4 of the wrong sign | signoff loop (main and active-feedback margins at 0 and 50 uA, 10 and 100 pF, both supply ends, four corners); loop prints av_1khz, Av's signed gain (positive: non-inverting); each cell states its paths' signs; `make ringdown` (benches/ringdown.sp): a 50 uA, 2 us load pulse at no load, 10 and 100 pF | run; Av +1.68 at tt, +1.28 to +1.82 over the corners; margins in the README's table; ring-down at tt: no ringing (0.2-0.4 mV peak to peak 5 us after the pulse) but 100 mV (100 pF) and 187-223 mV (10 pF) of overshoot when the pulse ends, the light-load speed limit of signoff/pending |
| R2 | more current into VOUT at no load than the divider sinks | signoff function prints vout_idle_v and vin_minus_vg_idle_v at no load; signoff loop fails at any operating point with VOUT off 1.4 V by more than 5 %; ldo_afb's return sink is fixed at 30 uA over gm4's 7.5 uA | run: at no load VOUT idles at 1.3997-1.4019 V with VIN - VG from 0.49 V (ff_hot) to 0.89 V (ss_cold), so VG is never pinned at VIN; at 10 mA gm4 outgrows its sink and the net is a 0.15 mA source into the load, stated in the cell |
| R3 | Av's output X has no DC level | signoff loop prints x_v (X at the operating point) and av_1khz at every corner, load and supply end | run: X at 0.25 V (tt), 0.10 V (ss_cold), 0.43 V (ss_hot), 0.41 V (ff_hot) at 0 mA, 1.65 V; Av is a PMOS pair on FB against a local level, with a res_high_po load; its small gain is the root of the open rows (docs/design-failures.md) |
| R4 | the loop bench can neither break FB nor show the inner loop | benches/loop.sp: double injection at FB/FBI (inner loop closed) and at SNS/SNSI (main loop open, FBI held); benches/margin.tcl with its tests (tests/margin_test.tcl) | covered; rows pm, pm_afb, gm run at every load, cap, supply end and corner |
| R5 | N1's wire between two drawn cells counts as zero | ldo_core keeps wire estimates on N1, VG, VOUT, FB and SNS; the loop run with +20 fF on N1 at ss_hot 10 mA 100 pF and ff_hot 0 mA 10 pF | estimates in place; the +20 fF crossing is not run yet (signoff/pending, crossings) |
| R6 | headroom at ss_cold, 1.65 V | `make headroom`: benches/headroom.sp at ss_cold, 1.65 V, 10 mA, printing Vds - Vdsat of every device that must stay saturated; signoff loadreg at ss_cold | run: least margin 73 mV (Mp), then gm4 111 mV, mirror 123 mV, cascode 130 mV |
| R7 | wake overshoot, PGOOD by count | designed soft start in ldo_pass; signoff function (no load until PGOOD, every corner) prints vout_peak_v; signoff wake at both supply ends prints vout_peak_v and gives no figure if VOUT is outside 2 % at or after PGOOD | no-load peaks 1.408-1.413 V at tt, ss_cold and ss_hot; open at ff_hot (1.92 V at no load, 1.52 V at 1 mA and 1.65 V), listed in signoff/pending |
| R8 | sleep: Mp leakage and a floating VOUT | Mp at L 0.25 um; NMOS pull-down on VOUT; signoff shutdown at every corner at 1.95 V, 27 C and 105 C, printing vout_sleep_mv | run: 0.0015 uA worst at 27 C (ff_hot), VOUT below 0.02 mV in sleep; fs and sf crossings are not run yet (signoff/pending, crossings) |
| R9 | sleep current leaves out the clocked logic | iq and shutdown run the gate-level sequencer at transistor level; shutdown averages with the clock running and after it stops and prints clock_share_na | run; the planned clock input cell missed 20 nA (90-150 nA), so CLK enters through an and2_1 gated by EN; clock_share_na is 0.002-0.072 nA over the corners at 27 and 105 C |
| R10 | triode Mp breaks the eq. 10 cancellation at 10 mA | Mp W 2000 um, L 0.25 um: gm·ro = 17 at 10 mA, 1.65 V, ss_cold (saturated, headroom 73 mV); signoff loop at 3 and 10 mA, both caps, ss_cold and ss_hot | run |
| R11 | 4 uA of gm4 cannot damp the light-load pole pair | signoff loop at 0 and 50 uA, 100 pF, ff_hot and ss_hot | run; gm4 is 7.5 uA (0.13 mS) at no load, and the damping comes from VG's resistor and its diode scaled from Mp |
| R12 | worst overshoot and margin at ss and 1.95 V | locked rows pm, pm_afb, gm, undershoot, overshoot and wake at both supply ends | run at both ends; the ss crossings at 1.95 V are recorded outside CI (signoff/pending, crossings) |

## Second review (cases S1-S4)

| id | case | test or run | state |
|---|---|---|---|
| S1 | a fixed 16 uA gm4 damps the active-feedback loop only at light load; pm_afb at 500 uA, 100 pF below 10 deg | diode scaled Mp/200 on VG (its conductance follows gm3) with a resistor pull-up; signoff loop, pm_afb at every load and cap | fixed for the case as stated: pm_afb at 500 uA, 100 pF is 66 deg or more at every corner and supply end (57.7 deg worst at 100 pF); at 10 pF the light-load points stay under 45 deg at ss_cold and ss_hot, 1.95 V (33.1 deg worst), open in signoff/pending |
| S2 | PGOOD timed from an unloaded wake can rise before a loaded output is valid | signoff wake prints pgood_margin_us (PGOOD after VOUT's last instant outside 2 %) and gives no t_settle_us when VOUT is outside 2 % at or after PGOOD; the project's own row pgood_valid holds the margin at or above 0 at 1 and 10 mA, both supply ends, every corner | fixed: with 12 cycles VOUT at 10 mA was still 2-3 % low at PGOOD (tt), and at ss_hot, 1.65 V it settles 23.5 us after EN; the PGOOD count is now 19 cycles (PGOOD 25.5 us after EN) |
| S3 | no bench can see the slew path oscillate after a load step | signoff step runs 10 pF beside 100 pF at both supply ends and gives no figure unless VOUT stays within 5 mV over the last 5 us of each hold (settle_swing_mv) | covered; settle_swing_mv at most 0.11 mV at the four corners and both supply ends |
| S4 | a dead main loop reports 180 degrees and passes | benches/margin.tcl fails without a main-loop unity crossing, with a loop gain below 1 or positive feedback at the lowest frequency, or with VOUT off 1.4 V at the operating point; 180 only for the active-feedback loop; tests/margin_test.tcl | fixed; it found a false operating point at 3-10 mA during design |
