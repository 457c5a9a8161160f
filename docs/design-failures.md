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
