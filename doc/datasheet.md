# tahr_ldo datasheet

tahr_ldo is a capacitor-less low-dropout regulator, delivered as a hard macro
on SKY130 (sky130A). It supplies 1.4 V at up to 10 mA to a power-gated domain
from a 1.65 to 1.95 V input, over -40 to 105 C, into 10 to 100 pF of load
capacitance. No external capacitor is needed. The loop is compensated by
active feedback: a small gain stage drives a Miller capacitor of 0.12 pF into
the first stage's output, and a feedforward PMOS from that node into VOUT
places a zero on the pass gate's pole (after "A Novel Frequency Compensation
Scheme for On-Chip Low-Dropout Voltage Regulators", sections III-A and
III-B). A capacitively coupled pull-down speeds up the pass gate on load
steps. The on-chip compensation totals 1.988 pF on the kit's MIM model at
typical passives, area and edges (Cm 0.117 pF, the Miller capacitor beside
Mp's gate-drain 1.326 pF, the divider's MIM 0.240 pF and the slew path's Ca
0.305 pF).

The reference comes either from the VREF pin or from the on-chip bandgap
ldo_ref, selected by REF_SEL. The on-chip reference is trimmed by a six-bit
code on TRIM5..TRIM0, which you choose once per part on VOUT.

In sleep the macro draws under 1 uA and holds VOUT at 0 V. When you raise EN,
a clocked sequencer enables the bias, the amplifiers and the pass device in
order, and asserts PGOOD once VOUT has settled (in internal mode only on
ldo_ref's schematic; see Internal mode).

## Block diagram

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

| block | function |
|---|---|
| ldo_erramp | PMOS-input folded-cascode error amplifier with a class-AB common-source second stage driving the pass gate (VG) |
| ldo_afb | active-feedback stage Av from the divider tap to X, Miller capacitor Cm from X to N1, feedforward PMOS gm4 from N1 into VOUT |
| ldo_sre | slew-rate enhancement: Ca from VOUT into a common-source stage that pulls VG down through M14 |
| ldo_pass | PMOS pass device Mp, the 1.4 V divider to FB, the VG clamp and VOUT pull-down used in sleep, the soft start |
| ldo_bias | beta-multiplier bias with start-up and power-down switches |
| ldo_seq | wake-up sequencer, synthesised from SystemVerilog into the kit's standard cells, with the register of REF_SEL and TRIM |
| ldo_ref | current-mode bandgap, 0.5 V at the nominal code, six-bit trim of R3, start-up and power-down |
| ldo_refsel | two NMOS switches that pass VBG (REF_SEL high) or the VREF pin (low) to the core |

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.65-1.95 V | input supply, also of the sequencer |
| VSS | supply | 0 V | ground |
| VOUT | output | 1.4 V | regulated output, 0-10 mA into 10-100 pF, pulled to 0 V in sleep |
| VREF | input | 0.5 V | reference in pin mode, loaded by MOS gates only; unused in internal mode |
| CLK | input | VIN logic | sequencer clock, 1 MHz, may run in sleep |
| EN | input | VIN logic | wake request, low for sleep, asynchronous |
| PGOOD | output | VIN logic | asserted once the wake sequence is done, deasserted at once when EN falls |
| REF_SEL | input | VIN logic | high: on-chip reference; low: the VREF pin |
| TRIM5..TRIM0 | input | VIN logic | trim code of the on-chip reference, TRIM5 the MSB, 100000 nominal |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| input supply VIN | 1.65 | 1.8 | 1.95 | V |
| temperature | -40 | 27 | 105 | C |
| load current | 0 | | 10 | mA |
| load capacitance on VOUT | 10 | | 100 | pF |
| VREF | | 0.5 | | V |
| CLK frequency | | 1 | | MHz |

Every figure below was simulated with VREF, CLK and EN driven through
10 kOhm with 10 ns edges. The wake timing counts CLK periods, so it scales
with the clock.

## Electrical characteristics

The limits are the specification's, and rows marked (own) are the project's
additions. Every worst figure comes from one full `signoff run
signoff/ldo.toml` in a clean clone of commit 08fa545 on 2026-12-24 (`.ci/run`,
which runs `make test`), at the four
locked corners: tt (1.8 V, 27 C), ss_cold (1.65 V, -40 C), ss_hot (1.65 V,
105 C) and ff_hot (1.95 V, 105 C), at the supply and load points of each row.
The run column names the bench, and the run leaves this table in
build/signoff/ldo/spec/table.md.

The source column says what was simulated. Extracted means the extracted
layouts of ldo_erramp, ldo_afb and ldo_sre with the schematics of ldo_bias
and ldo_pass, which are not drawn, and of ldo_ref and ldo_refsel. Every
transistor row below ran on that netlist, and signoff reports it as "on the
schematic" because some of its cells are schematics. The sequencer rows come from logic simulation and the
OpenROAD flow.

| row | quantity | limit | worst | where | run | source | state |
|---|---|---|---|---|---|---|---|
| function_typ | output error after PGOOD, 0 to 10 mA, typical | -1 to 1 % | -1.78 % | tt, start of the ramp from no load | function | extracted | not met |
| function | output error after PGOOD, 0 to 10 mA | -2.5 to 2.5 % | -2.26 % | ss_hot | function | extracted | met |
| iq | quiescent current, no load, 1.8 V, 27 C, typical | <= 60 uA | 53.4 uA | tt | iq | extracted, routed sequencer | met |
| shutdown | sleep current, 1.95 V, 27 C | <= 1 uA | 0.0045 uA | ff_hot | shutdown | extracted, routed sequencer | met |
| shutdown_hot | sleep current, 1.95 V, 105 C (stretch) | <= 5 uA | 0.149 uA | ff_hot | shutdown | extracted, routed sequencer | met |
| pm | main-loop phase margin, broken at the error amplifier's input (FBI) with Av still sensing the divider tap, 0 to 10 mA, 10 to 100 pF | >= 45 deg | 61.5 deg | ff_hot, 0 mA, 100 pF, 1.65 V | loop | extracted | met |
| pm_stretch | the same (stretch) | >= 60 deg | 61.5 deg | ff_hot, 0 mA, 100 pF, 1.65 V | loop | extracted | met |
| pm_afb | active-feedback loop phase margin, broken at Av's input with the main loop held open at FBI (with the main loop closed, that break gives a lower margin at light load into 100 pF), same points | >= 45 deg | 51.1 deg | ss_hot, 0 mA, 10 pF, 1.95 V | loop | extracted | met |
| gm | main-loop gain margin, same points | >= 10 dB | 14.8 dB | ff_hot, 50 uA, 100 pF, 1.65 V | loop | extracted | met |
| undershoot | 0.1 to 10 mA step, 1 us edges, 100 pF | <= 200 mV | 131 mV | ss_hot, 1.65 V | step | extracted | met |
| overshoot | 10 to 0.1 mA step, 1 us edges, 100 pF | <= 200 mV | 92 mV | ss_cold, 1.65 V | step | extracted | met |
| loadreg | VOUT at 10 mA against no load, 1.65 V | -1 to 1 % | -0.0015 % | ff_hot | loadreg | extracted | met |
| accuracy | output error before trim, 1 mA, mean +- 3 sigma, 30 samples | +-2.5 % | 1.65 % | ss_cold | accuracy | extracted | met |
| wake | EN to VOUT within 2 %, 1 mA | <= 20 us | 11.4 us | ss_hot, 1.65 V | wake | extracted | met |
| startup | bias enable to reference current settled | <= 3 us | 1.18 us | ss_cold | startup | schematic (ldo_bias) | met |
| model | model's undershoot against the transistors' | -20 to 20 % | -8.9 % | ss_cold | model | model against extracted core | met |
| model_psr (own) | model's VOUT/VIN at 100 kHz against the transistors', 0.1 and 10 mA, 100 pF | -3 to 3 dB | +0.62 dB | ss_cold | model | model against extracted core | met |
| model_line (own) | model's line step against the transistors', both edges, 1 and 10 mA, 100 pF | -20 to 20 % | -13.1 % | ss_cold | model | model against extracted core | met |
| seq_failures | sequencer bench, failed checks | 0 | 0 | tt | seq_bench | RTL in d_cosim around the model | met |
| seq_checks | sequencer bench, checks made | >= 10 | 15 | tt | seq_bench | RTL in d_cosim around the model | met |
| seq_reset | unknown outputs after reset in Icarus | 0 | 0 | tt | seq_reset | RTL and routed netlist | met |
| seq_setup | worst setup slack, 5 % derate | >= 0 ns | 996.4 ns | slow Liberty (ss, 100 C, 1.60 V) | seq_flow | routed, extracted | met |
| seq_hold | worst hold slack, 5 % derate | >= 0 ns | 0.194 ns | fast Liberty (ff, -40 C, 1.95 V) | seq_flow | routed, extracted | met |
| seq_route | violations after routing | 0 | 0 | detailed routing | seq_flow | routed | met |
| pgood_valid (own) | PGOOD after VOUT is within 2 %, 1 and 10 mA | >= 0 us | 14.1 us | ss_hot, 1 mA, 1.65 V | wake | extracted | met |
| wake_peak (own) | highest VOUT on a wake, no load and 1 mA | <= 1.47 V | 1.423 V | ff_hot, no load, 1.95 V | wake | extracted | met |
| pm_afb_margin (own) | pm_afb held 5 deg above the locked row, same points | >= 50 deg | 51.1 deg | ss_hot, 0 mA, 10 pF, 1.95 V | loop | extracted | met |
| pm_afb_cold (own) | pm_afb at ff with low passives, -40 C, 1.95 V, 70 to 200 uA, 100 pF | >= 45 deg | 46.3 deg | 130 uA | loop | extracted | met |
| comp_total (own) | Cm, Cf, C1 and Ca, each on the kit's MIM model, typical passives | <= 2 pF | 1.988 pF | tt | comp_total | kit model, sizes from the extracted ldo_afb and ldo_sre and the schematic ldo_pass | met |
| rail_excursion (own) | largest excursion of N1, X, VG, FB or VOUT past VIN or VSS, wake and the sleep after it, no load and 1 mA | <= 0.3 V | 0.044 V | ss_hot, no load, 1.65 V | wake | extracted | met |

The rows of the project's own come from the same run. The pm rows take 0, 50
and 500 uA, 3 and 10 mA. Between 70 and 200 uA into 100 pF, where Mp's
weak-inversion pole nears the active-feedback loop's crossing, pm_afb is at
least 51.6 deg at the four locked corners (ff_hot, 200 uA, 1.95 V, from
`signoff sim signoff/ldo.toml loop --corner tt,ss_cold,ss_hot,ff_hot --at
iload=70u,100u,130u,200u --at cload=100p --at vdd=1.65,1.95`, extracted), and
46.3 deg at ff with low passives at -40 C (pm_afb_cold).

function_typ is open: with the load ramped in 50 us from no load, VOUT dips
25 mV at the start of the ramp, while Mp leaves its idle current of about
7.5 uA, and rises 14 mV above 1.4 V at the end of the ramp down. Four recorded
attempts (Design failures, Light load) did not bring it within 1 %.

Quiescent current by block, at tt, 1.8 V, no load, from `make iq-breakdown`
(extracted drawn cells): bias 2.1 uA, error amplifier 9.4 uA, active feedback
36.4 uA (gm4 22.6 uA returned by a 26.1 uA sink, Av 8 uA), slew path 1.3 uA,
divider 4.0 uA.

## Wake sequence

The sequencer (rtl/ldo_seq.sv) passes EN through a two-flop synchroniser and
then counts CLK periods. Its parameters set the counts.

| step | asserted | when | parameter |
|---|---|---|---|
| 1 | BIAS_EN (bias on) | within 2 CLK periods after EN rises, and within one when EN rises while CLK is high | two-flop synchroniser, clocked through the AND of EN and CLK at the port |
| 2 | AMP_EN (amplifiers on) | 3 periods after BIAS_EN | AMP_CYCLES = 3 |
| 3 | PASS_EN (pass device released through the soft start) | 2 periods after AMP_EN | PASS_CYCLES = 2 |
| 4 | PGOOD | 19 periods after PASS_EN | PGOOD_CYCLES = 19 |

At 1 MHz, PGOOD is therefore asserted at most 26 us after EN. In the run
behind the wake curve below (ss_hot, 1.65 V, 1 mA, EN rising at 2.0 us),
BIAS_EN rises at 3.5 us, AMP_EN at 6.5 us, PASS_EN at 8.5 us and PGOOD at
27.5 us. VOUT stays near 0 V until about 11.6 us, then rises and is within
2 % of 1.4 V from 13.4 us on, 11.4 us after EN, which leaves 14.1 us before
PGOOD. At the same corner and 10 mA the clean-clone run's pgood_valid row
gives 14.2 us between VOUT settling and PGOOD, so VOUT settles about 11.3 us
after EN.

REF_SEL and TRIM are sampled on the first gated CLK edge after BIAS_EN, one
period after it, and held until EN falls. They must be steady from EN rising
until then. In internal mode ldo_ref is enabled at that edge, which leaves it
four periods before PASS_EN.

When EN falls, at any point of the sequence, PGOOD and the three enables are
cleared at once without waiting for CLK, VG is pulled to VIN and VOUT to 0 V.
A pulse on EN shorter than a CLK period clears the sequence, which then starts
again from the synchroniser. If CLK stops, the sequence holds where it is,
and an awake regulator stays awake.

![wake sequence](plots/wake.png)

`make sheet-wake`, from `signoff sim signoff/ldo.toml wake --corner ss_hot
--at vdd=1.65 --at rload=1.4k --at ref_sel=0 --at temp=105 --at plot=1`:
extracted core, pin mode, sequencer in d_cosim, 100 pF and 1.4 kOhm on VOUT.

## On-chip reference

ldo_ref is a current-mode bandgap after "A Self-Adaptive DC/DC Buck Converter
Control Modulation Design", section 4. An amplifier holds the emitters of one
PNP and of eight in parallel at one voltage, so that Delta-VBE/R1 gives a PTAT
current and VBE/R2 a CTAT one; their sum, copied into R3, gives VBG = 0.5 V at
the nominal code. R1, R2 and R3 are built from one poly unit, so their
temperature coefficient cancels in the ratios. A start-up detector pulls the
amplifier's gate line down until VBG is above a tap of R2 at 0.42 of VBE, and
EN low holds every gate line at its off rail. ldo_refsel passes VBG to the
core when REF_SEL is high and the VREF pin when it is low, and a 1.2 pF
capacitor on its output filters the error amplifier's kicks on a wake.

| quantity | value | run |
|---|---|---|
| VBG at code 100000 | 0.4977-0.4995 V over the four corners | ref_cell (signoff/ldo_ref.toml, extracted cell) |
| untrimmed spread of VBG | 1.71-1.78 % sigma, 30 samples a corner | ref_start |
| trim step | 0.17-0.23 % of VBG at the nominal sample, monotone | operating points at all 64 codes (doc/reference.md) |
| trim range | -6.9 % (000000) to +6.7 % (111111) | the same |
| supply current | 3.70 uA at tt, 1.8 V, 27 C | ref_iq |

### Choosing a code

You choose the code once per part, with REF_SEL high, at 27 C and a load of
about 1 mA. A higher code gives a higher VOUT, by about 0.2 % a step, so a
bisection from 100000 on VOUT finds the code in six measurements; check the
neighbouring codes as well, because a step at a major carry can be up to 0.3 %
with mismatch. Then store the code and drive TRIM5..TRIM0 with it whenever EN
rises. The trim search bench (benches/trim.tcl) does the same in simulation
for every mismatch sample: it closes the core at 1 mA on ldo_ref, picks the
code on VOUT at 27 C and holds it at -40 and 105 C. Choosing the code on VBG
alone would leave the error amplifier's own offset, up to 1.65 %, in VOUT.

![VBG against temperature](plots/ref_vbg_temp.png)

`make sheet-ref`, from `signoff sim signoff/ldo.toml ref_tempco --corner tt
--at vdd=1.8 --at code=0,32,63 --at plot=1`: ldo_ref's schematic alone, each
point a start from zero at its temperature. The box over -40 to 105 C is
23.7 ppm/C at code 100000, 26.7 ppm/C at 000000 and 21.4 ppm/C at 111111.

### Internal mode

With the drawn ldo_ref the internal mode fails. With its extracted netlist in
the whole macro (REF_SEL high, code 100000, 1 mA and 100 pF on VOUT, CLK at
1 MHz), at tt, -40 C and 1.95 V VOUT has not settled when PGOOD is asserted
and overshoots far above 1.47 V; at the cold corners at 1.65 V VOUT overshoots
above 1.47 V; and ref_trimmed_hot fails at ff_hot. Until the layout is
repaired (Layout), use the pin mode.

The rows below are the project's own and hold on ldo_ref's schematic alone:
the regulator's benches simulate it with the core's drawn cells extracted.
They come from the same clean-clone run as the table above.

| row | quantity | limit | worst | where | run | state |
|---|---|---|---|---|---|---|
| ref_trimmed | VOUT error at 27 C after trim, 1 mA, mean +- 3 sigma, 30 samples | -1 to 1 % | +0.21 % | ss_cold | trim | met |
| ref_trimmed_cold | the same code held at -40 C | -1 to 1 % | -0.66 % | ss_cold | trim | met |
| ref_trimmed_hot | the same code held at 105 C | -1 to 1 % | -0.94 % | ff_hot | trim | met |
| ref_start | EN to VBG within 0.5 % of its final value, from zero, every one of 30 samples | <= 3 us | 4.49 us | ss_cold, sample 20 | ref_start | not met (23 of 30 samples at ss_cold) |
| ref_tempco | box over -40 to 105 C, nominal code, both supply ends | <= 30 ppm/C | 23.5 ppm/C | tt, 1.95 V | ref_tempco | met |
| ref_line | VBG from 1.65 to 1.95 V | <= 0.1 %/V | 0.043 %/V | ss_cold | ref_line | met |
| ref_iq | ldo_ref's supply current | <= 5 uA | 3.70 uA | tt | ref_iq | met |
| wake_int | EN to VOUT within 2 % at 1 mA, both supply ends | <= 20 us | 11.4 us | ss_hot, 1.65 V | wake | met |
| wake_peak_int | highest VOUT on a wake, no load and 1 mA, both supply ends | <= 1.47 V | 1.423 V | tt, no load, 1.65 V | wake | met |
| iq_int | the whole macro, no load, 1.8 V, 27 C | <= 60 uA | 56.9 uA | tt | wake (supply current after PGOOD) | met |
| shutdown_int | sleep current with REF_SEL high, 1.95 V, 27 C | <= 1 uA | 0.0045 uA | ff_hot | shutdown | met |

iq_int is read from the wake bench's supply current 34-39 us after EN at no
load, with the sequencer's logic in d_cosim. That leaves out the logic
cells' clock current, 0.15 uA at tt in pin mode (53.23 uA there against the
gate-level iq bench's 53.38 uA), so the whole macro draws about 57.1 uA in
internal mode.

In the internal mode the VREF pin was held at a wrong 0.3 V, and the core's
VREF read 0.4977-0.4996 V, so the pin side of ldo_refsel stays open. At
ss_cold 23 of 30 starts of the reference take 3.0-4.49 us: the detector lets
go only after VBG has overshot to about 0.8 V. Because ldo_ref is enabled four
CLK periods before PASS_EN, the wake still meets its 20 us (wake_int).

## Typical characteristics

Each curve is a PNG in doc/plots, made by the make target named under it from
the run named there. `make datasheet-plots` makes them all (about an hour,
mostly the three quiescent-current runs) and needs gnuplot-nox and KLayout.
Extracted means the drawn cells from their extracted layouts, as in the table.

### Load transient

![load step into 100 pF](plots/step_100pF.png)

![load step into 10 pF](plots/step_10pF.png)

`make sheet-step`, from `signoff sim signoff/ldo.toml step --corner ss_hot
--at vdd=1.65 --at plot=1`: extracted core, load stepped 0.1 to 10 mA at
10 us and back at 40 us with 1 us edges, at the corner where the undershoot is
largest. The left column shows the step up, the right one the release. In this
run the undershoot is 131 mV into 100 pF and 115 mV into 10 pF, and the
overshoot into 100 pF is 90 mV. Most of the undershoot comes in the first
100 ns of the edge, while Mp leaves its light-load idle current.

### Loop gain

![main-loop gain and phase](plots/loop_gain.png)

`make sheet-loop`, from `signoff sim signoff/ldo.toml loop --corner tt --at
vdd=1.8 --at temp=27 --at iload=0,10m --at cload=10p,100p`: extracted core, main loop
broken at the error amplifier's input (FBI) with Av still sensing the divider
tap, Middlebrook's loop gain from double injection (benches/bode.tcl). The
active-feedback loop (pm_afb) is broken at Av's input with the main loop held
open at FBI; with the main loop closed, that break gives a lower margin at
light load into 100 pF. A break at the divider tap itself, ahead of both FBI
and Av's input, opens both loops at once and is not what the pm rows measure.
In these runs the phase margin is 69.2 deg at no load and 100 pF, and 79.6 to
80.9 deg at the other three points, with the unity-gain crossing between 361
and 410 kHz.

### Quiescent current against temperature

![quiescent current against temperature](plots/iq_temp.png)

`make sheet-iq`, from `signoff sim records/ldo_records.toml iq --corner tt
--at vdd=1.8 --at temp=-40,27,105`: the drawn cells from their extracted
layouts and ldo_bias and ldo_pass from their schematics, with the gate-level
sequencer, no load, awake, CLK running, the VIN current averaged over 28 to
32 us after EN. The records configuration gives each of these runs up to
60 minutes. The current is 46.5 uA at -40 C, 53.4 uA at 27 C and 61.0 uA at
105 C. Note that the 60 uA limit applies at 27 C alone, so the hot figure is
above it without missing a row.

### Power-supply rejection against frequency

![power-supply rejection, extracted core and model](plots/supply_psr.png)

`make sheet-psr`, from `signoff sim signoff/ldo.toml psr --corner tt,ss_hot
--at iload=10m --at cload=100p --at plot=1`: extracted core, VOUT against VIN
from an .ac run at 10 mA into 100 pF, at tt and at ss_hot, where the rejection
at 100 kHz is least. The dashed curves are the Verilog-A model with the
parameters that the model bench fits at the same corner (`signoff sim
signoff/ldo.toml model`). The rejection falls by 20 dB a decade from about
100 Hz, as the loop gain does, and is lost above a few MHz.

The table comes from `signoff sim signoff/ldo.toml psr --corner
tt,ss_cold,ss_hot,ff_hot --at iload=100u,10m --at cload=10p,100p -j 2`
(extracted core, at each corner's own supply), in dB of VOUT/VIN. `make
supply-records` runs it, and the line-step run below. Peak is
the highest value between 10 Hz and 100 MHz.

| corner | load, capacitance | 10 Hz | 100 kHz | 1 MHz | peak |
|---|---|---|---|---|---|
| tt, 1.8 V | 0.1 mA, 10 pF | -85.2 | -23.5 | -9.6 | -1.7 |
| tt, 1.8 V | 0.1 mA, 100 pF | -85.2 | -23.5 | -7.9 | -3.9 |
| tt, 1.8 V | 10 mA, 10 pF | -85.5 | -23.5 | -10.3 | +2.2 |
| tt, 1.8 V | 10 mA, 100 pF | -85.5 | -23.5 | -10.2 | +2.7 |
| ss_cold, 1.65 V | 0.1 mA, 10 pF | -74.3 | -22.4 | -8.5 | -0.7 |
| ss_cold, 1.65 V | 0.1 mA, 100 pF | -74.3 | -22.4 | -6.8 | -3.0 |
| ss_cold, 1.65 V | 10 mA, 10 pF | -74.5 | -22.3 | -8.4 | +1.9 |
| ss_cold, 1.65 V | 10 mA, 100 pF | -74.5 | -22.3 | -8.4 | +2.2 |
| ss_hot, 1.65 V | 0.1 mA, 10 pF | -80.3 | -21.5 | -9.0 | -1.6 |
| ss_hot, 1.65 V | 0.1 mA, 100 pF | -80.3 | -21.5 | -7.0 | -4.4 |
| ss_hot, 1.65 V | 10 mA, 10 pF | -80.6 | -21.4 | -8.3 | +1.8 |
| ss_hot, 1.65 V | 10 mA, 100 pF | -80.6 | -21.4 | -8.3 | +2.1 |
| ff_hot, 1.95 V | 0.1 mA, 10 pF | -86.2 | -26.7 | -10.7 | -2.7 |
| ff_hot, 1.95 V | 0.1 mA, 100 pF | -86.2 | -26.7 | -9.3 | -4.8 |
| ff_hot, 1.95 V | 10 mA, 10 pF | -87.1 | -26.7 | -11.7 | +2.4 |
| ff_hot, 1.95 V | 10 mA, 100 pF | -87.1 | -26.7 | -11.7 | +3.1 |

At 10 mA into 100 pF, VOUT follows VIN within 3 dB from about 3.5 to 50 MHz
and moves more than VIN from 5.6 to 22 MHz (+2.7 dB at 9 MHz at tt). If your
supply carries ripple in that band, filter it before VIN.

### Line transient

![line transient, extracted core and model](plots/supply_line.png)

`make sheet-line`, from `signoff sim signoff/ldo.toml line --corner
tt,ss_cold --at iload=10m --at plot=1`: extracted core, 10 mA into 100 pF, VIN
stepped from 1.65 to 1.95 V at 10 us and back at 30 us, each edge in 1 us, at
tt and at ss_cold, where the dip is largest. The dashed curves are the model
fitted at the same corner. The left panel shows the rising edge, the right one
the falling edge.

The table comes from `signoff sim signoff/ldo.toml line --corner
tt,ss_cold,ss_hot,ff_hot --at iload=1m,10m -j 2` (extracted core, 100 pF).
Each figure is the peak deviation of VOUT from its level settled before the
edge, signed as VOUT moves: VOUT rises when VIN rises and dips when VIN falls.
The bench starts at the corner's own supply and moves VIN to 1.65 V before the
first edge.

| corner | load | VIN rising (mV) | VIN falling (mV) |
|---|---|---|---|
| tt | 1 mA | +28.3 | -36.7 |
| tt | 10 mA | +28.2 | -37.3 |
| ss_cold | 1 mA | +30.5 | -45.0 |
| ss_cold | 10 mA | +30.5 | -45.6 |
| ss_hot | 1 mA | +34.9 | -42.7 |
| ss_hot | 10 mA | +34.6 | -43.6 |
| ff_hot | 1 mA | +21.1 | -25.6 |
| ff_hot | 10 mA | +20.8 | -26.3 |

In the plotted runs VOUT is back within 1 mV of its level 0.7 to 1.0 us
after the end of each edge. The settled output at 1.95 V differs
from that at 1.65 V by less than 0.03 mV at every corner and load.

The psr and line benches are records that no row judges. `signoff run` does
not run them (it notes them as not run because no row uses them), so CI
gives neither of these tables. Rerun the commands above after a change to the
core. The model's agreement with both benches is judged in CI by the rows
model_psr and model_line, whose transistor side the model bench simulates
itself.

## Layout

The error amplifier, the active-feedback stage, the slew path and the on-chip
reference are drawn. The pass device, the divider, the bias and the reference
switch stay schematics for now.

| cell | size |
|---|---|
| ldo_erramp | 152.14 x 66.58 um |
| ldo_afb | 73.91 x 84.63 um |
| ldo_sre | 69.50 x 49.70 um |
| ldo_ref | 183.69 x 355.38 um |

In ldo_ref the 641 poly units (res_high_po_0p35, l = 10 um) stand in one
array of six rows of 116 columns, with shorted dummy units at both ends of
every row. R1, both halves of R2 and R3 share the four lower rows in equal
parts, cut into runs of about four units that alternate along each row, so
that R2/R1 and R3/R1 see the same gradients. The branch sources' degeneration
with the Miller zero's resistor, and the load degeneration with the trim
steps, fill the two upper rows in the same way. The nine PNPs form a 5 x 5
array with Q1 in the centre, Q2's eight units around it and a ring of sixteen
dummies whose emitter, base and collector are all on VSS. The input pair, the
three branch sources and the mirror load each sit side by side between
dummies. The start-up detector's nodes S and KD are each kept within one
wiring channel, because they move on tens of nA: with about 90 fF of wire on
each, VBG overshot to 1.3 V during start-up and the injection started again.
`signoff run signoff/ldo_ref.toml` judges the drawn cell on its own bench,
VBG at the nominal code 6 us after EN (0.4977-0.4995 V over the four corners,
against 0.5 V +- 3 %).
The regulator's benches still simulate ldo_ref's schematic, and with the
extracted cell the internal mode fails (Internal mode). On the extracted
cell the start-up from zero takes 3.7-7.0 us at the four corners (nominal
samples, ref_start allows 3 us) and VBG peaks at 0.91-1.15 V, and at tt,
-40 C and 1.95 V VBG has not settled 12 us after EN, because 35-75 fF of wire
on each of Y1, Y0, VP and ZC slows the amplifier's recovery once the detector
lets go. The layout must become more compact before the regulator is signed
off on it (signoff/pending).

![ldo_erramp layout](plots/layout_ldo_erramp.png)

![ldo_afb layout](plots/layout_ldo_afb.png)

![ldo_sre layout](plots/layout_ldo_sre.png)

![ldo_ref layout](plots/layout_ldo_ref.png)

`make sheet-layout`: KLayout in batch (layout/picture.py) on
build/layout/*.gds from `make layout`, with the kit's layer colours.

## Application notes

### Enable while VIN ramps

Hold EN low until VIN is within its operating range. The sequencer has no
power-on reset of its own, because its flops are cleared by EN alone. While EN
is low, VG is clamped to VIN and VOUT is pulled to 0 V, so the output stays
off during the ramp.

### No current limit

The regulator has no current limit. A load above 10 mA, or a short on VOUT,
is outside this specification, and you must prevent it at the chip level.

### Load capacitance

Keep the total capacitance on VOUT, wiring and the load's own decoupling
included, between 10 and 100 pF. The loop margins and the step response in
this datasheet were simulated at 10 and 100 pF and hold over that range only.

### Reference and clock

VREF drives MOS gates only. CLK may keep running in sleep: it enters the
sequencer through a gate that EN holds closed, and the sleep current in the
table was simulated with CLK running.
