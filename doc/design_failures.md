# Design failures

Each entry is a design that failed in simulation, with its cause and the fix
that was kept. Figures are from the schematic.

## Bias

### Start-up pull-up as one long PMOS
A single 0.42/50 um pull-up stopped ngspice with "could not find a valid
modelname": the kit's pfet_01v8 bins end at L = 20 um. A single 0.42/20 um
device then drew 167 nA at ff_hot once the reference ran (43 nA at tt),
because its gate sits on VBN (about 0.65 V) and it still sees 1.3 V of Vsg at
1.95 V. Three 0.42/20 um devices in series draw 51 nA at ff_hot and 13 nA at
tt.

### Longer mirror units for the sinks' output resistance
Units of W/L 4/8 in place of 2/4 cut the sinks' output conductance by only
25 % (the drain conductance is set mostly by DIBL at these lengths) and
stretched the start-up to 4.9 us at tt and 7.5 us at ff_hot, above the 3 us
limit, because the doubled gate area on VBN charges from a 1 uA reference.
The 2/4 units were kept (21 MOhm at tt).

### Reference current mismatch
With a beta-multiplier ratio K = 4 the reference current had a sigma of
9.6 % of its mean over 12 mismatch seeds at tt: a Delta-Vgs of 65 mV is small
against the threshold mismatch of the 2/4 units and the PMOS mirror. K = 8,
as eight repeated units with the resistor raised from 200 to 280 squares,
gives 7.8 % with an unchanged start-up (1.18 us at ss_cold). A four times
larger PMOS mirror on top gave 5.9 % but a 2.94 us start-up at ss_cold, too
close to the limit.

### Start-up read as slow at 1.95 V and -40 C
At ngspice's default reltol (1e-3) the start-up bench read 4.67 us (ss) and
7.50 us (ff) at 1.95 V, -40 C: the probe current crept by 40 % over 6 us while
every node voltage held still to 0.1 mV, an integration error rather than a
settling of the circuit. At reltol 1e-4, the option that signoff/ldo.toml
sets for every run, the same cases give 0.71 and 0.49 us. The bench depends
on that option.

## Pass device and soft start

### Soft start by releasing the gate clamp alone
With the clamp's gate ramped over about 2 us by a current-starved inverter,
VOUT still rose from 10 to 90 % in 36 ns at no load (19 ns at 1 mA) into
100 pF at tt against a 15 uA stand-in of stage 2. Once the clamp's current
falls below the stage-2 sink, VG slews at I/C (15 uA into 2 to 3 pF) whatever
the ramp does. The fix keeps the clamp's release (about 1.5 us, so that N1
leaves its rail first) and adds a current into FB that a slower ramp turns
off: while it flows FB sits above VREF, and the closed loop brings VOUT up as
the current decays.

### Soft-start ramp through two starving devices
Two starving devices in series made VOUT reach 98 % only 10.3 to 10.5 us
after the pass enable at ss_hot against a stand-in loop, too slow for the
wake budget of about 8 us between pass enable and VOUT within 2 %. One
0.42/20 um starving device into 1.6 pF gives 2.1 to 5.3 us over the four
corners.

### Wake overshoot of the first soft start
In the whole macro at tt, the first soft start let VOUT go from 0 to 1.27 V
in 0.2 us, peak at 1.755 V and ring for 4 us. Its current into FB falls from
the moment PASS_EN rises and crossed the 6 uA that holds VOUT at 0 about 1 us
later, before the clamp let go; by then N1 had wound past its operating point,
so VG fell at once and Mp charged VOUT at milliamperes. An ideal current into
FB, held and then ramped to zero over 2 or 4 us, still peaked at 1.76 V: VOUT
stays at 0 while N1 slews (0.2 to 0.4 V/us) across the dead zone between
VG = VIN and Mp's threshold, the loop is open there, and VOUT catches up in
one jump. No ramp timed from PASS_EN serves every corner. A replica of Mp
(1/40) now feeds FB through an envelope device, so the loop closes the moment
Mp conducts, and Mp's conduction (a 1/222 trigger on VG) starts the ramp that
closes the replica's path over a few us.

### Replica alone: a jump when N1 arrives before the clamp lets go
With the replica and no other help, ss_hot still peaked at 1.63 V: N1 reached
its operating level while the clamp held VG and wound below it, and N1
recovers at only 0.3 V/us once Mp conducts. A kick current into FB, gated by
the clamp's own ramp, lifts N1 while the clamp holds VG and fades with it,
and the pull-down on VOUT is held until the clamp lets go. Peaks are now
1.408 to 1.413 V at tt, ss_cold and ss_hot.

### Wake overshoot at ff_hot (open)
At ff_hot VOUT already rises before PASS_EN (0.06 V against the pull-down)
and peaks at 1.92 V about 1.5 us after it. Between AMP_EN and PASS_EN the
amplifier sees FB = 0 and winds N1 below its operating point (0.90 V against
1.16 V), gm4 sources into VOUT and the stage-2 mirror pulls VG against the
clamp. Larger or longer kicks did not help at ff_hot and pushed tt and
ss_cold past 16 us. N1 must be held near its operating level until PASS_EN,
or slew faster, which is a change of ldo_erramp or of ldo_afb's gm4.

### Wake at 10 mA settles late (open)
A wake into 140 Ohm (10 mA) at tt brings VOUT within 2 % only 18.0 us after
EN, after PGOOD (17.5 us in that run). Once the soft start hands FB back to
the divider, N1 moves from its no-load to its 10 mA level at 0.02 to 0.1 V/us
(small error on FB, small gm1). It is the same light-load speed limit as the
load steps.

### PGOOD before a loaded output was valid
With PGOOD 12 cycles after PASS_EN, a wake into 10 mA at tt had VOUT still
2 to 3 % low when PGOOD rose, and at ss_hot, 1.65 V VOUT entered the 2 % band
only 23.5 us after EN. The count had been set from an unloaded wake. The
wake bench now prints PGOOD's margin over VOUT's settling, a row of the
project's own holds it at 0 or more at 1 and 10 mA, and the count is 19
cycles (PGOOD 25.5 us after EN, 2.0 us after the slowest case).

