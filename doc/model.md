# tahr_ldo behavioural model

The model is one Verilog-A module, `tahr_ldo` in model/tahr_ldo.va, that follows the
small-signal description of the active-feedback regulator in "A Novel Frequency Compensation
Scheme for On-Chip Low-Dropout Voltage Regulators" (sections III-A and III-B), with the
large-signal limits that a load step reaches. It is continuous in time, so OpenVAF compiles it
as written. `make model` (part of `make build`) writes build/model/tahr_ldo.osdi, and
signoff/ldo.toml loads it into every ngspice run through its `[spice] osdi` key. For a deck of
your own, put `osdi build/model/tahr_ldo.osdi` in your .spiceinit, or `pre_osdi` in the
deck's control section.

## Ports

| port | meaning |
|---|---|
| VIN, VSS | supply and ground |
| VOUT | regulated output |
| VREF | reference, 0.5 V |
| BIAS_EN, AMP_EN, PASS_EN | enables at VIN logic levels, as the sequencer drives them |
| FB, N1, X, VG | divider tap, first-stage output, Av's output and pass gate, for probing |

Connect FB, N1, X and VG to nets of their own. The model holds every one of them at DC.

## Equations

The divider is R1/R2 (total `rdiv`, tap ratio `beta`) with `cff` across the top resistor and
`cfb` from FB to ground.

The first stage drives N1 with gm1 (FB - VREF), saturating at its tail current (`i1_up`,
`i1_down`), into R1 and C1 about N1's rest level `vn1`. The reference is multiplied by the
soft-start state, so VOUT ramps up after PASS_EN.

N1, VG and the sense node of the slew path rest on levels taken from VIN, as in the
transistors, where PMOS loads, mirrors and gates tie them to VIN. Each rest level holds
at `vin_fit`, where it was fitted, and moves by a share of VIN's excursion from it: N1's
by `k1`, VG's by `kvg` and the sense node's by one. X rests on Av's NMOS mirror and moves
by `kx` only. Of N1's capacitance C1, the part `c1_vin` sits on VIN and the rest on
ground. gm1 moves with VIN's level by `kv1` per volt and with VIN's slope by
`kr1` per V/s, lagged by `t_r1`, because the first stage's bias nodes trail a moving VIN.
Its share of a 0.3 V/us edge is about 9 % at tt, larger on a rising edge than gm1's static
value and smaller on a falling one, which is why the line step dips more than it rises.

The class-AB second stage drives VG from its input device on VIN, so its swing is taken
from VIN - N1 against its rest value `vin_fit - vn1`. On the pull-up side it saturates at
`i2_up` with slope gm2. On the pull-down side its sink grows along the device law (below)
from its rest current `i2`, so its pull-down current is unbounded in the way the
transistor's is. R2 loads VG.

The pass device Mp carries I = is3 ln²(1 + exp((Vsg - vt3)/(2 nut3))), an EKV interpolation
from weak to strong inversion, scaled by its output resistance `ro` about the fitted
drain-source voltage, and by a soft knee near zero Vsd. Its gate carries Cg to VIN, which
moves with Mp's current from `cg_light` to `cg_heavy`, and `cgd` to VOUT (Mp's own Cgd and
the Miller capacitor).

Av is a transconductance gv = av/rv from FB - VREF into X, saturating where X meets the ends
of its range (`x_low`, `x_high`), into rv and X's own capacitance. That capacitance is set so
that, with Cm to a still N1, the pole falls at `av_pole`. Cm couples X into N1.

