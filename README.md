# tahr_ldo

tahr_ldo is a capacitor-less low-dropout regulator, a hard macro on SKY130
(sky130A). It delivers 1.4 V and up to 10 mA to a power-gated sensing domain
from a 1.65 to 1.95 V input over -40 to 105 C, into 10 to 100 pF. It is
compensated by active feedback: a small non-inverting gain stage drives a
Miller capacitor of tens of femtofarads into the first stage's output, and a
feedforward PMOS from that node into VOUT places a zero on the pass gate's
pole (after "A Novel Frequency Compensation Scheme for On-Chip Low-Dropout
Voltage Regulators", sections III-A and III-B). A capacitively coupled
pull-down speeds the pass gate on load steps. It sleeps under 1 uA, and a
clocked sequencer wakes it in order: bias, amplifiers, pass device, then
power-good. Its 0.5 V reference comes from the VREF pin or, with REF_SEL
high, from the on-chip bandgap ldo_ref, trimmed by a six-bit code.

```
                  ldo_erramp                         ldo_pass
 VREF -> INN +----------------------------+ VG +--------------------+
             | folded cascode -N1-> CS    |--->| Mp (VIN -> VOUT)   |--+--> VOUT
   FB -> INP +-------------^--------------+ ^  | R1/R2 -> FB, clamp |  |
                           | N1             |  +--------------------+  |
      ldo_afb:  Cm <- X <- Av <- VOUT       |                          |
                gm4 (gate N1) -> VOUT ------+--------------------------|
      ldo_sre:  M14 pulls VG <- CS <- Ca <- VOUT ----------------------+
      ldo_bias: beta multiplier, start-up, power-down -> 1 uA sinks
      ldo_seq:  EN, CLK -> bias_en, amp_en, pass_en, PGOOD; REF_SEL, TRIM -> ref_en, code
      ldo_ref:  bandgap (ref_en, code) -> VBG --+
                                                 ldo_refsel (ref_en) -> core's VREF
      VREF pin ----------------------------------+
```

## Results

The headline rows below come from the full `signoff run signoff/ldo.toml` in
a clean clone of commit 08fa545 on 2026-12-24 (SIGNOFF OPEN: every row met
but function_typ and ref_start, which are listed in signoff/pending, and every planted fault caught), as the
[datasheet](doc/datasheet.md) gives them under Electrical characteristics.
Extracted means the extracted layouts of ldo_erramp, ldo_afb and ldo_sre with
the schematics of ldo_bias, ldo_pass, ldo_ref and ldo_refsel. The datasheet holds every row with its
run, and the ports, operating conditions, wake sequence, curves and application
notes. `signoff run` leaves the full table in build/signoff/ldo/spec/table.md.

| row | limit | worst | corner | source |
|---|---|---|---|---|
| function | -2.5 to 2.5 % | -2.26 % | ss_hot | extracted |
| function_typ | -1 to 1 % | -1.78 % (not met) | tt | extracted |
| iq | <= 60 uA | 53.4 uA | tt | extracted, routed sequencer |
| shutdown | <= 1 uA | 0.0045 uA | ff_hot | extracted, routed sequencer |
| pm | >= 45 deg | 61.5 deg | ff_hot, 0 mA, 100 pF, 1.65 V | extracted; broken at the error amplifier's input (FBI), Av still sensing the divider tap |
| pm_afb | >= 45 deg | 51.1 deg | ss_hot, 0 mA, 10 pF, 1.95 V | extracted; broken at Av's input with the main loop held open at FBI (with the main loop closed, that break gives a lower margin at light load into 100 pF) |
| gm | >= 10 dB | 14.8 dB | ff_hot, 50 uA, 100 pF, 1.65 V | extracted |
| undershoot | <= 200 mV | 131 mV | ss_hot, 1.65 V | extracted |
| overshoot | <= 200 mV | 92 mV | ss_cold, 1.65 V | extracted |
| loadreg | -1 to 1 % | -0.0015 % | ff_hot | extracted |
| accuracy | +-2.5 % | 1.65 % | ss_cold | extracted |
| wake | <= 20 us | 11.4 us | ss_hot, 1.65 V | extracted |
| startup | <= 3 us | 1.18 us | ss_cold | schematic (ldo_bias) |
| model | -20 to 20 % | -8.9 % | ss_cold | model against extracted core |
| seq_setup | >= 0 ns | 996.4 ns | slow Liberty | routed, extracted |
| seq_hold | >= 0 ns | 0.194 ns | fast Liberty | routed, extracted |
| pm_afb_margin (own) | >= 50 deg | 51.1 deg | ss_hot, 0 mA, 10 pF, 1.95 V | extracted |
| pm_afb_cold (own) | >= 45 deg | 46.3 deg | ff, low passives, -40 C, 130 uA, 100 pF, 1.95 V | extracted |
| comp_total (own) | <= 2 pF | 1.988 pF | typical passives | kit's MIM model, sizes from the extracted ldo_afb and ldo_sre and the schematic ldo_pass |
| rail_excursion (own) | <= 0.3 V | 0.044 V | ss_hot, no load, 1.65 V | extracted |
| ref_trimmed_hot (own) | -1 to 1 %, mean +- 3 sigma | -0.94 % | ff_hot, 105 C | extracted core, schematic ldo_ref; fails at ff_hot with the drawn ldo_ref |
| ref_start (own) | <= 3 us | 4.49 us (not met) | ss_cold, sample 20 | schematic ldo_ref |
| ref_tempco (own) | <= 30 ppm/C | 23.5 ppm/C | tt, 1.95 V | schematic ldo_ref |
| wake_int (own) | <= 20 us | 11.4 us | ss_hot, 1.65 V | extracted core, schematic ldo_ref; fails with the drawn ldo_ref |
| iq_int (own) | <= 60 uA | 56.9 uA | tt | extracted core, schematic ldo_ref, sequencer logic in d_cosim |

With the drawn ldo_ref the internal mode fails: at tt, -40 C, 1.95 V VOUT has
not settled when PGOOD is asserted and overshoots far above 1.47 V, at the
cold corners at 1.65 V VOUT overshoots above 1.47 V, and ref_trimmed_hot fails
at ff_hot. The internal-mode rows hold on ldo_ref's schematic alone; until the
layout is repaired, use the pin mode.

The pm rows take 0, 50 and 500 uA, 3 and 10 mA. Between 70 and 200 uA into
100 pF, where Mp's weak-inversion pole nears the active-feedback loop's
crossing, pm_afb is at least 51.6 deg at the four locked corners (ff_hot,
200 uA, 1.95 V; `signoff sim signoff/ldo.toml loop --corner
tt,ss_cold,ss_hot,ff_hot --at iload=70u,100u,130u,200u --at cload=100p --at
vdd=1.65,1.95` on 2026-12-24), and pm_afb_cold holds the same loads at ff,
-40 C.

The sequencer's slack is timed by `make seq-flow` (OpenROAD-flow-scripts,
sky130hd, 2 cores, about 3 minutes) on the routed, extracted design at both
Liberty corners in one session, and the seq_flow bench reads it
(flow/seq_final.tcl writes each corner's worst slack). The least hold slack is
on the synchroniser's second flop.

Compensation totals 1.988 pF on the kit's MIM model at typical passives, its
area term and the 0.15 um that it adds to each side (row comp_total): Cm
117 fF, the Miller capacitor Cf beside Mp's gate-drain 1326 fF, the divider's
C1 240 fF and the slew path's Ca 305 fF.

Quiescent current by block, `make iq-breakdown` at tt, 1.8 V, no load, from
the extracted drawn cells (the iq bench, with the routed sequencer, gives
53.4 uA):

| block | uA |
|---|---|
| bias | 2.1 |
| error amplifier | 9.4 |
| active feedback (Av 8 uA, gm4 and its return sink) | 36.4 |
| slew path | 1.3 |
| divider | 4.0 |
| total | 53.2 |

At the schematic's operating point gm4 carries 22.6 uA and its return sink
26.1 uA, so Mp idles at 7.5 uA, the difference plus the divider's 4 uA. The
on-chip reference of the second release adds up to 5 uA, within the 60 uA of
the whole macro.

## Use

You need ngspice 45 (with its XSPICE d_cosim and the Icarus shim), Icarus
Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh,
make, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

```
make          # builds the sequencer views, then runs the function bench at typical
make seq-flow # places and routes the sequencer (part of make build)
make test     # builds everything, runs the own tests, then signoff run on each configuration
```

`make` takes about three minutes, two of them in the sequencer's flow, and `make test` 36 minutes on the 8 AMD EPYC cores here for the run above, most of it the iq bench's one gate-level run (27 minutes). The specification's aim of 30 minutes for CI is not met on this machine; the run of 893c802, with the same figures, took 49 min 30 s on another machine's 8 cores of 2.0 GHz.

`.ci/run` installs the Debian packages it needs and calls `make test`. One
bench at one corner runs with `signoff sim signoff/ldo.toml BENCH --corner tt`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.65-1.95 V | input supply, also of the sequencer |
| VSS | supply | 0 V | ground |
| VOUT | output | 1.4 V | 0-10 mA into 10-100 pF; pulled to 0 V in sleep |
| VREF | input | 0.5 V | reference in pin mode, MOS gates only |
| CLK | input | VIN logic | 1 MHz; may run in sleep |
| EN | input | VIN logic | wake request, low = sleep; hold it low while VIN ramps |
| PGOOD | output | VIN logic | high once the wake sequence is done, low at once when EN falls |
| REF_SEL | input | VIN logic | high: on-chip reference ldo_ref; low: the VREF pin |
| TRIM5..TRIM0 | input | VIN logic | ldo_ref's trim code, TRIM5 the MSB, 100000 nominal; sampled with REF_SEL one CLK period after BIAS_EN |

The regulator has no current limit: a load above 10 mA or a short on VOUT is
outside its specification.

## Records outside CI

| command | what it records |
|---|---|
| `make headroom` | Vds - Vdsat of every device that must stay saturated, ss_cold, 1.65 V, 10 mA (least: a unit of Av's tail, 35 mV, then the first stage's tail 57 mV and Mp 69 mV), then ldo_ref at ss_cold and ss_hot (least: its input pair, 0.12 V at ss_cold, and its tail, 0.093 V at ss_hot) |
| `make ringdown` | no-load ring-down after a 50 uA pulse at 10 and 100 pF, every corner and both supply ends |
| `make wake-loaded` | wake into 10 mA at every corner and both supply ends (CI's pgood_valid row already covers 10 mA at every corner and both supply ends, and in the run above PGOOD came at least 14.1 us after VOUT had settled) |
| `make crossings` | step, loop and shutdown at the crossings of the specification's ranges beyond the locked corners (about 14 minutes) |
| `make iq-breakdown` | quiescent current of each block at tt, 1.8 V, 27 C, no load (a few seconds) |
| `make datasheet-plots` | the datasheet's curves and layout pictures in doc/plots (`make sheet-step`, `sheet-loop`, `sheet-wake`, `sheet-iq`, `sheet-psr`, `sheet-line`, `sheet-ref`, `sheet-layout` one at a time), needs gnuplot-nox and KLayout (about an hour, mostly sheet-iq) |
| `make supply-records` | the extracted core's supply rejection (0.1 and 10 mA, 10 and 100 pF) and line step (1 and 10 mA, 100 pF) at every corner, the datasheet's two tables (under a minute) |
| `make pz` | Av's pole against the inner loop's unity crossing, 10 mA, 10 pF, every corner and both supply ends (a few seconds) |
| `make model-psr` | the model's supply rejection at 0.1 and 10 mA, 10 and 100 pF (doc/plots/model_psr.png) |
| `make model-loadsteps` | the model's load steps from 0.1 mA to 1, 5 and 10 mA with edges of 100 ns, 1 us and 10 us, 10 and 100 pF (doc/plots/model_loadsteps.png) |
| `make model-linestep` | the model's line step from 1.65 to 1.95 V and back in 1 us, 1 and 10 mA, 100 pF (doc/plots/model_linestep.png) |

The records run from records/ldo_records.toml, a configuration of their own
outside signoff/, so that CI never runs them. It repeats the four locked
corners and adds the crossings. It lists the same layouts as signoff/ldo.toml,
so ldo_erramp, ldo_afb and ldo_sre are simulated from their extracted layouts
and ldo_bias, ldo_pass, ldo_ref and ldo_refsel from their schematics, and the targets build the
layouts first. Each target prints every figure of every run and fails when a
run fails.

### Crossings

`make crossings` runs the loop bench over the loads and capacitors of the pm
row with 100 and 200 uA added, and the step bench at both supply ends where
the corner leaves the supply free, with ldo_erramp, ldo_afb and ldo_sre from
their extracted layouts and ldo_bias and ldo_pass from their schematics, as in
sign-off. The table below is its run of 2026-12-24 (C1 240 fF, Ca 305 fF).
Every run gave its figures, and no step run rings past the step bench's limit
of three turns.

| corner | process, supply, temperature, passives | least pm_deg | least gm_db | least pm_afb_deg | worst undershoot, overshoot (100 pF) |
|---|---|---|---|---|---|
| ss_cold_hv | ss, 1.95 V, -40 C, high | 74.7 | 18.0 | 52.3 (100 pF, 200 uA) | 98.6, 82.8 mV |
| ss_hot_hv | ss, 1.95 V, 105 C, high | 72.9 | 21.0 | 51.1 (10 pF, 0 mA) | 123.6, 84.4 mV |
| ff_cold | ff, both ends, -40 C, low | 58.1 (100 pF, 0 mA, 1.65 V) | 11.6 (100 pF, 50 uA, 1.65 V) | 46.5 (100 pF, 100 uA, 1.95 V) | 95.7, 66.0 mV |
| ss_cold_rclow | ss, both ends, -40 C, low | 59.0 (100 pF, 0 mA, 1.65 V) | 12.8 (100 pF, 50 uA, 1.65 V) | 49.3 (100 pF, 200 uA, 1.95 V) | 98.7, 60.3 mV |
| ss_hot_rclow | ss, both ends, 105 C, low | 64.7 | 16.5 | 52.0 (10 pF, 0 mA, 1.95 V) | 122.2, 60.1 mV |
| ff_hot_rchigh | ff, both ends, 105 C, high | 70.9 | 18.8 | 54.2 (100 pF, 200 uA, 1.95 V) | 129.9, 112.3 mV |

Every crossing meets the locked rows (pm and pm_afb 45 deg, gm 10 dB, 200 mV).
The project's own 50 deg of pm_afb and the 60 deg of the stretch row hold at
the four locked corners only: fast and cold (ff_cold) gives 46.5 deg of pm_afb
and 58.1 deg of pm, and the low-passive slow corners give 59.0 deg of pm and
49.3 deg of pm_afb (ss_cold_rclow, 200 uA, 100 pF, 1.95 V). These points are
recorded here and not mended. The row pm_afb_cold holds ff_cold's loads from
70 to 200 uA into 100 pF at 1.95 V in CI. The shutdown current at 1.95 V,
27 C is 0.0106 uA at fs and 0.0026 uA at sf. With 20 fF more on N1 (the loop
bench's cn1_extra), the margins hardly move: at ss_hot, 10 mA, 100 pF pm goes
from 79.6 to 79.1 deg and pm_afb from 80.1 to 81.2 deg; at ff_hot, 0 mA, 10 pF
pm goes from 80.6 to 80.3 deg and pm_afb from 57.1 to 59.0 deg.

### Quiescent current by block

`make iq-breakdown` writes a copy of ldo_core with a supply pin for each leaf
cell (benches/split_supply.tcl), and benches/iq_blocks.sp feeds each from its
own source and senses each cell's VOUT pin. A cell's figure is what it takes
from VIN and VOUT together, so the pass cell's is its VIN current less what Mp
delivers, which at rest is the divider's.

| block | figure | tt, 1.8 V, 27 C |
|---|---|---|
| ldo_bias | iq_bias_ua | 2.10 uA |
| ldo_erramp | iq_erramp_ua | 9.43 uA |
| ldo_afb | iq_afb_ua (of which iq_afb_vout_ua from VOUT) | 36.35 uA (3.50 uA) |
| ldo_sre | iq_sre_ua | 1.32 uA |
| ldo_pass | iq_pass_ua | 4.01 uA |
| sum | iq_sum_ua | 53.21 uA |

### Inner-loop pole

benches/afb_pole.sp breaks the loops as the loop bench does and takes Av's
-3 dB frequency and the inner loop's unity crossing from an .ac run of 200
points a decade. ngspice's .pz was tried at tt, 1.65 V, 10 mA, 10 pF with both
loops closed and returned 484 of 603 poles in the right half plane, although
the step bench settles at that point, so no .pz figure is used.

The run below is `make pz` of 2026-12-24, with the drawn cells from their
extracted layouts, at 10 mA and 10 pF.

| corner | av_pole_hz, 1.65 V | fc_inner_hz, 1.65 V | av_pole_hz, 1.95 V | fc_inner_hz, 1.95 V | av_pole_over_fc, 1.95 V |
|---|---|---|---|---|---|
| tt | 9.90 MHz | 3.71 MHz | 10.07 MHz | 4.95 MHz | 2.03 |
| ss_cold | 8.33 MHz | 3.27 MHz | 8.54 MHz | 4.39 MHz | 1.95 |
| ss_hot | 8.42 MHz | 3.09 MHz | 8.55 MHz | 4.36 MHz | 1.96 |
| ff_hot | 12.09 MHz | 4.23 MHz | 12.27 MHz | 6.05 MHz | 2.03 |

### Model records

The model and its bench are described in doc/model.md. The three model targets
take their parameters from the model bench at tt (`make model-parameters`,
about 40 s, which simulates the blocks as CI does), then run the model alone
in build/records/model/ and draw their PNGs into doc/plots/ with gnuplot. The
PNGs in doc/plots/ are generated by these targets and committed with them.
Every figure below comes from the model with tt parameters at 1.8 V, not from
the transistors.

Supply rejection (VOUT/VIN):

| load, capacitance | 1 kHz | 100 kHz | 1 MHz | worst |
|---|---|---|---|---|
| 0.1 mA, 10 pF | -63.9 dB | -24.0 dB | -8.9 dB | -1.5 dB |
| 0.1 mA, 100 pF | -63.9 dB | -24.0 dB | -7.5 dB | -2.0 dB |
| 10 mA, 10 pF | -63.9 dB | -24.0 dB | -9.1 dB | +1.5 dB |
| 10 mA, 100 pF | -63.9 dB | -24.0 dB | -9.1 dB | +1.9 dB |

The model's stages rest on levels taken from VIN, as the transistors' do, and
its supply terms are fitted from block simulations at the corner. The model
bench compares its rejection at 100 kHz and its line step with the extracted
core's at every corner (rows model_psr and model_line, doc/model.md). The
datasheet's curves of both come from the extracted core, with the model's
beside them (`make sheet-psr`, `make sheet-line`).

Load steps from 0.1 mA and back, undershoot and overshoot in mV:

| step, edge | 10 pF | 100 pF |
|---|---|---|
| 1 mA, 100 ns | 86.6, 141.2 | 98.7, 110.2 |
| 1 mA, 1 us | 18.7, 17.4 | 24.5, 15.6 |
| 1 mA, 10 us | 2.8, 0.8 | 3.7, 0.8 |
| 5 mA, 100 ns | 236.5, 332.9 | 247.4, 259.2 |
| 5 mA, 1 us | 58.0, 82.7 | 69.8, 62.1 |
| 5 mA, 10 us | 12.2, 8.5 | 15.8, 8.0 |
| 10 mA, 100 ns | 276.3, 378.9 | 283.6, 352.8 |
| 10 mA, 1 us | 92.4, 135.6 | 104.2, 97.2 |
| 10 mA, 10 us | 19.9, 18.9 | 26.2, 16.8 |

Edges of 100 ns are ten times faster than the specification's 1 us, and steps
of 5 and 10 mA then exceed the 200 mV limits on the model.

The line step from 1.65 to 1.95 V in 1 us lifts VOUT by 27.3 mV at 1 mA and
27.4 mV at 10 mA, and the return dips it by 32.0 mV at both loads. The settled
output differs by 0.01 mV between the supply ends. The extracted core gives
+25.5 and -32.9 mV at 1 mA in the same step at tt.

### Plots

`make plot-step`, `make plot-wake` and `make plot-function` run their bench
with plot=1 at one corner (CORNER=tt unless given, both supply ends where the
rows use them) and write PNGs with gnuplot under build/plots/: VOUT, VG, N1 and
X in stacked panels for each copy and run, with PGOOD for wake and function,
and for the step also views from 0.5 us before each edge to 2.5 us after its
end. You need
gnuplot-nox. Plots are made from whatever the runs wrote, also when a row is
missed. plot-step takes about 30 s, plot-wake about 45 s and plot-function
about a minute.

## Files

| folder | contents |
|---|---|
| spice/ | leaf cells (ldo_bias, ldo_erramp, ldo_afb, ldo_sre, ldo_pass), ldo_core, tahr_ldo, the d_cosim view of the sequencer |
| rtl/ | the sequencer (SystemVerilog) and its make rules |
| flow/ | the sequencer's OpenROAD flow (config.mk, SDC, run script, corner report), the wrapper with its port cells (ldo_seq_wrap.v) and the script that writes the gate-level SPICE netlist through Yosys's write_spice |
| benches/ | ngspice decks, one a bench, the loop-margin and loop-gain scripts, the compensation total (comp_total.tcl, comp_sum.tcl), the plot and sweep scripts, the supply splitter, the sequencer bench with its checks, and the model bench with its fits, block decks (benches/model/) and records |
| signoff/ | ldo.toml, the locked limits, the pending list |
| records/ | the configuration of the records outside CI |
| tests/ | own tests; cases/ holds their inputs, faults/ the planted faults |
| model/ | the Verilog-A model (tahr_ldo.va) and its make rules |
| doc/ | datasheet and its plots (plots/, made by `make datasheet-plots` and the model's record targets), the model (model.md), review table (design_review.rst), design failures |
| layout/ | Magic Tcl scripts of the drawn cells, the drawing primitives they share (primitives.tcl), the KLayout picture script |