## Regulation loop

### Feedforward device cancelled by its own return sink
The first ldo_afb mirrored the return sink from a replica of the stage-2
device gated by N1, so the sink followed N1 too. Its N1 to VOUT path (20 uA
worth) outweighed gm4's (16 uA worth) with the opposite sign, and the
active-feedback loop had almost no phase margin. The sink is now a fixed
mirror of the 1 uA reference.

### Feedforward device far from its ratio at L 0.15 um
With 0.25 to 0.4 V across gm4 against about 1.2 V across the stage-2 device,
DIBL at L 0.15 um left gm4 at 3 times the stage-2 current instead of 16 (2 uA
instead of 16 uA). Both devices are now at L 1 um, where the ratio holds to
78-87 % over tt, ss_cold and ff_hot.

### Systematic offset of the folded mirror
With N1 a short-channel Vsg under VIN and the mirror's diode a long-channel
Vsg under VIN, the 0.4 V difference of their Vds gave 7.5 mV at FB (1.5 % of
VOUT) once gm1 was small. Low-voltage cascodes on the PMOS mirror hold both
drains at VIN - 1 uA x 150 kOhm; the offset is below 0.2 mV at tt.

### Active-feedback loop unstable from 500 uA to 10 mA
With a current-source pull-up on VG, the path from N1 to VOUT through VG had
two poles (VG and VOUT) and about 100 times gm4's gain, so the inner loop
crossed unity at 6 to 13 MHz with -16 to +2 degrees. A resistor pull-up and a
diode scaled Mp/200 on VG make VG's conductance follow gm3, so the VG pole
rises with load; Av was lowered to about 1.7 and gm4's gate (most of the
0.7 pF on N1) kept on N1, which sets k = Cm/(Cm + C(N1)) near 0.12.

### Main loop crossing above the inner loop at no load
A main-loop unity gain near 1 MHz against an inner crossing near 0.5 MHz at
0 mA and 100 pF gave 10 to 30 degrees. gm1 was too large for Av Cm (eq. 9 of
the reference), and the degeneration resistor's own capacitance shunts it
above 0.6 MHz, lifting gm1 back to the pair's gm. Smaller tails with 3.6 MOhm
of degeneration left a loop-gain shelf at -8 to -11 dB above 1 MHz (gain
margin 5 to 8 dB at 10 pF). The kept fix is 3 MOhm of degeneration plus
current division in the pair (a third of each side to the folded node),
gm1 near 0.1 uS. Division alone (1/50, no resistor) removed the shelf too but
left stage 1 about 12 nA of output current: a 35 us wake and a 40 us recovery
from a 10 mA step at ss_cold.

### False operating point at 3 to 10 mA
At ss_hot and ff_hot, with the dump devices of the divided pair draining to
VSS, the DC solution with a load current source could sit at VOUT = -0.8 V,
FB = -0.3 V and VG = VIN: a dump device pulled its source under the folded
node, the INP device conducted backwards and pushed N1 to VIN. The check of
VOUT at every loop bench's operating point found it. The dump devices now
drain into an NMOS diode (about 0.5 V), so the sources stay above the folded
nodes.

### Feedback amplifier's level moved with the bias current
A local level of 1 uA x 500 kOhm spread from 0.38 V (ss_cold) to 0.69 V
(ff_hot) and railed X at ff_hot (0.07 V). An NMOS diode in weak inversion
(0.42 to 0.56 V) replaced it; X still sits at 0.10 V at ss_cold.

### Limit cycle through the slew-rate enhancement
With M14 at 10/0.15 um, then 4/0.5 um, and Rb at 600 kOhm, VOUT locked into a
relaxation oscillation near 10 MHz (0.5 to 0.8 V peak to peak, N1 railed)
after a fast load ramp or a 10 mA step at 1.95 V, around VOUT, Ca, the common
source stage, M14 and VG. Rb = 300 kOhm still rang at 25 to 50 MHz after a
step at ss_cold, 1.95 V, 10 pF; without the SRE, VOUT fell to 0 V on the same
step. M14 at 1/0.5 um with Rb = 150 kOhm shows no ringing after 1 us steps at
the four corners, 10 and 100 pF, 1.65 and 1.95 V, at the cost of a larger
undershoot.

### Light-load transient of the first cut (closed by the loop repair)
At light load Mp carries about 34 uA, and the proportional path from VOUT to
VG has a gain of only 2 to 3: it is bounded by the inner loop's margin at
10 pF, the integral path is limited by the small gm1, and the SRE must stay
weak. A 1 us load step of 10 mA gives 770 to 980 mV of undershoot and 250 to
555 mV of overshoot over the corners, and a load ramp of 10 mA in 50 us gives
-15 % and +18 % at the ramp's corners (a 5 ms ramp stays within 0.35 %). The
function bench, first written with that 50 us ramp, now ramps over 2 ms, so
that it checks regulation across the load range; the step rows judge the
transient and stay open in signoff/pending. A larger Av (which needs VREF in
ldo_afb, a change of the architecture) or more current in Mp at no load are
the candidates.

### Offset of the low-gm1 first stage (closed by the loop repair)
Over 30 mismatch samples at each corner the output error before trim spreads
to -94 % / +74 % (mean +- 3 sigma) at tt, and several samples rail the
amplifier (VOUT at VIN), although the nominal error is -0.2 %. gm1 is about
0.1 uS (degeneration and current division) against branch currents of
0.25 to 0.6 uA, so a mismatch of a few percent in the folded sinks, the tails
or the mirror, some 10 nA, is an input offset of 100 mV or more. gm1 was made
that small because Av is held to about 1.7 by the spread of its local level
(eq. 9 of the reference asks gm1 = GBW x Av x Cm). The candidate fix is the
one that design review R3 names: Av as a differential stage on FB and VREF,
whose input the main loop balances, with a gain of some 30, so that gm1 can
be about 10 uS with branch currents near 1 uA. It needs VREF in ldo_afb,
which its port list does not have yet.