gm4 sources the device law's current (is4, vt4, nut4, gated by VIN - N1) into VOUT, in phase
with N1 → VG → VOUT, and a fixed sink `i4_return` takes its DC current back. `g4_vin` adds
the part of that current that follows VIN with N1 held (gm4's output conductance and the
sink's bias).

The slew path senses VOUT through Ca into Ra, and M14's pull-down on VG grows exponentially
with the sensed drop: `i_sre` at `drop_sre`, tenfold every `v_sre × ln 10`, up to about
`i_sre_max`. Ra returns to a level that follows VIN, so VIN rising faster than Ra·Ca
allows is sensed as a drop too.

BIAS_EN starts a bias state with time constant `t_bias`. AMP_EN then enables both amplifiers,
Av, gm4 and the slew path, and PASS_EN the pass gate and the soft start (`t_soft`). While
PASS_EN is low, VG is clamped to VIN through `r_clamp` and VOUT is pulled down through
`r_pulldown`.

## Parameters and the block simulations that give them

The model bench (`signoff sim signoff/ldo.toml model --corner C`) runs benches/model.tcl. It
first takes the core's operating points at 0.1 and 10 mA, then simulates each block with its
neighbours' nodes held at those levels, with the wire loads of spice/ldo_core.spice, and fits
the parameters (benches/model_fit.tcl). It writes them to tahr_ldo_fit.spice in the run
folder and prints them. The values below are from that bench at tt (ldo_bias and ldo_pass as
schematics, ldo_erramp, ldo_afb and ldo_sre as extracted layouts).

| parameter | tt | block simulation |
|---|---|---|
| rdiv, beta | 349 kOhm, 0.357 | ldo_pass, VOUT held, Mp off: the divider's current and tap |
| cff, cfb | 0.18 pF, 0.15 pF | ldo_pass, FB/VOUT at 10 MHz, plus the input capacitance of both amplifiers and the sense line |
| gm1 | 3.20 uS | ldo_erramp, N1 and VG held: N1's current against INP at 1 kHz |
| r1, c1 | 1.72 GOhm, 0.123 pF | ldo_erramp and ldo_afb, N1 driven: its admittance (C1 less the part through Cm) |
| i1_up, i1_down | 0.37 uA, 0.38 uA | ldo_erramp, INP swept 100 mV either way |
| vn1 | 0.815 V | ldo_core operating point at 0.1 mA |
| gm2, r2 | 20.2 uS, 4.6 MOhm | ldo_erramp: VG's current against N1 and against VG at 1 kHz |
| i2_up | 5.6 uA | ldo_erramp, N1 0.4 V above its rest |
| i2, is2, vt2, nut2 | 1.06 uA, 0.17 uA, 0.89 V, 19 mV | ldo_erramp, N1 0.2 and 0.4 V below its rest, with gm2 |
| i_light, i_heavy | 0.109 mA, 10.0 mA | ldo_pass gate sweep at the core's VG for 0.1 and 10 mA (Mp's current, divider included) |
| is3, vt3, nut3 | 8.5 mA, 1.01 V, 58 mV | gm3 at 0.1 mA (1.77 mS) and Vsg at both loads |
| ro | 285 Ohm | ldo_pass, VOUT swept at the heavy load |
| cg_light, cg_heavy, cgd | 1.76 pF, 2.78 pF, 1.55 pF | ldo_pass, VG driven at 1 MHz at both loads: its admittance and the current into VOUT |
| av, av_pole | 10.9, 6.7 MHz | ldo_afb, N1 and VOUT held: X against SNSI |
| cm | 0.107 pF | ldo_afb: N1's current against X at 1 kHz |
| rv | 170 kOhm | ldo_afb, N1 driven: X's response at 1 kHz over Cm |
| vx, x_low, x_high | 0.71 V, 0.07 V, 1.43 V | ldo_afb, SNSI swept 100 mV either way |
| is4, vt4, nut4 | 30 uA, 0.96 V, 43 mV | ldo_afb: gm4 (0.36 mS at 23 uA) and the current 0.3 V below N1's rest |
| i4_return | 28 uA | ldo_afb, N1 at VIN: what is left is the return sink |
| ca, ra | 0.32 pF, 1.20 MOhm | ldo_sre, VOUT driven: Ca, and the corner where VOUT's admittance turns resistive |
| vin_fit | 1.8 V | the corner's supply, at which every block was held |
| k1 | 1.08 | ldo_erramp, N1 and VG held, VIN driven: N1's current at 1 kHz times R1 |
| c1_vin | 0.114 pF | ldo_erramp and ldo_afb, N1 held, VIN driven: N1's current at 100 kHz, less what Cm carries from X |
| kvg | 0.24 | ldo_erramp, VIN driven: VG's current at 1 kHz with gm2's part removed, times R2 |
| kx | 0.016 | ldo_afb, N1 and VOUT held, VIN driven: X at 1 kHz |
| g4_vin | 1.8 uS | ldo_afb, VIN driven: VOUT's current at 1 kHz less gm4 |
| kv1, kr1, t_r1 | 0.195 /V, 0.29 us, 0.21 us | ldo_erramp, N1 and VG riding on VIN, VIN 1.65 → 1.95 → 1.65 V in 1 us edges: gm1 settled at both ends, at the end of each edge, and its settling after the rising edge |
| i_sre, drop_sre, v_sre, i_sre_max | 1 uA, 215 mV, 15 mV, 211 uA | ldo_sre, VOUT falling 0.4 V in 200 ns: M14's current against the sensed drop |

## Agreement with the transistors

The bench ends with the same step, 0.1 to 10 mA in 1 us into 100 pF, on the model and on
ldo_core, and prints undershoot_err_pct, the model's undershoot against the transistors'.
The specification allows 20 %.

| corner | transistors (mV) | model (mV) | error (%) |
|---|---|---|---|
| tt | 113.5 | 106.8 | -5.9 |
| ss_cold | 106.0 | 96.6 | -8.9 |
| ss_hot | 130.4 | 122.9 | -5.8 |
| ff_hot | 114.4 | 106.4 | -7.0 |

