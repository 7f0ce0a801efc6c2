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
  [bias] --> IB to preamp_ota, integrator, slope_dac                                                                         | count, data, drdy, ovr
```

The design, its ports and its timing are described in the HODEC datasheet.
The faults found in the plan before design work are kept in HODEC design
review, and the design failures met since in HODEC design failures. All three
are in doc/.

## Results

The table below holds the figures of the sign-off run of commit 0a55b9d
(`bash .ci/run` on a clean clone beside the project, 12.7 minutes of wall
time and 86.2 minutes of processor time on 8 cores of a faster machine than
earlier runs: each trim took about 4 processor minutes against 11 to 12 in
the run of commit c789e37, with the same figures). The drawn preamplifier OTA is
simulated from its extracted layout, with the parallel fingers of each device
folded into one instance, and every other cell from its schematic with
junction areas and estimated wire loads. The model rows come from the
real-number model, whose noise is an estimate from .noise and kT/C, and the
logic and flow rows from Icarus and the OpenROAD flow. The margin is the
distance of the worst corner from the limit.

| Row | Limit | tt | ss_cold | ff_hot | Margin | Bench |
|---|---|---|---|---|---|---|
| resolution | at least 14 bits | 15.96 | 16.09 | 16.11 | 1.96 bits | model |
| resolution_stretch | at least 15 bits, printed only | 15.96 | 16.09 | 16.11 | 0.96 bits | model |
| inl | at most 0.05% | 0.0024% | 0.0028% | 0.0030% | 0.047% | model |
| model_agreement | at most 1% | 0.078% | 0.031% | 0.101% | 0.90% | model |
| conversion_typical | at most 4 at tt | 2.77 | | | 1.23 | conversion |
| conversion_order | at least 1 | 28 | 22 | 34 | 21 | conversion |
| conversion_span_overload | at most 0 | 0 | 0 | 0 | 0 | conversion, span run |
| preamp_gain | at least 66 dB | 70.9 dB | 71.3 dB | 70.3 dB | 4.3 dB | ota_ac |
| preamp_pm | at least 55 deg | 88.6 deg | 88.5 deg | 88.5 deg | 33.5 deg | ota_ac |
| preamp_cm_pm | at least 55 deg | 81.9 deg | 82.0 deg | 81.7 deg | 26.7 deg | ota_ac |
| preamp_pm_extracted | at least 55 deg | 88.6 deg | 88.5 deg | 88.5 deg | 33.5 deg | ota_ac, drawn cell alone |
| preamp_gain_extracted | at least 66 dB | 70.9 dB | 71.3 dB | 70.3 dB | 4.3 dB | ota_ac, drawn cell alone |
| offset | at most 0.6% | 0.19% | 0.38% | 0.33% | 0.22% | trim |
| offset_mismatch, 4 samples at 85 C | at most 0.6% | 0.23% worst | | | 0.37% | trim |
| gain_error | at most 1% | 0.15% | 0.27% | 0.45% | 0.55% | trim |
| gain_mismatch, 4 samples at 85 C | at most 1% | 0.45% worst | | | 0.55% | trim |
| supply_current | at most 300 uA at tt | 71.2 uA | | | 229 uA | supply |
| integrator_pm | at least 55 deg | 75.8 deg | 80.2 deg | 67.0 deg | 12.0 deg | integ_ac |
| iref_overshoot | at most 10% | 0.54% | 0.32% | 0.85% | 9.2% | iref_step |
| bias_startup | 0.5 to 2 | 0.99 | 0.78 | 1.32 | 0.28 | startup |
| logic_bench | 0 failures | 0 | | | | logic |
| logic_reset | 0 unknown outputs | 0 | | | | logic |
| flow_violations | 0 | 0 | | | | flow |
| flow_setup_slack | at least 0 ns | 183.6 ns (slow) | | | 183.6 ns | flow |
| flow_hold_slack | at least 0 ns | 0.100 ns (fast) | | | 0.100 ns | flow |

The drawn OTA's configuration ended SIGNOFF PASS, with no DRC error, an LVS
match, and both of its planted faults caught (the layout fault by LVS, the
cascode bias slip by preamp_gain_extracted). The macro's configuration ended
SIGNOFF OPEN: every row of the specification was met, the three rows of the
second-order mode, which is not built yet, are listed in signoff/pending, and
its two planted faults were caught by the rows resolution (9.40 bits at
worst; 9.41, 9.40 and 10.31 at tt, ss_cold and ff_hot) and logic_bench (68
failures). The demodulator's slip now takes a decimal point from both sides
of Cs, so the catch no longer rests on the idle pattern at zero input. The
model's resolution is the worst of -400, 0 and +400 fF; at every corner that
is the 0 fF figure, set by the idle pattern of the first-order loop, while
-400 and +400 fF read 16.34 to 16.58 bits (HODEC datasheet section 9). The
conversion bench now also runs the span run: trimmed conversions at +500
and -500 fF, each end after a polarity changeover, where no word had ovr set
and the longest one-way run of decisions was 17 at every corner, seven
short of the overload detector's limit of 24 (HODEC datasheet sections 7 and 8). Every
other figure equals that of the run of commit c789e37.

The conversion bench's judged sequence applies no trim. The supply current holds the analog
core and its phase buffers, not the control logic, which runs in d_cosim.
The flow's own power estimate for the routed logic is 19.7 uW at the slow
corner and 29.7 uW at the fast one, about 15 uA more at most. CI's time
met its limits of 30 minutes and 180 processor minutes in this run only on
the faster machine, so it stays open (section 8 of the datasheet); that, the
slope-current spread over mismatch against its design aim and the idle
pattern at zero input are listed with their reasons in signoff/pending,
which CI prints.

## Set-up

HODEC needs the SKY130 PDK under `PDK_ROOT`, xschem, Magic, netgen,
KLayout, ngspice 45 with d_cosim, Icarus Verilog 13, OpenROAD and Yosys with
OpenROAD-flow-scripts under `FLOW_HOME`, Python 3.11 with NumPy and pytest,
and the `signoff` command, which judges every bench against the
specification's limits. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off.

```
make convert
bash .ci/run
```

`make convert` builds everything it needs (the leaf-cell netlists, the
preamp_ota layout and the control logic) and runs the transistor-level
conversion bench at tt with every cell as schematic (sign-off simulates the
extracted OTA): one ngspice run that settles once, then judges a conversion
of four chop periods at dC = -400, 0 and +400 fF in turn, with an unjudged
conversion of the other polarity between each two, in which the bridge
changes; and beside it the span run, which converts at +500 and then
-500 fF with the corner's trim codes on the pins. It prints each conversion
as it ends and, every 30 s, how far the runs have simulated, then the
counts and the figures count_error and order_margin, and the span run's
counts, overload flags and longest runs with the figures span_overload,
span_run and span_run_margin. On commit 1361a49, when each imbalance was a run of its own,
it printed counts of -28, +2 and +30 (count_error 2.769, order_margin 28)
after 6 minutes of wall time and 17.6 minutes of processor time.

`bash .ci/run` is what CI runs. It installs pytest and NumPy, checks that the
tools are there and calls `make check`, which runs the unit tests beside the
sign-off of the drawn OTA's configuration, then the sign-off of the whole
macro, each with one signoff worker a core of the machine. At its end it
prints its wall time and the processor time of every process it ran.

The longer runs recorded in the datasheet are make targets outside CI:
`conversions`, `overload`, `offset-between`, `trim-ranges`, `crossings`,
`crossings-trim` and `comparator` on transistors, `noise-budget`,
`longest-run` and `model-step` on the model, and `sweep-params` followed by
`sweep-inl`, `sweep-resolution` and `sweep-temperature` on the model. Their results are
kept in records/ and the datasheet. `make plots` redraws the datasheet's plots in doc/ from those
records and needs matplotlib (`python3 -m pip install matplotlib`), which CI
does not install.