## Loop repair

The first cut's inner loop had k Av beta near 0.07. The repaired loop has a
differential Av on SNSI against VREF (gain 8.8 to 9.3 at tt), k near 0.3, a
stage 2 whose transconductance is set by a fixed 1 uA pull-up, and a 0.8 pF
MIM beside Mp's gate-drain capacitance. The failures met on the way are below.
Figures are from the schematic, from `signoff sim signoff/ldo.toml BENCH
--corner C` or from an equivalent ngspice deck of ldo_core at the same corner.

### Divider tap delay
Before the 0.15 pF MIM across R1 was added, the inner loop at 10 mA, 10 pF and
tt crossed at 19 MHz with 3 degrees of margin, and its phase fell by 120
degrees between 10 and 30 MHz. With the MIM the same point has 45 degrees at
37 MHz, as design review V1 predicted.

### Stage 2 with a pull-up mirrored from its own input
A push-pull stage 2 whose pull-up was a mirror of (2 uA - I(XS2)) gave
gm2 near 0.2 mS, and a diode of Mp/100 on VG fed it up to 100 uA at 10 mA.
The inner loop crossed at 1.5 to 25 MHz with -80 to +50 degrees, and the
regulator dropped out at 10 mA and 1.65 V (VOUT 1.33 V) because XS2 could not
sink the diode's current. A linear model of the inner loop (Av with its pole,
Cm and C(N1), gm2 into Cg, Cgd, gm3 into Co, gm4) showed that the light-load
damping needs gm2 near 15 to 20 uS at every load, and that a capacitor beside
Cgd makes VG to VOUT a Miller integrator at high load, so that the crossing
stays near a gm2/(Cgd + Cf). The kept stage 2 has a fixed 1 uA pull-up, no
diode, and a 0.8 pF MIM (XCF) from VG to VOUT. The compensation total is
1.85 pF: Cm 0.1, Cf 0.8, Ca 0.8 and the divider's 0.15 pF.

### Pull-up boost as a comparator
The boost of the VG pull-up (XS3, XUS, XUB) switches on when N1 cuts XS2 to a
third. With XUB at W/L 2/0.5 it slammed VG to VIN after the 10 to 0.1 mA
release, and VOUT fell to 1.05 V (100 pF, tt, 1.65 V) before the slew path
caught it. A weak XUB (0.42/4, a few uA) keeps the release overshoot at
130 to 160 mV at tt without that dip.

### Av's output clipped on the undershoot
With 2.5 of Av's 4 uA a side in the NMOS sinks, X rested at 0.41 V and
clipped at 0.08 V during the first 100 ns of the 10 mA step. Sinks of 2 uA
move X to 0.70 V, and the undershoot at tt, 1.65 V fell from 200 to 180 mV.

### Accuracy after gm1 was halved
With gm1 near 2.7 uS and the folded sinks and mirror at 1 uA in weak
inversion, 30 mismatch samples at tt gave a sigma of 2.8 % (3 sigma 8.6 %).
The sinks now carry 0.5 uA as W/L 2/16 in strong inversion, the mirror is W/L
5/8 and the input pair 16/1, and the same run gives 0.57 % (3 sigma 1.73 %).

### Limit cycle through the slew path again
With Rb raised to 600 kOhm the undershoot at ss_hot, 1.65 V fell from 242 to
197 mV, but at ff_hot, 1.95 V, 100 pF VOUT locked into a 1.6 MHz cycle of
+-120 mV after the release, with B pulsing to 0.8 V. Rb = 300 kOhm shows no
such cycle; the price is the undershoot at the hot corners.

### Unit devices against one wide device
The drawn slew path has its 4:1 reference as four 1/1 units beside XM24,
while the schematic had one 4/1 device. At tt the units need 0.99 V of Vsg
for 1 uA against 1.05 V for the wide device, so the extracted XM24 carried
half the schematic's current. The schematic now lists the four units.

### Wake overshoot from gm4 before PASS_EN
With the repaired loop gm4 is W 44 um, and N1 wound down to 0.4 V between
AMP_EN and PASS_EN, while Mp was still clamped off. gm4 then drove VOUT to
1.84 V against the 0.3 mA pull-down at ff_hot, 1.95 V, no load, before Mp
conducted. The kick into FB now starts with AMP_EN, so N1 stays high until
PASS_EN. The kick fades while the clamp lets go, and N1 winds down once more
before VG is free, so the no-load wake still peaks at 1.56 V (ss_cold,
1.65 V). That case is open and listed.

### Undershoot and overshoot attempts
The step rows were attempted three times. The first cut gave 884 to 979 mV
of undershoot. The repaired loop with a weak slew path (Rb 150 kOhm) gave
185 mV at tt and 242 to 253 mV at ss_hot and ff_hot (1.65 V). Rb at 600 kOhm
brought ss_hot to 197 mV but oscillated at ff_hot, and Rb at 300 kOhm is kept.
The best figures are in signoff/pending.

### Ramp from no load (open)
With the load ramped from 0 to 10 mA in 50 us, VOUT dips 26 mV (1.8 %) at tt
for 0.3 us at the ramp's start, where Mp carries about 8 uA. Three attempts
were recorded in an ldo_core deck at tt: 25 uA more in Mp gave 17.8 mV; Av
near 14 with gm1 1.5 times larger gave 20 mV but pm_afb fell to 41 deg at
10 pF; gm2 1.5 times larger with gm4's current kept gave 22 mV and is kept
(function bench: -1.53 % at tt). The row stays in signoff/pending.

### Proportional pull-up boost
The comparator boost and the slew path at 600 kOhm traded overshoot against
ringing with no setting that met both at every corner. A boost of
5 x (1 uA - I(XS3)) through a diode on U and a 1:5 mirror gives 64 to 89 mV
of overshoot and at most three turns of 20 mV after either edge.

