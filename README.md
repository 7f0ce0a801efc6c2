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

The table below holds the figures of the whole sign-off run of commit 5389d88
(`signoff run signoff/hodec.toml`, SIGNOFF OPEN). Every figure comes from a
transistor-level simulation of the schematic, that is xschem leaf cells with
junction areas and estimated wire loads. Nothing is extracted yet, and the
real-number model is not built yet.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion count error, four chop periods | at most 4 at tt | 2.0 | 4.8 (untrimmed) | 7.2 (untrimmed) | conversion |
| Conversion order margin | at least 1 | 30 | 26 | 36 | conversion |
| Preamplifier OTA DC gain | at least 66 dB | 73.8 dB | 74.3 dB | 73.1 dB | ota_ac |
| Preamplifier phase margin | at least 55 deg | 88.9 deg | 88.8 deg | 88.8 deg | ota_ac |
| Preamplifier CMFB phase margin | at least 55 deg | 81.9 deg | 82.2 deg | 81.6 deg | ota_ac |
| Residual offset after trim | at most 0.6% | 0.16% | 0.52% | 0.14% | trim |
| Offset after trim, four mismatch samples at 85 C | at most 0.6% | 0.20% worst | | | trim |
| Gain error after trim | at most 1% | 0.29% | 0.64% | 0.56% | trim |
| Supply current | at most 300 uA at tt | 71.7 uA | | | supply |
| Integrator phase margin | at least 55 deg | 75.8 deg | 80.2 deg | 67.0 deg | integ_ac |
| Reference loop overshoot | at most 10% | 2.3% | 3.6% | 0.2% | iref_step |
| Bias current after a supply ramp | 0.5 to 2 of design | 0.99 | 0.78 | 1.32 | startup |

The conversion bench applies no trim, so its count at ss_cold and ff_hot
carries the gain of the capacitor corner. The supply current holds the analog
core and its phase buffers, not the control logic, which runs in d_cosim.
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
