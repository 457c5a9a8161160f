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

RESULTS_TABLE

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

## Use

You need the tools of the chip machine image: ngspice 45, Icarus Verilog,
Yosys, tclsh, make, the sky130A kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failing item is listed in
`signoff/pending`.

```
make          # builds the sequencer views, then runs the function bench at typical
make test     # builds everything, runs the own tests, then signoff run on each configuration
```

`.ci/run` installs the Debian packages it needs and calls `make test`. One
bench at one corner runs with `signoff sim signoff/ldo.toml BENCH --corner tt`.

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