## Model's supply path

Figures in this section are from the model bench (`signoff sim signoff/ldo.toml
model`) against the core with the three drawn cells extracted.

### Stages resting on ground
The first model referred N1's and X's rest levels, and VG's conductance, to
ground. At tt and 10 mA its VOUT/VIN at 100 kHz was -43.5 dB against the
core's -24.6 dB, and its line step +55.4/-47.9 mV against +25.4/-33.5 mV. The
return ratio of both loops at the divider tap was 43.8 dB on the model and
45.1 dB on the core at 100 kHz, so the loop gain did not explain it. With N1
held by ground, the model's stage 2 kept VG on VIN without any current from
the first stage, which hid the rejection that the core loses in charging
N1's capacitance to ground (mostly Cm) as N1 follows VIN. On a line step the
same held N1 moved VIN - N1 into gm4 and stage 2. The rest levels of N1, VG,
X and the slew path's sense node are now taken from VIN, and stage 2 swings
on VIN - N1.

### N1's supply coupling read at 1 MHz
The first fit of N1's capacitance to VIN used the same 1 MHz point as C1 and
gave 0.101 pF of its 0.123 pF. PSR at 100 kHz then came within 1.5 dB at tt
(-23.1 against -24.6 dB), but the line step rose 32.8 mV against 25.4 mV
(+29 %). The folded cascode's share of VIN into N1 falls from 37 fF at
100 kHz to 25 fF at 1 MHz, because its inner nodes turn the coupling, and a
1 us edge sits near 100 kHz. Read at 100 kHz it gives 0.114 pF: tt +0.59 dB
and +16.5 %.

### A symmetric line step at ss_cold
With the coupling read at 100 kHz, the model's line step was symmetric
(+33.9/-33.5 mV at ss_cold, 10 mA) while the core's is not (+28.1/-41.3 mV):
line_err_pct was 20.5 % at ss_cold, 16.5 % at tt, 14.6 % at ss_hot and
13.1 % at ff_hot. The error amplifier alone, held on VIN under the same 1 us
edges, shows the cause: its gm1 rises to 3.58 uS at the end of the rising
edge against 3.28 uS settled at 1.95 V, and falls to 2.84 uS at the end of
the falling edge against 3.08 uS at 1.65 V (tt), settling in 0.21 us, because
its bias nodes trail VIN. A model with one gm1 can at best split a ratio of
1.46 into +-18.8 %. gm1 now moves with VIN's level and slope (kv1, kr1, t_r1,
fitted from that block run): +7.7 % at tt, -13.5 % at ss_cold, +5.5 % at
ss_hot and +8.5 % at ff_hot, with PSR within 0.72 dB at every corner.

## Light load

This round worked on the regime between no load and about 500 uA, where Mp
idles near 8 uA in weak inversion and the loop is at its slowest. Figures
marked "core deck" come from an ldo_core deck at tt, 1.8 V, 100 pF, all
enables high, with the schematic cells: the load ramps from 0 at
0.2 mA/us, as on the function bench, and the dip is VOUT's fall in the first
6 us. On the design before this round that deck gave 21.8 mV (the function
bench gave -1.53 to -1.64 % from the extracted cells). Loop figures come from
`signoff sim signoff/ldo.toml loop` over the 80 points of the pm rows.

### Stage-2 gain against the active-feedback loop
Raising stage 2's sink ratio, with its pull-up raised to match, cut the dip
from 21.8 mV to 15.7, 13.9 and 12.7 mV at 2, 2.5 and 3 times the ratio (core
deck). The active-feedback loop lost its margin at the same time: pm_afb fell
from 49.8 to 18.6 and 9.6 deg at 2 and 2.5 times (schematic, ss_cold,
500 uA, 100 pF, 1.95 V), and at 4 times the ramp itself oscillated. Between
50 uA and 3 mA Mp's gm is too small for the Miller integrator through Cf to
hold, so the inner crossing, near k Av beta gm2/Cf, runs into the VOUT pole.
Twice the ratio with Cf doubled gave 17.7 mV and pm_afb 42.8 deg at 50 uA.
Stage 2 is left as it was.

### Class-AB pull-down on VG
A copy of stage 2's input device (W 1 and 1.4 um, L 0.35 um) against a fixed
1 uA sink, whose excess fed an NMOS diode mirrored 10 to 20 times onto VG,
was meant to add several uA once N1 fell about 15 mV. The threshold sat within
the spread of N1's rest level, so the pull-down conducted at rest, and the
core deck oscillated at a few MHz (VOUT dips of 154 to 345 mV). A threshold
safely above the rest level asks for an N1 fall of 50 mV or more, which is what
N1 already does on the ramp, so the idea was dropped.

### Slew path on small drops
With Rb at 450 kOhm instead of 300 kOhm and stage 2 at twice its ratio, the
dip stayed at 15.7 mV (core deck). The slew path only conducts once B has
risen about 0.4 V, which takes a VOUT drop near 100 mV, and the two limit
cycles recorded above rule out a larger Rb or M14.

### Margins within the compensation budget
A Cf of 1.5 pF lifted pm_afb to 51.4 deg (extracted), but brought the total
compensation to 2.35 pF against the 2 pF of the specification, and was
withdrawn. A larger divider MIM (C1) raises pm by phase lead in the main
loop, but Av senses FB, so the same lead lifts the inner loop's gain at no
load and 10 pF: C1 at 0.6 pF gave pm 61 deg and pm_afb 41 deg (schematic,
ss_hot, 1.95 V). Cm at 128 fF, with Cf at 1.29 pF and gm4 at W 40 um, gave pm
67.5 deg and pm_afb 47.0 deg (extracted, ff_hot, 500 uA, 100 pF, 1.95 V). This round kept Cm 112 fF, Cf
1.31 pF and C1 0.2 pF, 1.97 pF at 2 fF/um2 on area alone: pm 61.3 deg (ff_hot,
0 mA, 100 pF, 1.65 V) and pm_afb 51.2 deg (ff_hot, 500 uA, 100 pF, 1.95 V),
extracted. C1 and Ca were changed later (Compensation budget).

