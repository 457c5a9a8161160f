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
power-good.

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
      ldo_seq:  EN, CLK -> bias_en, amp_en, pass_en, PGOOD
```

## Results

Every figure below comes from `signoff run signoff/ldo.toml` on 2026-12-23,
simulated on the schematic (no cell is drawn yet) at the four locked corners:
tt (1.8 V, 27 C), ss_cold (1.65 V, -40 C), ss_hot (1.65 V, 105 C) and ff_hot
(1.95 V, 105 C), and at the supply and load points that each row names. The
worst case is given with where it occurs. Rows that are open are listed, with
their reasons, in `signoff/pending`, which `make test` prints; every run also
leaves the full table in build/signoff/ldo/spec/table.md.

| row | figure | limit | worst | where | state |
|---|---|---|---|---|---|
| function_typ | output error, 0-10 mA after PGOOD, tt | -1 to 1 % | 0.84 % | tt | met |
| function | output error, 0-10 mA after PGOOD | -2.5 to 2.5 % | 1.37 % | ss_hot | met |
| iq | quiescent current, no load | <= 60 uA | 59.8 uA | tt, 1.8 V, 27 C | met |
| shutdown | shutdown current | <= 1 uA | 0.0015 uA | ff_hot, 1.95 V, 27 C | met |
| shutdown_hot | shutdown current, 105 C (stretch) | <= 5 uA | 0.040 uA | ff_hot, 1.95 V, 105 C | met |
| pm | main-loop phase margin | >= 45 deg | 64 deg | ff_hot, 0 mA, 100 pF, 1.95 V | met |
| pm_stretch | main-loop phase margin (stretch) | >= 60 deg | 64 deg | ff_hot, 0 mA, 100 pF, 1.95 V | met |
| pm_afb | active-feedback loop phase margin | >= 45 deg | 33.1 deg (45.9 at tt) | ss_cold, 0 mA, 10 pF, 1.95 V | open |
| gm | main-loop gain margin | >= 10 dB | 8.4 dB (12.8 at tt) | ss_cold, 50 uA, 10 pF, 1.95 V | open |
| undershoot | undershoot, 0.1 to 10 mA in 1 us, 100 pF | <= 200 mV | 979 mV (884 at tt) | ff_hot, 1.65 V | open |
| overshoot | overshoot, 10 to 0.1 mA in 1 us, 100 pF | <= 200 mV | 555 mV (548 at tt) | ff_hot, 1.95 V | open |
| loadreg | VOUT at 10 mA against 0 mA, 1.65 V | -1 to 1 % | -0.93 % | ff_hot | met |
| accuracy | output error at 1 mA, mean +- 3 sigma of 30 samples | -2.5 to 2.5 % | -107 % (-94 to +74 at tt) | ff_hot | open |
| wake | EN to VOUT within 2 %, 1 mA | <= 20 us | 17.6 us | ss_hot, 1.65 V | met |
| startup | bias start-up | <= 3 us | 1.18 us | ss_cold | met |
| pgood_valid | PGOOD after VOUT is within 2 %, 1 and 10 mA (the project's own row) | >= 0 us | 1.97 us | ss_hot, 10 mA, 1.65 V | met |
| model | model's undershoot against the transistors' | -20 to 20 % | no model yet | - | open |
| seq_* | sequencer bench, reset test, flow | as locked | not built yet | - | open |

This first cut regulates across the load range at every corner, but three
weaknesses stand open. Its response to fast load changes at light load is
slow: a 10 mA step in 1 us moves VOUT by 250 to 980 mV, and the function
bench therefore ramps the load over 2 ms, so that it judges regulation and
leaves the transient to the step rows. The first stage's transconductance is
so small (about 0.1 uS) that stage mismatch gives offsets of 100 mV and more.
At ff_hot the no-load wake peaks at 1.92 V before PGOOD. The causes and the
candidate fixes are in docs/design-failures.md.

## Use

You need ngspice 45 (with its XSPICE d_cosim and the Icarus shim), Icarus
Verilog, Yosys, tclsh, make, the sky130A kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

```
make          # builds the sequencer views, then runs the function bench at typical
make test     # builds everything, runs the own tests, then signoff run on each configuration
```

`make` takes about 10 minutes, and `make test` about 25 minutes on 8 cores.

`.ci/run` installs the Debian packages it needs and calls `make test`. One
bench at one corner runs with `signoff sim signoff/ldo.toml BENCH --corner tt`.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VIN | supply | 1.65-1.95 V | input supply, also of the sequencer |
| VSS | supply | 0 V | ground |
| VOUT | output | 1.4 V | 0-10 mA into 10-100 pF; pulled to 0 V in sleep |
| VREF | input | 0.5 V | reference, MOS gates only |
| CLK | input | VIN logic | 1 MHz; may run in sleep |
| EN | input | VIN logic | wake request, low = sleep; hold it low while VIN ramps |
| PGOOD | output | VIN logic | high once the wake sequence is done, low at once when EN falls |

The regulator has no current limit: a load above 10 mA or a short on VOUT is
outside its specification.

## Records outside CI

| command | what it records |
|---|---|
| `make headroom` | Vds - Vdsat of every device that must stay saturated, ss_cold, 1.65 V, 10 mA (least: Mp, 73 mV) |
| `make ringdown` | no-load ring-down after a 50 uA pulse at 10 and 100 pF, every corner and both supply ends |
| `make wake-loaded` | wake into 10 mA at every corner and both supply ends (slowest: VOUT within 2 % 23.5 us after EN at ss_hot, 1.65 V; CI's pgood_valid row checks that PGOOD, at 25.5 us, comes later) |

## Files

| folder | contents |
|---|---|
| spice/ | leaf cells (ldo_bias, ldo_erramp, ldo_afb, ldo_sre, ldo_pass), ldo_core, tahr_ldo, the d_cosim view of the sequencer |
| rtl/ | the sequencer (SystemVerilog) and its make rules |
| flow/ | the sequencer's synthesis and the Tcl writer of its gate-level SPICE netlist |
| benches/ | ngspice decks, one a bench, and the loop-margin script |
| signoff/ | ldo.toml, the locked limits, the pending list |
| tests/ | own tests; cases/ holds their inputs |
| docs/ | review table, design failures |
