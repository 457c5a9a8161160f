# On-chip reference (ldo_ref)

ldo_ref is a current-mode bandgap after "A Self-Adaptive DC/DC Buck Converter
Control Modulation Design", section 4. Three degenerated PMOS sources on one
gate line VP feed node A (one PNP unit and R2), node B (R1 into eight PNP
units, and R2) and R3. An amplifier holds A at B's voltage, so the branch
current is Delta-VBE/R1 plus VBE/R2, and its copy in R3 gives VBG = 0.5 V at
the nominal code. All resistors are 0.35 um high-resistance poly units of
10 um (about 11 kOhm), one instance a unit: R1 13 units, each R2 139, R3 52
fixed units plus the trim. The PNPs are sky130_fd_pr__pnp_05v5_W3p40L3p40.

The amplifier has two stages. A low-threshold NMOS pair (16/4) sits on the
emitters with a degenerated PMOS mirror load; a degenerated PMOS copy of the
load drives VP against an NMOS sink. A 0.65 pF Miller capacitor with 0.66 MOhm
in series compensates it. A start-up detector compares VBG with a tap of R2
at 0.42 of VBE and pulls VP down until VBG is above it; while it pulls, the
second stage's input is shorted to its mirror node. EN low holds every gate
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
from operating points at all 64 codes, checked against a start-up at the
nominal code, at each corner (outside CI):

| corner | code 0 | code 32 | code 63 | step min | step max | monotone |
|---|---|---|---|---|---|---|
| tt | -6.94 % | 0.4999 V | +6.74 % | 0.193 % | 0.234 % | yes |
| ss_cold | -6.95 % | 0.4997 V | +6.76 % | 0.186 % | 0.235 % | yes |
| ss_hot | -6.87 % | 0.4997 V | +6.69 % | 0.171 % | 0.233 % | yes |
| ff_hot | -6.92 % | 0.4978 V | +6.71 % | 0.203 % | 0.234 % | yes |

The untrimmed spread (ref_start, 30 samples a corner) is 8.4-8.8 mV sigma,
1.68-1.76 % of VBG, with means of 0.4989-0.5009 V. Three sigma (5.3 %) in
root-sum-square with the regulator's own 1.65 %, plus a step, needs 5.8 % of
range; the trim reaches -6.9 % and +6.7 %. Half of the variance is the
amplifier's offset: 1.37 mV sigma between A and B at tt (30 samples), times
R3/R1 = 4.3, about 5.9 mV in VBG; the rest is the sources' and resistors'
mismatch.

## Results

`signoff sim signoff/ldo.toml BENCH` on the schematic:

| row | limit | result | run |
|---|---|---|---|
| ref_start | <= 3 us | 1.90-2.16 us tt, 2.38-2.88 us ss_hot, 1.55-2.24 us ff_hot, 2.59-3.63 us ss_cold (16 of 30 over) | 30 samples a corner |
| ref_tempco | <= 30 ppm/C | 17.1 ppm/C at 1.65 V, 20.6 ppm/C at 1.95 V | tt |
| ref_line | <= 0.1 %/V | 0.051 tt, 0.044 ss_hot, 0.024 ff_hot, 0.29 ss_cold (not met) | every corner |
| ref_iq | <= 5 uA | 3.72 uA | tt, 1.8 V, 27 C |

Loop gain, broken at VP (the gates of the three sources and of the bias copy
driven through a large inductor) with the detector in place, outside CI:

| corner | DC gain | crossover | phase margin | gain margin |
|---|---|---|---|---|
| tt | 72 dB | 0.45 MHz | 71 deg | 5.5 dB |
| ss_cold | 63 dB | 0.50 MHz | 75 deg | 3.7 dB |
| ss_hot | 72 dB | 0.28 MHz | 66 deg | 7.5 dB |
| ff_hot | 72 dB | 0.45 MHz | 61 deg | 7.4 dB |

`make headroom` prints ldo_ref's Vds - Vdsat at ss_cold and ss_hot. The
least are the input pair at ss_cold (0.10 V) and the pair's tail at ss_hot
(0.093 V); the second stage's sink keeps 0.17 V at ss_cold.

In a start-up at ss_cold, VP falls from VIN to 0.05 V in about 1.1 us while
the detector injects, VBG passes the detector's tap and peaks at 0.83 V near
1.6 us, and the loop brings it back with one undershoot (0.49 V) by 3.2 us.
The 0.17 V of VP below its rest is what costs the time at this corner.