### Quiescent current
The return sink of gm4 was cut by 2.2 uA (XSK4 from W 6 to W 3 um), so Mp
idles at 7.5 instead of 9.7 uA at tt, and the iq bench gives 53.4 uA
instead of 55.6 uA.
gm4 was kept at W 44 um: W 40 um would have kept Mp's idle current, but it
cost 1.5 deg of pm_afb. At ss_hot gm4 carries 0.5 uA more than its sink, and
Mp idles at 3.2 uA, the divider's current less that excess (schematic
operating points, 1.65 V).

### N1 above VIN on a wake
When AMP_EN rose, Av started and the kick into FB sent X from 0.15 to
1.75-1.89 V within about 150 ns, just after the amplifier's clamp had let
N1 go. Through Cm, N1 rose to VIN + 0.37 V (ss_cold, 1.65 V) and
VIN + 0.47 V (tt, 1.95 V) for about 1.5 us, forward-biasing the drain-well
junctions of the PMOS devices on N1. The wake bench's rail_excursion_v read
0.41 and 0.47 V at tt and 0.37 and 0.45 V at ss_cold, and a separate pass
over the waveform file found N1 at VIN + 0.471 V at 5.72 us (tt, 1.95 V).
Starting the amplifier itself with PASS_EN held N1 at VIN, but the amplifier
then had too little time to settle before the clamp let VG go, and the wake
peaked at 1.545 V (ss_cold, no load, 1.65 V). Av and the kick now start with
BIAS_EN, so X is high while the amplifier still clamps N1 to VIN. The
excursion is 0.044 V or less at every corner and both supply ends, 0, 1 and
10 mA, with the final circuit, and VOUT's peak on a wake is at most 1.440 V.

### Ramp from no load, this round (open)
With the margins and the quiescent current met, the core deck gives a dip of
24.4 mV, against 21.8 mV before: the smaller idle current of Mp and the larger
Cf each cost about 1 mV. The function bench gives -1.83 % at tt (extracted
cells). At the end of the ramp down VOUT rises 15 mV and then falls 16 mV
under 1.4 V, because VG overshoots its rest level by 30 mV on its way up. The attempts in this section show that the dip is bounded by the
active-feedback loop's margin between 50 uA and 3 mA at 100 pF, where Mp's gm
is small, and by how fast a pull-down that is off at rest can start (the next
entry). The row stays in signoff/pending.

### Class-AB pull-down sensed from stage 2's own current
A second output of the XM2D mirror was set against a PMOS source from PA of b
times its rest current. The excess, which appears only once XS2 carries more
than b times its rest current, was to be mirrored onto VG as extra pull-down,
while the boost stayed off at every steady operating point. No arrangement
brought the core-deck dip near the 12 mV that function_typ needs without an
overshoot or a limit cycle, so the cell is unchanged. All figures below are
core-deck runs on the schematic cells at 27 C.

XS2 (W 2 um, L 0.35 um, 1.9 uA) works in moderate inversion, not in weak
inversion. On the ramp its current rose only from 1.94 to 4.40 uA while N1 fell
66 mV (0.817 to 0.751 V), so it is about 30 % up at an N1 fall of 20 mV. A
threshold at b = 1.3 to 1.5 is passed only near the bottom of the dip.

An ideal pull-down on VG, proportional to the rise of D2 above a threshold,
shows what the idea can give at best. D2 rises 10 mV when XS2's current is
about 1.2 times its rest value, and 20 mV at about 1.4 times.

| Threshold on D2 | Gain | Lag | Dip at 100 pF |
|---|---|---|---|
| 20 mV | 0.6 and 1.2 mA/V | none | 15.8 and 15.7 mV |
| 10 mV | 0.15 mA/V | none | 15.2 mV |
| 10 mV | 0.3 mA/V | none | 12.9 mV |
| 10 mV | 0.6 mA/V | none | 11.2 mV, ripple up to 1.415 V |
| 10 mV | 1.2 mA/V | none | oscillates (129 mV) |
| 10 mV | 0.6 mA/V | 20 ns | oscillates (205 mV) |
| 5 mV | 0.3 mA/V | none | 10.4 mV |

At 10 pF the 10 mV, 0.6 mA/V case gave 10.9 mV, and 12.0 mV with the 20 ns
lag. The dip therefore reaches 12 mV only with a threshold near 1.2 times the
rest current and a response much faster than 20 ns.

The transistor versions used a sense branch of 0.2 to 0.37 uA, because the
quiescent current leaves about 0.6 uA of margin.

- A plain rectifier (the excess into a PMOS diode, mirrored five times into
  an NMOS diode and ten times onto VG, all at L 1 um, b = 1.36): 24.4 mV. The
  sense node rests 53 mV under VIN and has to fall by about a PMOS threshold
  before the diode conducts, so the boost (3.9 uA at most) came about 180 ns
  after XS2 had passed the threshold, after the minimum of VOUT, and VOUT then
  rose to 1.443 V. With the mirrors at L 0.15 um the boost drew 60 nA at rest
  and the ramp oscillated (236 mV).
- A class-AB rectifier (a diode that takes the rest current of the sense node
  and a common-gate device biased by two stacked diodes, so that the product
  of their currents is fixed) has no dead zone and follows the sensed current.
  The output mirror starts from a few nA, lags it by about 100 ns and pulls VG
  down for 0.1 to 0.2 us after N1 has recovered. With b = 1.14 and 42 nA at
  rest the dip was 21.7 mV, followed by an overshoot to 1.419 V. With b = 1.01
  (142 nA at rest) it was 19.7 mV and 1.418 V. Two and three times the output
  gain gave 26.3 and 49.8 mV with a ring up to 1.476 V, and four times
  oscillated (128 mV). The same rectifier on an NMOS sense node, b = 1.22,
  gave 30.2 mV and 1.460 V.