The bench then runs ldo_core and the model side by side on the supply. An .ac from VIN
gives VOUT/VIN at 100 kHz at 0.1 and 10 mA into 100 pF, and psr_err_db is the model's
figure less the transistors', the larger of the two. A line step, 1.65 → 1.95 → 1.65 V with
1 us edges at 1 and 10 mA into 100 pF, gives the peak deviation of VOUT after each edge,
signed as VOUT moves, and line_err_pct is the model's against the transistors' in percent,
the largest of the four. A figure of the wrong sign gives an error below -100 %. The rows
model_psr (-3 to 3 dB) and model_line (-20 to 20 %) are the project's own.

Each side's figures are printed too (core_psr_100k_light_db, model_line_down_heavy_mv and so
on), where light is 0.1 mA for the rejection and 1 mA for the line step, and heavy is 10 mA.
The bench also prints the return ratio of both loops broken together at the divider tap at
100 kHz (core_loop_100k_*_db, model_loop_100k_*_db). On the transistors it is taken across
a source between FB and FBI with SNS and SNSI joined to them. The model has one FB node, so
its FB is held by a large capacitor and driven, and a copy of the fitted divider on a
buffered VOUT gives the return. The two agree within 2.1 dB at every corner, so the loop was
never the cause of the model's old supply error: with N1 resting on ground, the model's N1
did not follow VIN and its stage 2 held VG without any help from the first stage, so its
rejection read 19 dB too good, and its line step twice too large through gm4 and stage 2.

| corner | undershoot, transistors / model (mV) | error (%) | PSR at 100 kHz, 10 mA, transistors / model (dB) | error (dB) | line step, 10 mA, rise and fall, transistors (mV) | model (mV) | error (%) |
|---|---|---|---|---|---|---|---|
| tt | 113.5 / 106.8 | -5.9 | -23.5 / -23.0 | +0.51 | +28.2, -37.3 | +30.7, -35.5 | +8.8 |
| ss_cold | 106.0 / 96.6 | -8.9 | -22.3 / -21.8 | +0.62 | +30.5, -45.6 | +33.2, -39.6 | -13.1 |
| ss_hot | 130.4 / 122.9 | -5.8 | -21.4 / -21.0 | +0.49 | +34.6, -43.6 | +37.7, -42.4 | +8.9 |
| ff_hot | 114.4 / 106.4 | -7.0 | -26.7 / -26.1 | +0.61 | +20.8, -26.3 | +22.7, -25.7 | +9.4 |

The errors are the worst over both loads (and both edges for the line step), which is
what the rows judge. The PSR at 0.1 mA differs from that at 10 mA by less than 0.1 dB. The
return ratio at 100 kHz is 43.1 dB on the transistors and 41.8 dB on the model at tt and
10 mA.

These come from `signoff sim signoff/ldo.toml model --corner tt,ss_cold,ss_hot,ff_hot -j 2`,
with the transistor core simulated from the schematics of ldo_bias and ldo_pass and the
extracted layouts of the three drawn cells. A corner takes about 40 s.

## Limits

The model follows Mp into its triode region only through the soft knee at low Vsd and its
fitted output resistance. Where the pass device runs out of drive, as with the planted fault
that drops a zero from Mp's width, the transistors' undershoot grows far beyond the model's.
The soft start is a first-order ramp of the reference, not the kick and replica of ldo_pass,
and the bias start-up is a first-order lag. Their time constants (`t_bias` 1 us, `t_soft`
3 us), the clamp (`r_clamp` 5 kOhm) and the pull-down (`r_pulldown` 4.7 kOhm) keep their
defaults, because no block simulation fits them yet, so the model's wake is not yet
compared with the transistors'. In the sequencer bench (`signoff sim signoff/ldo.toml
seq_bench`, model at its default parameters, 1 mA, 100 pF) VOUT rises about 3 us after
PASS_EN, peaks near 1.72 V and rings before it settles, where the transistors' wake peaks at
1.43 V at most (wake_peak row). Use the model's wake for the order of events and the settled
level at PGOOD, not for its peak. Noise is not modelled.

The supply path is fitted where its rows are judged. The VIN coupling of N1 is read at
100 kHz (it falls by about a third towards 1 MHz, where the folded cascode's inner nodes
turn it), and gm1's slope term at the 0.3 V/us of the line step, so supply edges much
faster than 1 us, or ripple above a few MHz, are outside what was compared. The real part
of the erramp's VIN coupling into N1 grows with frequency, and the model keeps only its
value at 1 kHz. At rest the model's VG conductance carries a small DC current that stage 2
makes up, so the model's VIN - N1 sits about 10 mV below the transistors'. The bench stops
with an error if N1's capacitance to VIN comes out larger than its whole capacitance,
because the model would then put a negative capacitance on N1.
