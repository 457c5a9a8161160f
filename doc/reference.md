# On-chip reference (ldo_ref)

ldo_ref is a current-mode bandgap after "A Self-Adaptive DC/DC Buck Converter
Control Modulation Design", section 4. Three degenerated PMOS sources on one
gate line VP feed node A (one PNP unit and R2), node B (R1 into eight PNP
units, and R2) and R3. An amplifier holds A at B's voltage, so the branch
current is Delta-VBE/R1 plus VBE/R2, and its copy in R3 gives VBG = 0.5 V at
the nominal code. All resistors are 0.35 um high-resistance poly units of
10 um (about 11 kOhm), one instance a unit: R1 13 units, each R2 139, R3 52
fixed units plus the trim. The netlist builds every chain from three small
subcircuits of ten, four and one unit (ldo_ref_u10, ldo_ref_u4, ldo_ref_u1),
whose units are separate instances, so each unit draws its own mismatch. The
PNPs are sky130_fd_pr__pnp_05v5_W3p40L3p40.

The amplifier has two stages. A low-threshold NMOS pair (16/4) sits on the
emitters with a degenerated PMOS mirror load; a degenerated PMOS copy of the
load drives VP against an NMOS sink of two units of the tail's 4/4 (XSK1,
XSK2), so that Y1 rests at Y0. A 0.65 pF Miller capacitor with 0.66 MOhm
in series compensates it. A start-up detector, a low-threshold NMOS pair of
W/L 8/1, compares VBG with a tap of R2 at 0.42 of VBE and pulls VP down until
VBG is above it; while it pulls, the second stage's input is shorted to its
mirror node. The pair's width lets it decide at -40 C with VBG at 0.5 V, where
a 2/2 pair starved its tail and stayed half on. EN low holds every gate
line at its off rail and draws leakage only.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.65-1.95 V | supply |
| VSS | supply | 0 V | ground |
| EN | input | VIN logic | high = on |
| TRIM5..TRIM0 | input | VIN logic | trim code, TRIM5 the MSB; all low in sleep |
| VBG | output | 0.5 V | MOS gates only |

## Trim

A higher code gives a higher VBG; 100000 is the nominal code. Each bit shorts
a segment of R3 at its VSS end (4, 2 and 1 units, then 2, 4 and 8 units in
parallel) through an NMOS whose width scales with 1/segment. The table comes
from operating points at all 64 codes at each corner's supply and temperature
(outside CI), with steps as a fraction of VBG at code 32:

| corner | code 0 | code 32 | code 63 | step min | step max | monotone |
|---|---|---|---|---|---|---|
| tt | -6.94 % | 0.4995 V | +6.74 % | 0.193 % | 0.218 % | yes |
| ss_cold | -6.95 % | 0.4987 V | +6.76 % | 0.186 % | 0.219 % | yes |
| ss_hot | -6.87 % | 0.4994 V | +6.69 % | 0.170 % | 0.217 % | yes |
| ff_hot | -6.92 % | 0.4977 V | +6.71 % | 0.204 % | 0.222 % | yes |

The untrimmed spread (ref_start, 30 samples a corner) is 8.6-8.9 mV sigma,
1.71-1.78 % of VBG, with means of 0.5012-0.5032 V. Three sigma (5.3 %) in
root-sum-square with the regulator's own 1.65 %, plus a step, needs 5.8 % of
range; the trim reaches -6.9 % and +6.7 %. Half of the variance is the
amplifier's offset: 1.37 mV sigma between A and B at tt (30 samples), times
R3/R1 = 4.3, about 5.9 mV in VBG; the rest is the sources' and resistors'
mismatch.

## Results

From the clean-clone run of 6604e2e (`signoff run signoff/ldo.toml`), on the
schematic:

| row | limit | result | run |
|---|---|---|---|
| ref_start | <= 3 us | 1.83-2.06 us tt, 1.49-2.35 us ff_hot, 2.25-2.79 us ss_hot, 2.87-4.49 us ss_cold (23 of 30 over) | 30 samples a corner |
| ref_tempco | <= 30 ppm/C | 23.1 ppm/C at 1.65 V, 23.5 ppm/C at 1.95 V | tt |
| ref_line | <= 0.1 %/V | 0.027 tt, 0.043 ss_cold, 0.034 ss_hot, 0.018 ff_hot | every corner |
| ref_iq | <= 5 uA | 3.70 uA | tt, 1.8 V, 27 C |

Loop gain, broken at VP (the gates of the three sources and of the bias copy
driven through a large inductor) with the detector in place, outside CI. It
was measured with the former single 8/4 sink and has not been repeated since
the sink was split:

| corner | DC gain | crossover | phase margin | gain margin |
|---|---|---|---|---|
| tt | 72 dB | 0.45 MHz | 71 deg | 5.5 dB |
| ss_cold | 63 dB | 0.50 MHz | 75 deg | 3.7 dB |
| ss_hot | 72 dB | 0.28 MHz | 66 deg | 7.5 dB |
| ff_hot | 72 dB | 0.45 MHz | 61 deg | 7.4 dB |

`make headroom` prints ldo_ref's Vds - Vdsat at ss_cold and ss_hot. The
least are the input pair at ss_cold (0.12 V) and the pair's tail at ss_hot
(0.093 V); the second stage's sink keeps 0.18 V at ss_cold.

In the nominal start-up at ss_cold, VP falls from VIN to 0.03 V in about
1.1 us while the detector injects. VBG passes the detector's tap near 0.8 us,
but the detector lets go only at 1.33 us, so VBG peaks at 0.81 V near 1.5 us
and the loop brings it back with one undershoot (0.495 V) by 3.2 us. The
0.19 V of VP below its rest is what costs the time at this corner.