A branch that carries nothing at rest cannot respond within 20 ns at these
currents, and a pull-down that arrives after the minimum turns into an
overshoot about as large as the dip. A threshold within 20 % of the rest
current is also inside the likely mismatch of a 0.2 uA branch against XUF.
That spread, the boost's rest current at the other corners and the signoff
benches were not run, because the gate at tt already failed. The row stays in
signoff/pending.

## Compensation budget

Two small misses shared the compensation capacitance. Loop figures in this
section come from `signoff sim signoff/ldo.toml loop` with ldo_erramp, ldo_afb
and ldo_sre extracted, and the rows named are those of signoff/ldo.toml.

### Active-feedback margin at ff, -40 C
At ff with low passives, -40 C and 1.95 V, pm_afb read 45.1, 44.4, 44.2 and
44.8 deg at 70, 100, 130 and 200 uA into 100 pF. Between about 70 and
300 uA Mp's weak-inversion pole with 100 pF comes nearest the active-feedback
loop's crossing (2.4 to 3.5 MHz there), and the pm rows and the crossings
record took 0, 50 and 500 uA only, so no run had shown it. The row
pm_afb_cold now holds these four loads. Cf 0.8 um wider on each side gave
45.7 deg at 130 uA for about 85 fF more, which the budget below did not
allow.

C1, the divider's MIM, is the cheaper lever. Av senses FB, so the lead that
C1 gives the tap arrives at the inner loop's crossing: at Cf 1.31 pF, 130 uA,
C1 of 8, 10 and 12 um on a side gave 38.4, 44.2 and 49.0 deg. The same lead
lifts the inner loop's gain at no load and 10 pF, where the margin was least
at ss_hot, 1.95 V:

- C1 11.5 um with Cf 25.0 um gave 46.7 deg at ff, -40 C, but 49.2 deg at
  ss_hot, 10 pF, no load, under pm_afb_margin's 50 deg (C1 12 um, 48.0 deg).
  Dropped.
- The same with Av 9 % lower (Rv 384 um in place of 420 um) held pm_afb at
  51.8 deg or more everywhere, but pm fell to 58.3 deg at ff_hot, no load,
  100 pF, 1.65 V, under the stretch row's 60 deg, because the main loop's
  crossing rises as Av falls. Dropped.
- C1 10.8 um with Cf unchanged: at least 46.3 deg at ff, -40 C, 1.95 V over
  50 to 300 uA and 10 and 100 pF, and 51.1 deg at ss_hot, 10 pF, no load,
  1.95 V. Kept.

### Compensation total on the kit's model
Cm, Cf, C1 and Ca had been sized at 2 fF/um2 on their drawn area, 1.97 pF.
The kit's model of sky130_fd_pr__cap_mim_m3_1 widens each side by 0.15 um,
about 0.15 fF per um of perimeter, and gave 2.006 pF at typical passives
against the specification's 2 pF. The bench comp_total now weighs the four
on the kit's model from the cells as simulated. Ca in the slew path carries
no signal in the small-signal loops (pm_afb moved by less than 0.01 deg from
13.2 to 12.6 um), so it pays for the larger C1: at 12.2 um on a side the
total is 1.988 pF, and the undershoot at ss_hot, 1.65 V reads 130.8 mV
against 136.7 mV before, because C1's lead speeds the main loop as well.
The function bench at tt gives -1.78 % against -1.83 % before.

## Sequencer

### Clock running in sleep drew 90 to 150 nA
With a kit clkbuf_1 as the CLK input cell and the clock reaching the two
synchroniser flops and the clock gate, as the plan had it, the gate-level
view drew 91.2 nA more at tt (152 nA at ff) with the clock running than
stopped, at 1.95 V and 27 C, against the 20 nA that design review R9 allows.
The input cell conducts on each 10 ns edge that arrives through 10 kOhm, and
the clock nodes inside three clocked cells are charged from VIN every cycle.
The CLK input cell is now an and2_1 gated by the buffered EN, in both views:
in sleep no node charged from VIN switches, and the difference is 0.01 nA
(tt) and 0.03 nA (ff). EN rising while CLK is high then gives the
synchroniser's first flop an edge at the moment its clear is released; the
second flop resolves it (bias_en 0.80 us after EN in that case).

### Gate-level view miscounts at a 1 to 2 ns time step
With a 2 ns maximum step, ngspice took the gated clock edge, the flop outputs
and the next-state logic within one step, and the master latches took the new
D (a numerical hold violation): amp_en, pass_en and pgood came after 2, 1 and
1 cycles instead of 3, 2 and 12. Tighter tolerances and gear integration did
not cure it; a 0.2 ns maximum step did. Decks that wake the gate-level view
(iq) use 0.2 ns; the sleep deck uses 0.5 ns.

