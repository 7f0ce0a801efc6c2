# HODEC

HODEC is a capacitance-to-digital hard macro on SKY130 for a four-arm MEMS
pressure and respiration bridge. It runs from 1.7 to 1.9 V over -20 to 85 C
and is specified for 14-bit resolution at a 100 Hz output rate over a 1 pF
differential span. A chopped switched-capacitor preamplifier turns the bridge
imbalance into a voltage, a passive switched-capacitor demodulator turns that
into a charge, and a self-oscillated noise-shaping integrating dual-slope
converter counts the charge against cascoded slope currents that are set by
the reference across a switched-capacitor resistor.

```
            VREF                                 VREF, CLK phases
             |                                          |
  [excite]--EXP/EXN-->( bridge )--INP/INN-->[preamp_ota + gain_array x2]--vop/von-->[demod]--vx-->[integrator]--vint-->[comparator]--CMP--+
     |                               ^                                                   ^                                              |
     +--attenuated drive------->[offset_array]                                      [slope_dac] <-- UP/DN --------------[hodec_ctrl]<---+
  [bias] --> IB to preamp_ota, integrator, slope_dac                                                                         | count, drdy
```

The design, its ports and its timing are described in the HODEC datasheet.
The faults found in the plan before design work are kept in HODEC design
review, and the design failures met since in HODEC design failures. All three
are in doc/.

## Results

The table below holds the figures of the last whole sign-off run. Every
figure comes from a transistor-level simulation of the schematic (xschem leaf
cells with junction areas and estimated wire loads). Nothing is extracted yet,
and the real-number model is not built yet.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Conversion count error, four chop periods | at most 4 (tt) | RESULT | RESULT | RESULT | conversion bench, schematic |
| Conversion order margin | at least 1 | RESULT | RESULT | RESULT | conversion bench, schematic |
| Preamplifier OTA DC gain | at least 66 dB | RESULT | RESULT | RESULT | ota_ac bench, schematic |
| Preamplifier phase margin | at least 55 deg | RESULT | RESULT | RESULT | ota_ac bench, schematic |
| Preamplifier CMFB phase margin | at least 55 deg | RESULT | RESULT | RESULT | ota_ac bench, schematic |
| Residual offset after trim | at most 0.6% | RESULT | RESULT | RESULT | trim bench, schematic |
| Gain error after trim | at most 1% | RESULT | RESULT | RESULT | trim bench, schematic |
| Supply current | at most 300 uA (tt) | RESULT | | | supply bench, schematic |
| Integrator phase margin | at least 55 deg | RESULT | RESULT | RESULT | integ_ac bench, schematic |
| Reference loop overshoot | at most 10% | RESULT | RESULT | RESULT | iref_step bench, schematic |
| Bias current after a supply ramp | 0.5 to 2 of design | RESULT | RESULT | RESULT | startup bench, schematic |

Rows that are not met or not built yet are listed, each with its reason, in
signoff/pending, which CI prints.

## Set-up

HODEC needs the SKY130 PDK under `PDK_ROOT`, xschem, ngspice 45 with
d_cosim, Icarus Verilog 13, Python 3.11 with NumPy and pytest, and the
`signoff` command, which judges every bench against the specification's
limits. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

```
make all
make check
```

`make all` netlists the leaf cells and builds the control logic for Icarus.
`make check` runs the unit tests and the whole sign-off, and is what CI runs.
`make convert` runs one transistor-level conversion at tt and prints the
counts of the three imbalances.