### Register check that stopped the reset test
The first reset test of the REF_SEL and TRIM register stopped with an error
when the register held a wrong level. Both planted faults of the sequencer
were then caught only because the command exited non-zero (the count's clear
left out gave 3 wrong levels, the register's clear left out gave 2), and the
fault check does not count a run that stops as a catch. The test now prints
register_errors beside unknowns and exits normally, and the row seq_register
holds it at 0. The two faults now give 545 and 84 unknowns, with 3 and 4
register errors.

## iq and shutdown benches past their time limit in CI

With the drawn cells merged, the iq bench (whole macro, gate-level sequencer, fixed 0.2 ns steps over 32 us) did not finish in 20 minutes on a loaded 8-core run, and shutdown missed it as well once other runs shared the machine. The cause was the kit cells' inner nodes, whose charge lies below ngspice's default chgtol of 10 fC. The step control then ignores them, and with trapezoidal steps of 1 ns or more the counter skips or doubles edges (PGOOD at 23.5 us instead of 26.5 us, or never). Fixed steps of 0.2 ns only hid this. Both decks now set method=gear and chgtol=1e-16 and allow steps of up to 5 ns. iq at tt took 7.6 minutes instead of more than 20 on the same machine and gave 55.48 uA, as before (55.49 uA at fixed 0.5 ns). The iq bench now gives no figure when PGOOD is not at its count (26.5 us).
On the machine of 2026-12-24 (2.0 GHz cores) the iq run at tt was stopped at
its 30-minute limit in a clean-clone CI run, and again when run alone, on
this circuit and on the one before the compensation change alike. Run
outside signoff it took 36.7 minutes and gave 53.38 uA with PGOOD at
26.506 us, as before; about 1.2 minutes go to each simulated microsecond
after EN. Its limit is now 75 minutes.
### Routed netlist too slow for the current benches
The first routed sequencer filled its gaps with decap cells and took the
flow's default clock tree of clkbuf_8 cells: 125 cells against the 26 of the
plain synthesis. iq and shutdown at tt then ran past their 20-minute limit
(both timed out, on a machine shared with other simulations). The fill is
now the kit's plain fill cells, which hold no device, and the clock tree is
built of clkbuf_2 cells (48 cells). shutdown at tt, 1.95 V, 27 C then ran in
16 minutes (0.00135 uA); iq at tt still timed out at 20 minutes, before the gear steps below; with them it took 12 minutes alone (55.6 uA), and its time limit was set to 30 minutes.

## Reference

### PMOS pair on taps of R2, one stage onto the gate line
The first amplifier took its inputs from taps of R2 at 0.55 of VBE and drove
the sources' gate line VP from a current-mirror stage. The loop crossed at
1.6-1.8 MHz with a negative margin: each tap sees about 0.37 MOhm of R2 and
the 160 um^2 input pair loads it with 0.52 pF, which puts poles at 0.3-1 MHz.
A MIM capacitor across the upper part of each R2 flattened the taps, but the
spread of VBG was 7.8 % sigma over 20 samples at tt, because the output
mirrors' mismatch reaches the input undivided (1.37 mV sigma at the emitters
would have been needed, 7.3 mV was seen).

### Two stages from the taps: a dead amplifier during start-up
With a second stage and a Miller capacitor the loop had 56-69 deg, but the
pair's common source has to rise by about 1 V into 1 pF from a 0.5 uA tail
before the amplifier can act. VBG overshot to 1.1-1.3 V at tt, the slewing
loop then drove the core below the point where the PNPs conduct, and the
start-up relaxed with a period near 0.6 us. The pair's gate capacitance also
pumped the taps 0.2-0.3 V above k VBE during each injection. The kept design
takes an NMOS pair (low threshold) straight on the emitters: no taps, the
common source follows the emitters, and the offset is multiplied by R3/R1
alone.

### Start-up detector read by an NMOS of the kit's threshold
The detector's output S reached only 0.63 V at ss_cold (its PMOS pair sits
one Vsg above VBG = 0), and the 0.42/1 NMOS that read it stayed off: at
ss_cold the reference never started. The kept detector has an NMOS pair and a
PMOS mirror, so S swings to VIN when the core has started and is held low by
a pull-down while the pair is still off.

### Detector on the voltage across R1
Comparing B with E8 (the PTAT drop across R1) released too early: during a
fast injection B charges ahead of E8, which carries the eight PNPs'
capacitance behind R1, and B - E8 reached 0.34 V with VBG at 0.21 V. B then
stayed above A for about 1 us, the amplifier took the current away and VBG
settled at 0.105 V at tt. The kept detector compares VBG with the tap TS at
0.42 of VBE.

### Second stage left free during injection
While the injector pulled VP down, the Miller capacitor dragged the second
stage's input (X1 to -0.5 V in the two-stage version, Y1 to the rail in the
kept one). On release the wound-up stage pulled VP up past its operating
point, B - E8 fell to 0-10 mV and the detector fired again: a relaxation of
about 0.6 us at tt and ff_hot. Y1 is now shorted to Y0 while injecting, so
the second stage is balanced when the detector lets go.

### Undegenerated second stage
A 1/2 PMOS as the second stage gave gain margins of 9-12 dB, but its
systematic offset moved from 0.51 to 0.08 mV between -40 and 105 C at tt and
the box came to 24.7-32.7 ppm/C. A degenerated double copy of the load keeps
the offset within 0.11 mV over temperature; with R2 at 139 units the box is
17.1 ppm/C at 1.65 V and 20.6 ppm/C at 1.95 V. The price is a gain margin of
3.7 dB at ss_cold (7.4-7.5 dB at the hot corners).

### Line sensitivity at ss_cold
ref_line was 0.29 %/V at ss_cold against 0.1 %/V (0.024-0.051 %/V at the
other corners). Operating points at 1.65 and 1.95 V show every branch source
and bias device in saturation, and the copy M3 follows MA within 0.011 %. The
cause was the second stage's sink. XSK, one 8/4 device, sank 403 nA against the
353 nA of the two 4/4 tail units (it is binned apart from them), so XLC ran
14 % above twice the load current and Y1 sat 23 mV under Y0. The input pair
keeps only 0.10 V above Vdsat at 1.65 V (gain gm/gds of 86), which turned that
difference into -247 uV of offset between A and B. At 1.95 V the pair's gain
rose to 150 and XSK's current rose 3.9 % with its drain on VP, so the offset
became -193 uV. The 54 uV step, times R3/R1, was 0.35 of the 0.44 mV that VBG
lost.

Wider loads with less degeneration (12/2 over 20 units) had brought it to
0.0999 %/V but the start at ss_cold to 5.0 us; a longer or narrower pair left
0.18-0.23 %/V; 24 units under each source gave 0.46 %/V. The kept fix makes
XSK two instances of the tail's 4/4 (XSK1, XSK2), so that XLC carries exactly
twice the load current. ref_line is now 0.027 %/V at tt, 0.043 at ss_cold,
0.034 at ss_hot and 0.018 at ff_hot. The match must be exact: two sinks of
4.3/4 gave 0.19 %/V at ss_cold.

The offset's drift over temperature changed with it, so the box at tt went
from 17.1 and 20.6 ppm/C to 23.1 and 23.5 ppm/C, with R2 left at 139 units.
The start at ss_hot became slower by about 0.15 us (2 of 30 samples at 3.01
and 3.04 us).

### Start-up time at ss_cold and ss_hot (not met)
ref_start holds at tt (at most 2.14 us) and ff_hot (2.42 us) in 30 samples
each, and every one of the 120 samples starts, but 18 of 30 samples at
ss_cold take 3.0-4.22 us and 2 of 30 at ss_hot take 3.01-3.04 us. In a start
at ss_cold VBG passes TS near 0.83 us, but the detector lets go only near
1.33 us, by which time the injector and the second stage have pulled VP to
0.03 V, below its 0.22 V rest. VBG then peaks at 0.81 V and the loop, whose
gate line rises at the slew rate of the 0.35 uA tail into the Miller
capacitor, needs 1.5-2 us to settle. The detector is slow at ss_cold for two
reasons. Its mirror's gate node KD starts at VIN and is discharged by about
10 nA, and the pair's tail is about 8.5 nA a unit, so the pair only
conducts once VBG is near 0.45 V. Three changes were tried.

### Smaller detector mirror
XKC and XKE at 0.42/1 in place of 1/4 let KD settle ten times faster. In the
nominal start at ss_cold the detector let go at 1.12 us with VP at 0.10 V and
VBG peaked at 0.64 V, but 10 of 30 samples at ss_cold took 3.0-7.78 us and
some had not settled at 8 us. The amplifier's bias NTD, charged by the
quarter copy XMC through 80 um^2 of gates, was still near zero at the
release, so the loop had no tail current when the detector let go.

### Detector mirror with NTD lifted while injecting
A 0.42/16 PMOS from VIN to NTD, on while SI is high, biased the amplifier
before the release. 13 of 30 samples at ss_cold took 3.0-7.79 us. After the
release VBG fell to 0.41 V, where the detector's pair at -40 C does not
conduct, so the detector injected again and the start relaxed with a period
near 1 us. A shorter 0.42/4 PMOS made the nominal start fail outright.

### Injector strength and Miller capacitor
The injector at 16, 20, 24, 48 and 64 detector units, and the Miller
capacitor at 12, 15, 21 and 24 um square, were tried in the nominal start and
two samples at ss_cold. A weaker injector lets VP fall further before the
release, because the second stage's sink follows the branch current, and a
stronger one deepens the overshoot. A smaller capacitor rang and a larger
one did not shorten the recovery. None brought the three starts under 3 us.

A detector whose pair conducts from VBG near TS at -40 C (a wider pair with a
stronger tail, or a tap higher than 0.42 of VBE) together with a bias for
NTD that is up before the release is the next step. A faster slew of the gate
line after the release needs a stronger tail, which iq can afford (3.69 uA of
5 uA at tt).

### Detector released with the core off at -40 C
After the sink was split, the trim bench's operating point for sample 7 at
tt, code 30 and -40 C settled with VBG at 0.073 V, TS at 0.075 V, A at
0.18 V and the detector's output S at 1.35 V, so nothing injected. Before
the split, another sample at tt settled at -40 C with VBG at 0.506 V and the
detector half on (S at 0.81 V, SI at 0.85 V), and a start from zero at tt
and -40 C took 7.5 us in one of 30 samples. In the macro at ss_cold and
1.95 V (wake bench, internal mode) the reference did not settle at all: the
core's enables kicked VBG, the detector fired again, and VBG relaxed between
0.1 and 1.1 V with a period near 0.5 us, so the core's VREF averaged 0.579 V.

The detector's 2/2 pair is the cause. At -40 C, with VBG at 0.5 V, its tail
node sat at 0.04 V and the tail starved, so the pair could not steer its
current to XKA and the detector kept injecting or lost its decision to the
mismatch of its 8 nA units. Three changes were tried:

- A keeper that latches S high once released (0.42/2 PMOS on SI): the macro
  settled, but a latched detector makes the core's zero state a true
  operating point, and 13 of 60 trim-bench runs at tt and ff_hot found the
  reference off. Dropped.
- Detector bias units of 1.68/4 in place of 0.42/1, for four times less
  mismatch: the larger diode raised KN, the starved PMOS stack then carried
  less, and every start at ss_cold failed; at ss_hot starts took 6.5 us.
  Dropped.
- Four XKP units against one XKQ, and six tail units: the detector then held
  S low in the started state at -40 C (VBG 0.61-0.66 V in 3 of 30 samples at
  tt and ff_hot, 24 of 30 over 3 us at ss_cold). Dropped.

The pair at W/L 8/1 (lvt, 8 um^2) was kept. It conducts with its tail in
saturation at -40 C, the macro settles at every corner and both supply ends
(VREF 0.4973-0.4999 V), the trim bench finds the started state in all 120
sample-corners, every start at tt and ff_hot from -40 C is under 2.81 us,
and ss_hot is met (at most 2.79 us). At ss_cold 21 of 30 starts still take
3.0-4.54 us (23 of 30, 3.0-4.49 us, in the clean-clone run of 6604e2e): the release comes after VBG's overshoot as before, and the
last 0.5 % is a slow ring of the gate line near 1 MHz.

### The core's VREF kicked in internal mode
With VBG on the core's VREF through the selector alone, a wake at ss_cold,
1.95 V and no load peaked at 1.578 V (1.478 V at 1 mA), against 1.423 V in
pin mode. VBG comes from R3's 0.57 MOhm, and the error amplifier's input pair
kicked it when AMP_EN rose (+60 mV) and again when VOUT rose through the soft
start (+90 mV, to 0.593 V), so the loop briefly regulated to 1.66 V. A 1.2 pF
MIM capacitor on the selector's output (24 x 24 um, under the 1.5 pF that
VBG's settling allows) holds the peak at 1.423 V or less at every corner, both
supply ends, no load and 1 mA (wake bench, internal mode, schematic ldo_ref),
with wake times of 8.0-11.8 us. The row wake_peak_int holds it.
