.. ============================================================================
.. datasheet.rst        HODEC capacitance-to-digital macro datasheet
.. ============================================================================

===========================================
HODEC capacitance-to-digital converter
===========================================

1. Design
=========

HODEC converts the imbalance of a four-arm capacitive MEMS bridge (arms of
2 pF, up to 500 fF of built-in imbalance) into a count and a data word. It
runs on SKY130 from
1.7 to 1.9 V over -20 to 85 C, from a 1.6 MHz bench clock and a 0.9 V bench
reference (VREF, which is also the common mode VCM).

Each half chop period the preamplifier feedback capacitors are reset and the
bridge excitation swaps, so the fully differential preamplifier settles to
Vod = 2 VREF (dC - dCoff) / Cg. The passive demodulator tracks Vod on a
flying capacitor Cs with the half period's polarity and dumps the charge into
the integrator. During the remaining six clocks the comparator is strobed
every clock and the logic steers one slope current (+Is or -Is) into the
integrator for one clock, so the integrator self-oscillates around VCM and the
sum of the decisions follows the dumped charge with first-order noise
shaping. The slope currents are set by VREF across a switched-capacitor
resistor, so the transfer rests on capacitor ratios only.

Consecutive conversions alternate the demodulator polarity and the sign of
their count, which cancels every offset that enters after the demodulator
(integrator offset, dump injection, mismatch of the up and down currents).

Every block is a transistor-level leaf cell. The preamplifier OTA with its
CMFB is also drawn, and every bench simulates its extracted netlist (section
6). The other cells are simulated as schematics with junction areas and the
estimated wire loads of the core.

2. Transfer
===========

One sample carries x = Q / q = 2 dC Cs N / (Cg Cr) decisions, where
q = Is Tclk is the charge of one decision. The nominal values below give
x = 9.6 per pF of dC at Cg = 2.0 pF, which is gain code 28, where the trim
ends at tt.

.. list-table:: Nominal transfer values
   :header-rows: 1

   * - Quantity
     - Symbol
     - Value
   * - Excitation step, reference, common mode
     - VREF, VCM
     - 0.9 V
   * - Gain capacitor per side
     - Cg
     - 1.552 pF + g x 16 fF (g = 0 to 63), 2.06 pF at g = 32
   * - Offset step
     - dCoff
     - sign + n x 9.46 fF (n = 0 to 63), plates of 5.05 um swung by
       0.175 VREF, 8.12 fF at cap low and 10.94 fF at cap high
   * - Demodulator capacitor
     - Cs
     - 1.0 pF
   * - Reference capacitor, mirror ratio
     - Cr, N
     - 1.04 pF, 10 (Iref = 1.50 uA, Is = 150 nA)
   * - DAC charge, integrator capacitor
     - q, Cint
     - 93.6 fC, 1.5 pF (62 mV a decision)

The span of 1 pF is 19.2 DAC steps of integrator step per chop period.

A conversion of L = conv_len chop periods makes D = 12 L decisions d_n
(n = 0 to D - 1), each +1 for a down step and -1 for an up step, with the sign
of the conversion's polarity. count is their plain sum, with an ideal value of
2 L x. The data word weights the decisions with a triangular window,
w_n = min(n, D - n), which is zero at both ends of the conversion, so the
change of polarity between conversions adds no quantization error. data is
the mean of the weighted sums of the last two conversions, one of each
polarity, and its ideal value is 6 L^2 x. The weighted sums and data are
clipped at +-(2^29 - 1) and never wrap. The weights sum to 36 L^2, which only
passes 2^29 in overload at conv_len of 3862 or more.

The ideal outputs at the ends and the middle of the span are listed below for
conv_len = 1000 (100 Hz), with x = 9.615 per pF from the nominal values.

.. list-table:: Ideal outputs at conv_len = 1000
   :header-rows: 1

   * - dC
     - x
     - count
     - data
   * - -0.5 pF
     - -4.808
     - -9615
     - -28 846 154
   * - 0
     - 0
     - 0
     - 0
   * - +0.5 pF
     - +4.808
     - +9615
     - +28 846 154

One data step is about 1/57 700 000 of the span at conv_len = 1000, so the
data word leaves the resolution to the noise of the front end.

3. Pins
=======

The analog core (hodec_core) has the pins listed below. The control logic
drives the phase pins, and the kit's standard-cell buffers inside the core
make each switch phase and its complement.

.. list-table:: hodec_core pins
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - VREF, VCM
     - in
     - 0.9 V reference and common mode from the bench
   * - CLK
     - in
     - 1.6 MHz clock for the SC clocks of the CMFB and the reference loop
   * - EXP, EXN
     - out
     - bridge excitation, VSS or VREF
   * - INP, INN
     - in
     - bridge sense nodes, preamplifier inputs
   * - PRST, EX, TRP, TRN, DMP, UP, DN, STB, IRST
     - in
     - logic phases (preamplifier reset, excitation, track with polarity,
       dump, DAC steering, comparator strobe, integrator reset)
   * - CMP
     - out
     - comparator decision, 1 when the integrator output is above VCM
   * - G5 to G0, S, N5 to N0
     - in
     - gain code, offset sign and offset code

4. Timing
=========

The clock period is 625 ns and a half chop period is one sample of 8 clocks
(k = 0 to 7). Every switch around a capacitor closes on a falling edge and
opens on a rising edge, so no two of them change on one edge. The events of
one half period are listed below.

.. list-table:: Events of one half chop period
   :header-rows: 1

   * - Event
     - Closes or happens
     - Opens
   * - Demodulator dump, preamplifier reset
     - falling edge of k = 0
     - rising edge of k = 2
   * - Excitation edge
     - falling edge of k = 2
     -
   * - Demodulator track with the sample's polarity
     - falling edge of k = 2
     - rising edge of the next k = 0
   * - Comparator strobe
     - rising edges of k = 2 to 7
     -
   * - DAC steering, +Is or -Is into the integrator
     - falling edges of k = 2 to 7
     - one clock later

The SC clocks (CKA while CLK is high, CKB while it is low) are made from CLK
by a non-overlap generator of kit cells inside the core. They run also during
reset, because an SC resistor carries no current while its clocks stand.

A conversion lasts conv_len chop periods (10 ms at conv_len = 1000), and
drdy rises once at the end of each, from the third conversion after reset or
a change of conv_len. The data word is the mean of the weighted sums of the
conversion just ended and the one before it, so its window spans two
conversions (20 ms at conv_len = 1000), and a step of the input settles in
two words: the first word after the step averages one conversion on each
side of it, the second holds only the new input. The model's words around a
step from 0 to +400 fF at the drdy of word 0 (`make model-step` at tt on
commit 287506d with its parameter file, conv_len 1000, offset code 0 and
gain code 32, noise on, records/model_step.csv) are listed below, as a share of the
span from the mean of words 3 and 4.

.. list-table:: Data words of the model after a step from 0 to +400 fF
   :header-rows: 1

   * - Word
     - Input of its newest conversion
     - data
     - From the settled mean
   * - -1
     - 0
     - +179
     - -38.741%
   * - 0
     - 0
     - -1146
     - -38.744%
   * - 1
     - +400 fF
     - +11 175 345
     - -19.371%
   * - 2
     - +400 fF
     - +22 351 979
     - +0.002%
   * - 3
     - +400 fF
     - +22 351 673
     - +0.001%
   * - 4
     - +400 fF
     - +22 350 318
     - -0.001%

The word's scale and width are those of section 2 at every conv_len; the
window has not changed.

5. Blocks
=========

Every leaf cell is an xschem schematic in xschem/ with the reason for each
size beside its device. The supply currents below were read from operating
points of each cell at tt on the schematic, in runs that are not kept as
benches.

.. list-table:: Leaf cells
   :header-rows: 1

   * - Cell
     - Circuit
     - Supply
   * - bias
     - beta multiplier at 0.5 uA a branch with a start-up, res_high_po of
       105 kOhm, three 2 uA outputs
     - 7.0 uA
   * - preamp_ota
     - fully differential folded cascode, lvt NMOS pair (gm 162 uS), SC CMFB
       with 200 fF sense and 12 fF refresh capacitors, drawn (section 6)
     - 43 uA + 2 uA bias
   * - gain_array
     - 97 + 63 MIM units of 16 fF, lvt transmission gates, reset gate of
       634 Ohm (2.1 kOhm at ss_cold)
     - 0
   * - offset_array
     - 63 plates of 5.05 x 5.05 um per side, bottom plates swung between
       taps at 0.6 and 0.425 VREF of a res_high_po divider
     - 5 uA from VREF
   * - excite
     - two inverters supplied from VREF, lvt PMOS
     - from VREF
   * - demod
     - 1.0 pF MIM with six lvt transmission gates
     - 0
   * - integrator
     - two-stage Miller OTA, lvt NMOS pair of 120 um2 a device, Cint 1.5 pF
     - 19 uA + 2 uA bias
   * - slope_dac
     - SC-resistor reference loop whose degenerated amplifier has its tails
       and loads swapped at half the clock rate, cascoded up and down sources
       of five 20 um devices in series, steered to the integrator or VCM
     - about 4.5 uA + 2 uA bias (sum of its branch currents)
   * - comparator
     - StrongARM latch with a NOR SR latch
     - 0.3 uA average

The reference loop of slope_dac charges Cr to the node NR in CKA and empties
it in CKB, and its amplifier holds NR at VREF through the reference mirror,
so Iref = VREF fclk Cr. NR carries 0.25 V peak to peak of ripple at the
clock rate, so the amplifier keeps a degeneration of about 4 MOhm for a
linear range that takes this ripple. Its tails and its loads are swapped at
every edge of Q, which a divider of two C2MOS latches inside the cell makes
at half the clock rate with a duty cycle of exactly one half. The mismatch of
the tails and loads is then chopped, and neither it nor its product with the
ripple has a mean. Only the lvt input pair (256 um2 a side) and the mirror
ratio are left unchopped. Eight mismatch samples of iref_step at tt (`signoff
sim signoff/hodec.toml iref_step --samples 8` on commit a52107d, schematic,
with the slope_dac of this release) gave an up current
of 149.9 to 152.2 nA with a sigma of 0.51% (sample standard deviation),
against 142.3 to 159.0 nA and 3.7% with the previous amplifier. Sixteen
samples gave 0.55%, which section 14 lists as unmet. The loop settles from
rest in 41 us, inside the settle of 8 chop periods.

The down sink mirrors a copy of the up source through an NMOS pair, whose
flicker was nearly all of the slope current's (.noise of the model bench's
slope deck at tt, schematic, commit c06f117, at 10 Hz: 7.9e-25 A^2/Hz on the
down sink against 1.6e-26 on the up source). Each NMOS stack
now sits on 1 MOhm of res_high_po (RN, RD; 0.15 V at 150 nA, gm R near 2),
and the VCN diodes on a third (RV), so the cascodes keep their margin. The
sink's flicker at 10 Hz fell to 1.2e-25 A^2/Hz (the same deck with the
resistors, by hand); its white density at the pulse rate stayed (6.5e-26
against 5.9e-26 A^2/Hz, model bench of commit 12047bb), because the inner nodes
of the long stacks shunt the degeneration at 800 kHz (HODEC design
failures, note 48). In the model bench's block runs (schematic, commit
12047bb) the running loop gives 149.35 and 149.37 nA up and down at tt,
166.70 and 166.70 nA at ss_cold and 132.23 and 132.27 nA at ff_hot, and
iref_step's overshoot stays at 0.32 to 0.85% over the three corners and
0.21 to 1.76% over the four crossings, with the loop settled in 39.4 to
42.1 us (`signoff sim` of iref_step on that commit). The supply current at
tt is unchanged at 71.22 uA (supply bench on that commit, schematic with
the extracted OTA, against 71.2 uA before), since the resistors carry the branches' own currents. At 1.8 V and
one data word a conversion at conv_len = 1000 (10 ms), the energy per
conversion step, supply power times the output period over 2 to the
resolution, fell from 20.5 pJ at 15.93 bits to 14.9 pJ at 16.39 bits (worst
of -400 and +400 fF on the model bench at tt, commits c06f117 and 12047bb).

The comparator trips above VCM, because the strobe kicks the integrator
output down by 33 to 47 mV while the latch decides, and VCM is held by the
bench. The figures below come from its own bench (`make comparator` on commit
ee2b6b0, schematic, whose comparator and integrator are those of this
release). The kickback has decayed below 0.001 mV at the next strobe, so it
moves no charge on Cint, and the fixed trip shift of about 0.4 of a DAC step
only moves the integrator's operating point.

.. list-table:: Comparator figures (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trip point above VCM (offset_mv)
     - 24.1 mV
     - 20.8 mV
     - 28.7 mV
   * - Decision time at 1 mV overdrive, worse sign
     - 0.96 ns
     - 1.25 ns
     - 0.84 ns
   * - Peak kickback onto the integrator output
     - 39.4 mV
     - 32.6 mV
     - 47.2 mV
   * - Kickback left at the next strobe
     - 0.0001 mV
     - 0.0003 mV
     - 0.0002 mV

The offset is the mean of an up and a down ramp of 0.0625 mV a strobe, with
one strobe every 625 ns. Over eight mismatch samples at tt it spread from
21.8 to 28.1 mV (sigma 2.2 mV), and no decision at 1 mV went wrong.

6. Preamplifier layout
======================

The preamplifier OTA and its SC CMFB (cell preamp_ota) are drawn by a Magic
script, layout/preamp_ota.tcl, from the kit's device generators, and
`make layout` writes the GDS. The cell measures 8812 um2. Its rows run from
the PMOS bias and current sources at the top, through the PMOS cascodes, to
the NMOS cascodes, the CMFB sinks with the tail, the input pair and the NMOS
bias at the bottom, and the CMFB switches and capacitors below them. Each net
that leaves its row runs on its own metal3 trunk in a channel on the left,
where every port is labelled.

The matching is drawn as listed below.

.. list-table:: Matching in the preamp_ota layout
   :header-rows: 1

   * - Devices
     - Arrangement
   * - Input pair M1, M2
     - 2-finger units in the order dummy A B B A dummy, lvt dummies tied to
       VSS
   * - PMOS sources M4, M5
     - two 16-finger rows whose drains alternate, the rows crossed so that
       each side has a common centroid
   * - PMOS cascodes M6, M7
     - 2-finger units, ABBAABBAABBA
   * - NMOS cascodes M8, M9
     - 2-finger units, ABABAB
   * - CMFB sinks M10, M11
     - one 10-finger device whose drains alternate
   * - Sense and refresh capacitors
     - each pair side by side, top plates routed beside their own bottom
       plates
   * - Rings
     - p-tap ring around the NMOS rows, n-tap ring around the PMOS well and
       around the PMOS CMFB switches, tap lines between rows

The figures of the drawn cell are listed below. They come from the sign-off
run of commit 584f587 (`signoff run signoff/preamp_ota.toml`, extracted,
capacitance only), and the wiring of single nets from the netlist that
`signoff extract signoff/preamp_ota.toml preamp_ota` writes for the same
layout.

.. list-table:: preamp_ota layout figures (extracted)
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 8812 um2
   * - DRC, KLayout deck and Magic full rules
     - no error
   * - LVS against the schematic
     - 36 devices and 12 ports match
   * - Wiring capacitance, whole cell
     - 771 fF, of which 426 fF on VSS and 397 fF on VDD
   * - Wiring on FOLDP, FOLDN, OUTP, OUTN
     - 72, 68, 67, 67 fF (FOLDP to FOLDN 4.0 fF, OUTP to OUTN 16.8 fF)
   * - Wiring on the refresh top plates TOPP, TOPN
     - 11.5, 11.3 fF, of which about 3.2 fF lies across each refresh
       capacitor

About 8 fF of each refresh top plate's wiring is switched between VCM and the
output with the 12 fF refresh capacitor, so ota_ac loads each output with
the average resistance of 20 fF at 1.6 MHz (31 MOhm) instead of 12 fF.

.. figure:: preamp_ota_layout.png
   :width: 60%

   Layout of preamp_ota, drawn by scripts/layout_png.py (`make
   layout-image`) from the GDS that layout/preamp_ota.tcl builds.

7. Control logic
================

The control logic (rtl/hodec_ctrl.sv) makes the phases of section 4, steers
the DAC from the comparator and counts the decisions. Its ports are listed
below.

.. list-table:: hodec_ctrl ports
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Meaning
   * - clk, rst_n
     - 1, 1
     - in
     - 1.6 MHz clock, asynchronous reset
   * - cmp
     - 1
     - in
     - comparator decision
   * - conv_len
     - 12
     - in
     - conversion length in chop periods (1000 gives 100 Hz)
   * - prst, ex, trp, trn, dmp, up, dn, stb, irst
     - 1 each
     - out
     - phases of section 4 and the integrator reset
   * - count
     - 17
     - out
     - signed sum of the decisions of the last conversion, corrected for its
       polarity
   * - data
     - 30
     - out
     - signed mean of the triangular-weighted sums of the last two
       conversions, clipped at +-(2^29 - 1)
   * - drdy
     - 1
     - out
     - one-clock pulse when count and data are new
   * - ovr
     - 1
     - out
     - set with count and data when the word's window holds an overloaded
       conversion or the one after it

After reset the integrator is held in reset and nothing is counted for 8 chop
periods, while the front end and the SC clocks run. Conversions then follow
one another with alternating polarity. The dump of a half period carries the
sample tracked in the half period before, so the tracking polarity turns one
half period ahead of the counting sign. count and data are updated at the end
of every conversion, and drdy stays low for the first two conversions after
reset or
after a change of conv_len, which is taken at a conversion boundary. With
conv_len = 0 the running conversion ends normally, then the integrator is
held in reset and nothing is counted, while the front end keeps running.

An input beyond the span drives the integrator to its rail (section 12). The
next conversion then spends its first decisions bringing the integrator back,
so its plain count could fall short of full scale. When a conversion ends in a
run of 24 decisions of one sign (four whole samples), the count of the
following conversion is therefore given as 12 L in its own sign. data
is not clipped this way. It follows the weighted decisions, whose weights
are small at the start of a conversion.

The longest run inside the span on transistors is 17 decisions at every
corner, at -500 and at +500 fF after trim, in the conversion after a
polarity changeover, and 11 or 12 in the first conversion after the settle
(the conversion bench's span run, section 8: `signoff sim
signoff/hodec.toml conversion` at tt, ss_cold and ff_hot on commit 393161a,
schematic with the extracted OTA, conv_len 4, and the same in the sign-off
runs of commits 09ecc44 and 0a55b9d, the latter with the current trim's gain
code at ss_cold). That is seven decisions short
of the limit of 24, and no word of that run has ovr set. The model gives the same
17 at +-500 fF and 10 at +-400 fF (`make longest-run` on commit 287506d,
8 words of conv_len 1000 at each of nine inputs across the trimmed span,
noise on, records/longest_run.csv). ovr is therefore set only by an input
beyond the span, or by an excursion beyond it within a conversion. In the
model at tt (the parameter file of `make model-params`, trimmed at 500 fF,
8 words of conv_len 1000 at each input, noise on, by hand on commit
393161a) the longest run is 23 at +525 and +550 fF and reaches the limit at
+575 fF and at -550 fF, so ovr can be set from about 550 fF beyond the
trimmed zero, short of full scale (6 decisions a sample, near 625 fF). On
transistors ovr was set at 0.8 pF (section 12); inputs between 500 fF and
0.8 pF have not been run on transistors.

An overload need not end a conversion to spoil its words: a 1 ms excursion
to 0.8 pF in the middle of a conv_len 1000 conversion clips the integrator
and loses about 320 decisions of charge (count 1216 against 1536 in the
logic bench, which runs the model), yet the conversion ends inside the span.
So a conversion is marked overloaded whenever a run of one sign reaches 24
decisions at any point in it, and ovr is set with the words of that
conversion and of the two after it: the next word still averages it, and
the conversion after it starts from where it left the integrator. ovr is
cleared by reset and by the settle after a change of conv_len. The logic
bench checks ovr on every word whose value its inputs settle (33 set and 42
clear on commit 3909a81): held overloads of both signs at conv_len 1, 2 and
4, pulses of +-0.8 pF over eight samples inside one conversion of conv_len
8, pulses of +-0.45 pF that stay inside the span, and the 1 ms excursion
above; with the latch taken out it reports six failures. The reset test
rails the loop and checks that reset clears ovr.

8. Verification
===============

Every bench runs under the `signoff` command at tt (1.8 V, 25 C), ss_cold
(1.7 V, -20 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C). Two
configurations are signed off in CI. signoff/hodec.toml holds every row of the
specification, with the extracted preamp_ota and every other cell as
schematic. signoff/preamp_ota.toml holds the drawn OTA alone, with DRC in
KLayout's deck and Magic's full rules, LVS, capacitance extraction and
ota_ac on the extracted cell, where the gain and phase-margin limits of the
specification are held again. In signoff/hodec.toml the extracted OTA is
simulated with the parallel fingers of each device folded into one instance
(`make extracted`, hodec/merge.py). The devices, their junction areas and
perimeters, their mismatch (the kit scales it with mult) and the wiring
capacitance are those of Magic's extraction, and a whole-circuit run takes
13% less processor time (20 us of the conversion deck at tt, 75.8 s against
86.9 s, with the same iterations and time points). Each deck bench ends with `rusage time`, and
hodec/cputime.py prints its processor time as cpu_min, as the command
benches do. The benches are listed below.

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Kind
     - Prints
   * - ota_ac
     - deck, AC of preamp_ota with its feedback, input load, demodulator and
       CMFB refresh load, in tracking and in reset
     - gain_db, pm_deg, cm_pm_deg
   * - integ_ac
     - deck, AC of the integrator at feedback factor one
     - pm_deg
   * - iref_step
     - deck, 5% step of VREF into the running reference loop
     - overshoot_pct, iref_settle_us
   * - startup
     - deck, VDD ramp from 0 in 10 us
     - ibias_ratio, t_start_us
   * - supply
     - deck, whole circuit with the logic in d_cosim, one chop period late in
       the settle
     - idd_ua
   * - conversion
     - command (hodec.conversion), whole circuit with the logic in d_cosim,
       two runs a corner side by side: the settle, then conversions of four
       chop periods judged at dC = -400, 0 and +400 fF in turn, with
       changeovers of one chop period between them; and the span run,
       trimmed, at +500 and then -500 fF
     - count_error, order_margin, span_overload, span_run,
       span_run_margin
   * - trim
     - command (hodec.trim), front end alone, offset then gain search at
       25 C and 1.8 V, then S at the corner
     - offset_pct, gain_error_pct, the codes, and the residues at 25 C with
       their drift to the corner
   * - model
     - command (hodec.model), block simulations at the corner (among them
       the running reference loop for the slope currents), the real-number
       model in Icarus, and a front-end step run at three imbalances
     - resolution_bits, inl_pct, step_error_pct
   * - logic
     - command, self-checking bench of the control logic around the model,
       and a reset test, both in Icarus
     - failures, unknown_outputs
   * - flow
     - command, the kit's stock OpenROAD flow on the control logic, slow and
       fast corners with a 5% derate
     - violations, setup_slack_ns, hold_slack_ns
   * - comparator
     - deck, comparator strobed through a kit buffer, driven by the
       integrator cell, slow ramps and decisions at 1 mV
     - offset_mv, decision_ns, kickback_mv (no row, run by `make
       comparator`)

The trim search takes each evaluation from two samples tracked through the
same demodulator switch in opposite excitation phases, whose difference holds
the signal without the preamplifier offset or any offset after the
demodulator. This gives the same S as the converter's two polarities for a
linear front end in half the simulated time. The offset and gain figures are
measured as specified, from one chop period in each polarity.

The long clocked runs (conversion, supply, trim) use current tolerances of
100 pA and the KLU solver, which halve their run time. One trim search frame
at tt was run with these settings and with the defaults. It gave S of 9.7213
and 9.7201 DAC steps with the 500 fF imbalance, a residue of 0.0324 steps at
offset code 54 in both, and DAC steps of 61.76 and 61.72 mV. This comparison
was run at tt only.

The conversion bench settles once a corner and runs five conversions.
Conversions 1, 3 and 5, of polarity +1 and four chop periods, are judged at
-400, 0 and +400 fF. Conversions 2 and 4, of polarity -1, are changeovers of
one chop period, the shortest conversion, and are not judged: conv_len is
set to 1 in the last half period of the judged conversion before them, and
the logic takes it at the boundary. In each changeover the four bridge
capacitors are changed, and conv_len set back to 4, 0.3 clocks after the
preamplifier reset closes at the start of its last half period, so every
sample of the next judged conversion is tracked on the new bridge, and the
bench refuses a run whose polarities or changeover ends are out of place.
The run is 224 us long instead of 284 us with changeovers of four chop
periods. At tt (`signoff sim signoff/hodec.toml conversion --corner tt` on
the tree of commit 5aa310a, by hand, schematic with the extracted OTA) it
gave counts of -28, 0 and +30, a count_error of 2.769 and an order_margin of
28, the same count_error and margin as with changeovers of four chop periods,
in 15.8 minutes of processor time on a machine that was running other
simulations beside it.
The span run, beside it in a second ngspice process, converts at the ends
of the span with the part trimmed. Its bridge carries the 500 fF built-in
imbalance with dC = +500 fF on top, and the trim codes of the corner are on
the pins from the start: offset codes 53, 46 and 62 (sign 0) and gain codes
28, 9 and 52 at tt, ss_cold and ff_hot, those that the trim bench found at
25 C and 1.8 V on each corner's process in the sign-off run of commit
09ecc44. The run of commit 584f587 in section 10 found gain code 8 at
ss_cold, which the span run used up to commit 11c46f0; both codes gave a
longest run of 17 and no ovr there. Conversion 1 (four chop periods) starts from
the held integrator and conversion 2 (four) follows a polarity changeover
at +500 fF. In conversion 2's last half period the bridge steps to -500 fF
and conv_len to 1, so conversion 3 (one chop period) goes on with the
integrator driven the same way, and conversion 4 (four chop periods)
follows a polarity changeover at -500 fF. Every word of the run is inside
the span, so span_overload counts its words with ovr set, against the
conversion_span_overload row's limit of 0; span_run is the longest one-way
run of decisions, counted in the co-simulation wrapper as the logic counts
it but without the logic's limit. The run is 214 us long, and the bench's
two runs took 9.3 to 9.6 processor minutes a corner (`signoff sim` on
commit 393161a, by hand, with both corners' runs side by side on 8 cores),
and 10.0 to 10.5 in the sign-off run of commit 09ecc44 (9.8 to 10.0 in that
of commit 0a55b9d).

The table below is the earlier comparison, made on commit 351f483 with
changeovers of four chop periods, against the first conversions of three
separate runs a corner. Each run of 284 us took 17.2 to 17.8 minutes of
processor time, against 24 to 32 minutes for the three runs of a corner in
the sign-off runs of commits c91775d and 44b43d9.

.. list-table:: Conversion bench, one run a corner against three
   :header-rows: 1

   * - Corner
     - Counts at -400, 0, +400 fF
     - Before, three runs
     - count_error
     - order_margin
   * - tt
     - -28, 0, +28
     - -28, 0, +30
     - 2.769
     - 28
   * - ss_cold
     - -24, 0, +26
     - -24, 0, +26
     - 6.769
     - 24
   * - ff_hot
     - -34, 0, +34
     - -34, 0, +36
     - 3.231
     - 34

Each planted fault below is a patch applied to a copy of the project, and
must turn a passing check into a failing one.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ota_short_cascode_bias
     - the NMOS cascode bias device M25 drawn 1 um long instead of 10 um,
       in the schematic and the layout alike
     - preamp_gain_extracted row (preamp_ota.toml), on the extracted OTA
   * - layout_swapped_clock
     - the gate of CMFB switch M35 wired to the CKA bus instead of CKB in
       the layout
     - LVS (preamp_ota.toml)
   * - demod_narrow_sample_cap
     - the demodulator's flying capacitor drawn 2.221 um square instead of
       22.21 um, so Cs is 9 to 14 fF over the corners
     - resolution row (hodec.toml), through the model's kT/C estimate
   * - logic_tracking_at_boundary
     - the tracking polarity of the control logic turned at the conversion
       boundary with the counting polarity, not half a period ahead
     - logic_bench row (hodec.toml)

The runs below are kept outside CI and recorded in this datasheet. Each is a
make target.

.. list-table:: Runs outside CI
   :header-rows: 1

   * - Target
     - Runs
   * - conversions
     - three conversions of four chop periods at tt at each imbalance
       (section 9)
   * - overload
     - three conversions at 0.8 pF and three back inside the span, at tt
       (section 12)
   * - trim-ranges
     - trim with four mismatch samples at ss_cold and at ff_hot (section 10)
   * - sweep-params, sweep-inl, sweep-resolution, sweep-temperature
     - the parameter files at five temperatures, the model's transfer over
       101 inputs, its resolution against conversion length, and its offset
       and gain after trim from -20 to 85 C (section 11)
   * - plots
     - the plots of section 11 from the recorded sweeps
   * - crossings, crossings-trim
     - the block benches and the trim at the crossing corners (section 13)
   * - comparator
     - the comparator bench at the three corners and over eight mismatch
       samples at tt (section 5)
   * - layout, layout-image
     - the preamp_ota GDS from its Magic script, and its picture (section 6)

The sign-off run of commit c789e37 (`bash .ci/run` on a clean clone beside
the project, with an empty HOME and CI=true, on 8 cores) took 1869 s (31.2
minutes) of wall time and 187.2 minutes of processor time, the user and
system time of every process that .ci/run waited for, as its own `times`
printed it. The run of commit 287506d, whose circuit is the same, took 39.1
minutes and 211.2 processor minutes, the run of commit c6200a9 41.4 minutes
and 223.4 processor minutes, the run of commit cb4be13 31.5 minutes and
175.5 processor minutes, clean clones of commit bfe1c59 41.3 and 43.4
minutes with 287 and 269 processor minutes, and CI's own run of the commit
after it 48 minutes. The command benches print their own processor time as
cpu_min, and each deck bench prints the analysis time of its ngspice run
through hodec/cputime.py. `python3 scripts/cpu_table.py build/signoff` adds
them up by bench, and gave the table below, beside the runs of commits
287506d, c6200a9 and cb4be13.

.. list-table:: Processor time of the sign-off runs of commits 09ecc44, c789e37, 287506d, c6200a9 and cb4be13
   :header-rows: 1

   * - Bench
     - Runs
     - 09ecc44
     - c789e37
     - 287506d
     - c6200a9
     - cb4be13
   * - trim
     - 3 corners and 4 samples at 85 C
     - 27.4 min (3.8 to 4.3 min each)
     - 80.9 min
     - 77.5 min (10.5 to 11.9 min each)
     - 81.4 min
     - 71.3 min
   * - conversion
     - 3 corners, one run each (224 us in c789e37, 284 us before),
       and the span run (214 us) beside it in 09ecc44
     - 30.8 min (10.0 to 10.5 min each, both runs)
     - 36.2 min (11.4 to 13.3 min each)
     - 54.9 min (18.0 to 18.6 min each)
     - 61.9 min
     - 47.7 min
   * - model
     - 3 corners
     - 9.9 min
     - 23.6 min
     - 24.5 min (8.1 to 8.3 min each)
     - 23.6 min
     - 20.1 min
   * - model, demod_narrow_sample_cap fault
     - 3 corners
     - 8.4 min
     - 20.0 min
     - 25.9 min
     - 25.4 min
     - 14.7 min
   * - flow
     - once
     - 7.0 min
     - 14.7 min
     - 15.9 min
     - 18.5 min
     - 12.6 min
   * - supply
     - tt
     - 0.9 min
     - 2.7 min
     - 2.8 min
     - 3.3 min
     - 2.5 min
   * - iref_step
     - 3 corners
     - 0.9 min
     - 1.5 min
     - 1.3 min
     - 1.3 min
     - 1.5 min
   * - logic
     - once, and once with the planted fault
     - 1.0 min
     - 2.2 min
     - 2.6 min
     - 2.3 min
     - 1.4 min
   * - ota_ac, integ_ac, startup
     - 3 corners each, and ota_ac 6 times more in preamp_ota.toml
     - 0.1 min of analysis
     - 0.1 min of analysis
     - 0.1 min of analysis
     - 0.1 min
     - 0.1 min
   * - all benches
     - 38 runs
     - 86.4 min
     - 181.9 min
     - 205.6 min
     - 217.8 min
     - 171.9 min
   * - the rest
     - builds, unit tests, DRC, LVS and extraction of the drawn OTA, the
       deck benches' set-up, and signoff itself
     - 2.3 min
     - 5.3 min
     - 5.6 min
     - 5.6 min
     - 3.6 min

The sign-off run of commit 09ecc44 gave the figures of the run of commit
c789e37 and the new row conversion_span_overload (0 at every corner) in
13.2 minutes and 88.7 processor minutes, on a machine on which each trim
took 3.8 to 4.3 processor minutes against 10.9 to 12.4 in the run of
commit c789e37, so its times are not comparable with the columns beside
it. The sign-off run of commit 0a55b9d, on the same machine, gave the same
figures but for one span count (section 9) in 12.7 minutes and 86.2
processor minutes. The conversion bench's span run (214 us) is about as long as its
judged sequence (224 us); their processor time apart was not measured.

In the run of commit c789e37 the conversion runs were 224 us long, with
changeovers of one chop period, against 284 us before, and took 18.7
processor minutes less. The demodulator's new slip took 5.9 processor
minutes less than the old; the cause was not looked into. The
drawn block's configuration ran beside the macro's in `make check`, but the
macro's rows started only when it had ended, 2.7 minutes after the run
began, as in the serial order before; the rows then took 24.9 minutes and
the two planted faults of the macro 3.6 minutes. The conversion runs started
8.4, 12.4 and 13.2 minutes into the rows, behind the seven trims, and ended
21.7 to 24.9 minutes in. The run was 1.2 minutes over the 30 minutes that CI
may take at most and 7.2 minutes over the 180 processor minutes. A second
run on commit 579e216, which changed only comments and documents, gave the
same figures in 34.3 minutes and 198.5 processor minutes: the conversion
runs took 41.3 processor minutes, the model 26.5 and the flow 17.0, so the
same benches differ by up to 16% from run to run on this machine.

The whole-circuit runs took 9 to 30% more processor time than in the run
of commit cb4be13, and the flow, whose logic gained one output, 26 to 47%
more; the same benches on the same circuit differ by up to 18% between the
runs of commits c6200a9 and 287506d. The circuit is not the cause: 20 us of
the conversion deck at tt took 63.9 s of analysis and 22,311 iterations with
the slope_dac of commit 12047bb and 66.5 s and 22,318 iterations with its
resistors taken out (the sign-off run's own deck of commit c6200a9, stopped
at 20 us, by hand, on an idle machine), and the supply bench took 167 s
alone on the machine during design against 195 s in the run of commit
c6200a9. The runs are slower when the eight cores are all busy, by more in
these runs than in the one of commit cb4be13. The model's own share rose by
about 1.3 minutes a corner, since it draws the slope noise for every pulse
and runs the reference loop's noise deck, and its faulted run by 3.7
minutes a corner, whose tenfold noise takes more of its real-number runs.

ngspice spends 90% of a conversion run in its own code, 77% of the analysis
in loading the device matrix, and about 0.1% in the co-simulated logic (perf
over 25 s of a run at tt). A conversion run at tt stopped at 82 us (by hand,
folded OTA, commit e260bd6) had taken 20,507 time points, and a whole run of
124 us at tt on commit e6c332d took 25,043, so the settle needs about 250
time points a microsecond against about 110 in the conversion. A conversion
bench that settles once a corner therefore takes one long run a corner,
against three runs a corner in the sign-off runs of commits c91775d and
44b43d9.

A run of the conversion deck of the sign-off run of commit 287506d at tt,
stopped at 130 us (by hand, with that run's cells and logic image), took
26,547 time points: about 200 a microsecond through the settle and 212 in the first conversion, so in this
circuit the settle costs no more than a conversion. 64% of the time points
lie within 4 ns after one of the bench clock's two edges. In the clock
period read at 50 us, about 45 time points fell in the first 4 ns after each
edge, and the step then took 10 to 15 more to grow back to 50 ns. ngspice lowers trtol from 7 to 1
for the whole circuit when the deck holds an XSPICE device, as the
co-simulated logic is, and not in the trim and model front-end sessions,
whose logic phases come from sources. The first 10 us of the same deck took
1,891 accepted time points and 29.2 s of analysis as run, and 1,050 and
17.7 s with trtol held at 7 (`set xtrtol=7`, by hand). The benches keep the
accuracy as it is. With the comparator strobed in conversions only (a logic
image built by hand), 30 us of the settle took 4,892 time points against
5,909, but the supply bench reads its current in the settle, so that change
was not made.

signoff gives one worker a core and starts the runs of the rows in the order
of the locked limits file, so the conversion runs start behind the seven trim
runs: at 8.5, 12.1 and 12.6 minutes into the rows of the run of commit
287506d, where they ended 27.1 to 31.1 minutes in, and at 8.4, 12.4 and
13.2 minutes in the run of commit c789e37. The trims, 10.9 to 12.4
processor minutes each, took 11.0 to 13.7 minutes of wall time while the
model's runs shared the cores. The remaining excess of the run of commit c789e37 is
listed in signoff/pending as ci.time. The model bench, 7.8 to 7.9 minutes a
corner in that run, is still over the 5 minutes that the architecture
budgets for it.

9. Results
==========

Every row of the specification is listed below with its limit, its figure at
each corner where it is judged, the source of the figure and the run that
made it. The source is the real-number model, the schematic, or the extracted
layout. In signoff/hodec.toml the drawn preamp_ota is simulated from its
extracted layout and every other cell from its schematic with junction areas
and estimated wire loads, which the table gives as "schematic, OTA
extracted". The sign-off run of commit c789e37 (`bash .ci/run` on a clean
clone beside the project) ended SIGNOFF PASS for preamp_ota.toml and SIGNOFF OPEN for
hodec.toml, where every row of the specification was met and the three rows
of the second-order mode, which is not built yet, are listed in
signoff/pending. Every planted fault was caught. The drawn OTA's gain is now
held in its own configuration too (preamp_gain_extracted). Its figures equal
those of the run of commit 287506d, except the conversion counts at ss_cold
and ff_hot, whose judged conversions now follow changeovers of one chop
period (section 8), and the demodulator's planted fault, which was replaced.
The sign-off runs of commits 09ecc44 and 0a55b9d gave the same figures as
that of commit c789e37 at every row and fault, and 0 at every corner for the
row conversion_span_overload, which the conversion bench's span run judges
(section 8).

Against the run of commit cb4be13 the model's figures moved, because its
slope noise is now drawn for every pulse and apart for each source, with the
reference loop's share as a gain noise (commit c06f117, HODEC design
failures note 47), and because the down sink's flicker was cut (commit
12047bb, note 48). The resolution rose from 15.22, 15.01 and 15.13 bits to
15.96, 16.09 and 16.11 bits at tt, ss_cold and ff_hot. At every corner the
worst of the three inputs is now 0 fF, where the idle pattern of the
first-order loop sets the spread (section 11.4); the inputs read as below.
The run of commit c6200a9, before the reference loop's noise reader counted
its resistors (HODEC design failures, note 52), gave 15.74, 16.21 and 16.16
bits: the loop's entries moved by 1 to 4%, and the seeded noise then falls
on other decisions. The INL and
the model's agreement moved within a few thousandths of a percent with the
new draws and the slope currents of the changed slope_dac. The gain error
at ss_cold moved from 0.64% to 0.27% (residue -0.46% at 25 C, drift
+0.19%), and the worst of the four gain mismatch samples from 0.27% to
0.45% (its residue after trim -0.35%, drift -0.11%): the degeneration
resistors carry part of the down sink's mirror ratio and bring mismatch
draws of their own. The offsets, the conversion and every block figure are
as before. The flow gained the ovr output; its slacks moved by less than
0.15 ns.

.. list-table:: Model resolution at each input (sign-off run of 287506d)
   :header-rows: 1

   * - Corner
     - -400 fF
     - 0 fF (idle pattern)
     - +400 fF
     - one conversion's weighted sum, -400 / 0 / +400 fF
   * - tt
     - 16.39 bits (11.6 aF)
     - 15.96 bits (15.7 aF)
     - 16.40 bits (11.6 aF)
     - 16.67 / 16.36 / 17.03 bits
   * - ss_cold
     - 16.48 bits (10.9 aF)
     - 16.09 bits (14.3 aF)
     - 16.58 bits (10.2 aF)
     - 16.63 / 16.29 / 17.09 bits
   * - ff_hot
     - 16.35 bits (12.0 aF)
     - 16.11 bits (14.1 aF)
     - 16.34 bits (12.0 aF)
     - 16.61 / 16.39 / 16.90 bits

The demodulator's planted fault, Cs drawn 2.221 um square, gave 9.41, 9.40
and 10.31 bits at tt, ss_cold and ff_hot (worst of the three inputs) in the
sign-off run of commit c789e37, and 10.42 to 11.16 bits at -400 and +400 fF
alone, so its catch no longer rests on the zero or on the noise floor
(HODEC design review, section 17). The slip it replaced, Cs a tenth of its
size, gave 12.46, 12.32 and 13.81 bits in the run of commit 287506d, and at
ff_hot only 0.19 bit below the row.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - resolution
     - at least 14 bits
     - 15.96 bits
     - 16.09 bits
     - 16.11 bits
     - model
     - sign-off, c789e37
   * - resolution_stretch (printed, gates nothing)
     - at least 15 bits
     - 15.96 bits
     - 16.09 bits
     - 16.11 bits
     - model
     - sign-off, c789e37
   * - inl
     - at most 0.05% of span
     - 0.0024%
     - 0.0028%
     - 0.0030%
     - model
     - sign-off, c789e37
   * - model_agreement
     - at most 1% of span
     - 0.078%
     - 0.031%
     - 0.101%
     - model against schematic, OTA extracted
     - sign-off, c789e37
   * - preamp_gain
     - at least 66 dB
     - 70.9 dB
     - 71.3 dB
     - 70.3 dB
     - schematic, OTA extracted
     - sign-off, c789e37
   * - preamp_pm
     - at least 55 deg
     - 88.6 deg
     - 88.5 deg
     - 88.5 deg
     - schematic, OTA extracted
     - sign-off, c789e37
   * - preamp_cm_pm
     - at least 55 deg
     - 81.9 deg
     - 82.0 deg
     - 81.7 deg
     - schematic, OTA extracted
     - sign-off, c789e37
   * - preamp_pm_extracted
     - at least 55 deg
     - 88.6 deg
     - 88.5 deg
     - 88.5 deg
     - extracted, drawn cell alone
     - sign-off, c789e37
   * - preamp_gain_extracted
     - at least 66 dB
     - 70.9 dB
     - 71.3 dB
     - 70.3 dB
     - extracted, drawn cell alone
     - sign-off, c789e37
   * - offset
     - at most 0.6% of span
     - 0.19%
     - 0.38%
     - 0.33%
     - schematic, OTA extracted
     - sign-off, c789e37
   * - offset_mismatch (4 samples, tt, measured at 85 C)
     - at most 0.6% of span
     - 0.23% worst
     -
     -
     - schematic, OTA extracted
     - sign-off, c789e37
   * - gain_error
     - at most 1% of span
     - 0.15%
     - 0.27%
     - 0.45%
     - schematic, OTA extracted
     - sign-off, c789e37
   * - gain_mismatch (4 samples, tt, measured at 85 C)
     - at most 1% of span
     - 0.45% worst
     -
     -
     - schematic, OTA extracted
     - sign-off, c789e37
   * - supply_current
     - at most 300 uA at tt
     - 71.2 uA
     -
     -
     - schematic, OTA extracted
     - sign-off, c789e37
   * - conversion_typical (count error)
     - at most 4 at tt
     - 2.77
     -
     -
     - schematic, OTA extracted
     - sign-off, c789e37
   * - conversion_order
     - at least 1
     - 28
     - 22
     - 34
     - schematic, OTA extracted
     - sign-off, c789e37
   * - conversion_span_overload (words with ovr set, trimmed, +-500 fF)
     - at most 0
     - 0
     - 0
     - 0
     - schematic, OTA extracted
     - sign-off, 0a55b9d
   * - integrator_pm
     - at least 55 deg
     - 75.8 deg
     - 80.2 deg
     - 67.0 deg
     - schematic
     - sign-off, c789e37
   * - iref_overshoot
     - at most 10%
     - 0.54%
     - 0.32%
     - 0.85%
     - schematic
     - sign-off, c789e37
   * - bias_startup
     - 0.5 to 2
     - 0.99
     - 0.78
     - 1.32
     - schematic
     - sign-off, c789e37
   * - logic_bench (failures)
     - 0
     - 0
     -
     -
     - control logic around the model, Icarus
     - sign-off, c789e37
   * - logic_reset (unknown outputs)
     - 0
     - 0
     -
     -
     - control logic, Icarus
     - sign-off, c789e37
   * - flow_violations
     - 0
     - 0 (DRC 0, antenna 0)
     -
     -
     - routed control logic, slow and fast corners
     - sign-off, c789e37
   * - flow_setup_slack
     - at least 0 ns
     - 183.56 ns at slow (186.04 ns at fast)
     -
     -
     - routed control logic, worst of slow and fast with a 5% derate
     - sign-off, c789e37
   * - flow_hold_slack
     - at least 0 ns
     - 0.100 ns at fast (0.536 ns at slow)
     -
     -
     - routed control logic, worst of slow and fast with a 5% derate
     - sign-off, c789e37

The logic and flow rows run once, at the tt entry, because Icarus has no
process corner and the flow script times its own slow and fast corners. The
supply current and the count error are judged at tt only.

The stretch row of 15 bits is printed and gates nothing. It was met at every
corner of this run, by 0.96 bits at tt. The resolution is formed from the rms
of 32 outputs at each input, which carries a sampling spread of about 13%
(one sigma), or about 0.18 bits. At -400 and +400 fF it reads 16.34 to 16.58
bits, above the 15.4 bits that the design aims at every corner and the 16
bits it aims at tt.

The integrator steps behind model_agreement are listed below, in DAC steps
per chop period at offset code 0 and gain code 32. The model takes its slope
currents from the running reference loop (149.35 nA at tt, 166.70 nA at
ss_cold and 132.23 nA at ff_hot for the up source), and its step lies within
0.22% of the transistors' at every corner and imbalance.

.. list-table:: Integrator step per chop period, model and transistors (sign-off run of 287506d)
   :header-rows: 1

   * - dC
     - tt model
     - tt transistors
     - ss_cold model
     - ss_cold transistors
     - ff_hot model
     - ff_hot transistors
   * - -400 fF
     - -7.4508
     - -7.4358
     - -6.3038
     - -6.3003
     - -8.9283
     - -8.9089
   * - 0
     - +0.0001
     - +0.0000
     - -0.0001
     - -0.0001
     - +0.0000
     - +0.0000
   * - +400 fF
     - +7.4507
     - +7.4446
     - +6.3037
     - +6.3097
     - +8.9282
     - +8.9246

The flow's own power estimate for the routed control logic is 19.9 uW at the
slow corner (1.60 V) and 29.9 uW at the fast one (1.95 V), from OpenSTA's
default switching activity. As a supply current this is at most about 15 uA,
which brings the estimate for the whole macro at tt to about 86 uA against
the limit of 300 uA. The supply row itself holds the analog core and its
phase buffers only (71.2 uA).

The counts behind conversion_typical and conversion_order in the sign-off run
of commit c789e37 are listed below. They are those of conversions 1, 3 and 5
of one run a corner, with changeovers of one chop period (section 8).

.. list-table:: Counts of the conversion bench (schematic, OTA extracted)
   :header-rows: 1

   * - dC
     - Ideal
     - tt
     - ss_cold
     - ff_hot
   * - -400 fF
     - -30.8
     - -28
     - -24
     - -34
   * - 0
     - 0
     - 0
     - -2
     - 0
   * - +400 fF
     - +30.8
     - +30
     - +24
     - +36

The conversion bench applies no trim and runs at gain code 32, so its counts
at ss_cold and ff_hot carry the gain of the capacitor corner (high MIM at
ss_cold, low at ff_hot), with count errors of 6.8 and 5.2, and its count at
tt is about 3% short of the ideal transfer (section 14). The count of one
conversion also holds the offsets after the demodulator, which the mean of two
conversions of opposite polarity removes. The supply current covers the
analog core and its phase buffers. The control logic runs in d_cosim and is
not counted.

The conversions of the span run (section 8) in the sign-off run of commit
0a55b9d, with gain code 9 at ss_cold, are listed below, with the longest one-way run of decisions in each; the overload
detector's limit is 24. With gain code 8 at ss_cold (`signoff sim` on
commit 393161a, by hand, and the sign-off run of commit 09ecc44) the only
difference was a count of -40 in conversion 4 at ss_cold.

.. list-table:: Span run of the conversion bench (schematic, OTA extracted, trimmed)
   :header-rows: 1

   * - Conversion
     - dC
     - Chop periods
     - Counts at tt, ss_cold, ff_hot
     - Longest run at tt, ss_cold, ff_hot
     - ovr
   * - 1, from the settle
     - +500 fF
     - 4
     - +40, +40, +40
     - 11, 11, 12
     - 0, 0, 0
   * - 2, after a changeover
     - +500 fF
     - 4
     - +38, +40, +38
     - 17, 17, 17
     - 0, 0, 0
   * - 3, bridge stepped
     - -500 fF
     - 1
     - -12, -10, -12
     - 12, 6, 12
     - 0, 0, 0
   * - 4, after a changeover
     - -500 fF
     - 4
     - -40, -38, -40
     - 17, 17, 17
     - 0, 0, 0

Four mismatch samples at tt, trimmed at 25 C and measured at 85 C, left an
offset of 0.12 to 0.24% of span and a gain error of 0.20 to 0.31%. The planted
layout fault was caught by LVS, and the planted OTA slip by the preamp_gain
row.

Three conversions at each imbalance were run at tt on the circuit of commit
4cfc07a (`make conversions`, extracted preamp_ota). Their counts are listed
below, and the polarity of the conversions alternates.

.. list-table:: Three conversions at tt
   :header-rows: 1

   * - dC
     - Ideal
     - Conversion 1
     - Conversion 2
     - Conversion 3
   * - -400 fF
     - -30.8
     - -28
     - -30
     - -32
   * - 0
     - 0
     - 0
     - 0
     - 0
   * - +400 fF
     - +30.8
     - +30
     - +28
     - +30

The worst count errors of the three conversions are 2.8, 2.8 and 1.2, and
the order margins 28, 28 and 30.

10. Trim
========

The production trim runs on each part at 25 C and 1.8 V. A binary search of
the offset sign and code at mid gain code comes first, then a binary search
of the gain code, and each search ends by comparing its code with the
neighbour across the zero. The codes then hold over supply and temperature.
The offset and gain figures of the specification are measured after trim at
the corner, from the integrator step per chop period in both demodulator
polarities.

The trim prints the residue of each search at 25 C apart from its drift to
the measurement corner. The table below holds the corner runs of the sign-off
run of commit 584f587 (extracted preamp_ota, other cells schematic), in
percent of span.

.. list-table:: Trim at the corners (sign-off run)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Offset code (sign 0)
     -
     - 53
     - 46
     - 62
   * - Gain code
     -
     - 28
     - 8
     - 52
   * - Residual offset at 25 C
     -
     - -0.163%
     - -0.342%
     - -0.333%
   * - Offset drift to the corner
     -
     - -0.023%
     - -0.042%
     - -0.001%
   * - Residual offset at the corner
     - at most 0.6%
     - 0.19%
     - 0.38%
     - 0.33%
   * - Gain error at 25 C
     -
     - -0.154%
     - +0.456%
     - +0.131%
   * - Gain drift to the corner
     -
     - -0.007%
     - +0.184%
     - +0.316%
   * - Gain error at the corner
     - at most 1%
     - 0.16%
     - 0.64%
     - 0.45%

The ranges must hold the capacitor corners and mismatch together. Four
mismatch samples were trimmed at 25 C at each MIM corner and measured at
85 C (`make trim-ranges`, on the circuit of commit 4cfc07a, extracted
preamp_ota), and four at tt in the sign-off run. The codes of every search
are listed below, the corner run first.

.. list-table:: Codes of every search
   :header-rows: 1

   * - Corner
     - Offset codes
     - Gain codes
     - Worst offset at 85 C
     - Worst gain error at 85 C
   * - tt (sign-off run)
     - 53, 53, 53, 53, 53
     - 28, 28, 27, 28, 27
     - 0.24%
     - 0.31%
   * - ss_cold
     - 46, 46, 46, 46, 46
     - 8, 9, 8, 9, 7
     - 0.42%
     - 0.67%
   * - ff_hot
     - 62, 62, 62, 62, 62
     - 52, 52, 52, 52, 51
     - 0.38%
     - 0.58%

Every search ends inside its range. The gain codes leave at least seven codes
to the bottom at ss_cold and eleven to the top at ff_hot, and the offset
search at the low MIM corner ends at code 62 of 63, where 63 steps of 8.12 fF
reach 511.5 fF.

An imbalance halfway between two offset codes leaves half an offset step
whichever code the trim takes, plus the drift to the corner. `make
offset-between` (records/transistor.toml, schematic with the extracted OTA,
commit b9fe426, records/offset_between.csv) finds the two codes that
straddle the 500 fF bench imbalance at each MIM corner, moves the bench
imbalance to their midpoint, trims there at 25 C and 1.8 V, and measures
both codes at the corner with the settle run on the trimmed codes. The
worse code's residue is listed below.

.. list-table:: Offset with the imbalance between two codes
   :header-rows: 1

   * - Corner
     - Codes, imbalance, step
     - Residue at 25 C
     - Drift
     - At the corner (limit 0.6%)
   * - ss_cold
     - 45 and 46, 497.90 fF, 11.00 fF
     - 0.5471%
     - +0.0078%
     - 0.5549%
   * - ff_hot
     - 61 and 62, 499.27 fF, 8.12 fF
     - -0.4073%
     - -0.0017%
     - 0.4090%

The half step at the high MIM corner sets the figure: 0.55% of the 0.6%
allowed, which the six offset bits cannot lower (HODEC architecture, section
8.4). The drift term is 0.008% at ss_cold. The trim bench of the sign-off
settles on the untrimmed codes before it measures at the corner, and its
first frames there still carry about 0.003 DAC steps of that settle at
ss_cold, which the run above avoids by settling on the trimmed codes and
keeping the second of two measurements of each code.

11. Real-number model
=====================

The model (model/hodec_model.sv) is real-number SystemVerilog with one module
for each block: bridge and excitation, preamplifier with its gain and offset
arrays, demodulator, slope DAC, integrator and comparator. It is driven by the
control logic itself (rtl/hodec_ctrl.sv) and runs in Icarus. It carries the
preamplifier's finite gain, compression, settling and reset residue, the
integrator's finite gain, offset and output swing, the up and down DAC
charges, the comparator's trip point and the noise of each block, drawn from
a fixed seed. Its parameters come from block simulations at the
same corner, which the model bench writes as a file of `name = value` lines
in SI units.

The noise of each block is an estimate from .noise and kT/C at the corner,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The noise figures of the model are therefore estimates.

The slope current carries three terms, each from .noise of slope_dac at the
corner. Each source has its own white density, drawn anew for every pulse,
and its own flicker: the up source from its PMOS stack, the down sink from
its PMOS stack and NMOS mirror, both with their gate held. These add charge
to each decision, so they reach the count at any input. The reference loop
(its amplifier, the mirror's reference side and the switched-capacitor
resistor, taken as the resistor 1 / (f Cr) it stands for) moves the gate
that both sources share, so its share is one relative change of both
currents: a gain noise that scales the count and is nil at zero input. It is
read device by device from the closed loop, the flicker of the chopped tails
and loads left out, and carried as its thermal density below the loop's
noise bandwidth (1.7e-25 A^2/Hz on the up current below 20 kHz at tt, block
deck of the model bench, schematic) and the flicker of its unchopped
devices. Its density at the pulse rate
(2.3e-28 A^2/Hz at tt) is far below the sources' own and is left out.

The sweeps below run the model outside CI, with its noise on and a fixed
seed. Each sweep first trims the model as the production trim does (section
10), with a 500 fF bridge imbalance, and then holds the codes. The inputs are
given as dC from the trimmed zero. The parameter files come from
`make sweep-params`, which runs the model bench's block simulations
(`python3 -m hodec.model --params-only`, extracted preamp_ota and every other
cell as schematic) at tt and 1.8 V at five temperatures. The inl and
resolution sweeps use its 25 C file, which holds the conditions of the tt
corner. Each sweep is a make target, and its results are kept as CSV files in
records/, which state the command, the parameter file, the codes and the seed
that made them. The records of this release were made with the model and
bench of commit 742b05e, and committed with their generator in c91775d.

.. list-table:: Model sweeps
   :header-rows: 1

   * - Target
     - Parameters
     - Inputs
     - Record
   * - sweep-inl
     - tt
     - 101 inputs across the span, one output each at conv_len = 1000
     - records/model_inl.csv
   * - sweep-resolution
     - tt
     - -400, 0 and +400 fF, 32 outputs each at conv_len = 100, 200, 500,
       1000 and 2000
     - records/model_resolution.csv, records/model_noise.csv
   * - sweep-temperature
     - tt at -20, 0, 25, 50 and 85 C (1.8 V)
     - trim at 25 C, then 0 and +-500 fF, 4 outputs each at every
       temperature
     - records/model_temperature.csv

11.1 Transfer and linearity
---------------------------

The trim at 25 C ends at offset sign 0, offset code 53 and gain code 28, the
same codes as the transistor trim at tt. The
data word over 101 inputs across the span is shown below with its deviation
from the best straight line. The largest deviation is 0.0050% of span against
the limit of 0.05%. One output is taken at each input, and its rms noise of
14 to 30 aF is 0.0014 to 0.0030% of span (section 11.2), so the deviation is
mostly that noise.

.. figure:: model_transfer.png
   :width: 90%

   Data word of the model at tt against dC (left) and its deviation from the
   best straight line (right), from records/model_inl.csv, drawn by
   scripts/plot_sweeps.py (`make plots`).

11.2 Noise and resolution
-------------------------

The resolution is formed by the model bench's own measure, as log2 of the
span over the rms noise of 32 data words, worst of -400, 0 and +400 fF, with
quantization included and the slope of the ideal transfer. The results at
each conversion length are listed below.

.. list-table:: Resolution of the model at tt against conversion length
   :header-rows: 1

   * - conv_len
     - Output rate
     - Worst rms noise
     - Resolution
   * - 100
     - 1 kHz
     - 80.2 aF
     - 13.61 bits
   * - 200
     - 500 Hz
     - 51.6 aF
     - 14.24 bits
   * - 500
     - 200 Hz
     - 33.0 aF
     - 14.89 bits
   * - 1000
     - 100 Hz
     - 29.6 aF
     - 15.05 bits
   * - 2000
     - 50 Hz
     - 22.8 aF
     - 15.42 bits

At 100 Hz the model resolves 15.05 bits at tt in this sweep, which meets the
stretch row of 15 bits with little room. The noise grows with the input, from
14.0 aF rms at the trimmed zero to 29.6 aF at the worse end. These sweeps
were run with the model of commit 742b05e and have not been rerun since: the
model of commit c06f117 draws the slope noise anew for every pulse and gives
each source its own density (HODEC design failures, note 47), and slope_dac
changed in commit 12047bb, so their figures overstate today's noise. The
model bench and the noise budget below hold today's figures.

.. figure:: model_noise.png
   :width: 90%

   Output noise of 32 data words at the trimmed zero and conv_len = 1000
   (left) and the resolution against conversion length (right), from
   records/model_noise.csv and records/model_resolution.csv, drawn by
   scripts/plot_sweeps.py (`make plots`).

11.3 Offset and gain over temperature
-------------------------------------

The model was trimmed at 25 C with the parameter file made at 25 C, which
left a residue of -0.155% of offset and -0.050% of gain error. The codes were
then held, and at each temperature the model was run with the parameter file
made at that temperature, with four outputs at 0 and +-500 fF. The results
are listed below.

.. list-table:: Offset and gain error of the model after trim, tt and 1.8 V
   :header-rows: 1

   * - Temperature
     - Offset
     - Gain error
   * - -20 C
     - -0.160%
     - +0.075%
   * - 0 C
     - -0.161%
     - +0.009%
   * - 25 C
     - -0.159%
     - -0.054%
   * - 50 C
     - -0.160%
     - -0.143%
   * - 85 C
     - -0.161%
     - -0.246%

The offset moves by less than 0.003% of span over the range. The gain error
falls by 0.32% of span from -20 to 85 C and stays 0.75% inside the limit of
1% at 85 C.

.. figure:: model_temperature.png
   :width: 90%

   Offset (left) and gain error (right) of the model after trim at 25 C, from
   records/model_temperature.csv, drawn by scripts/plot_sweeps.py (`make
   plots`).

The processor time of the sweeps is listed below.

.. list-table:: Processor time of the model sweeps
   :header-rows: 1

   * - Target
     - Processor time
   * - sweep-params, five temperatures
     - 19.4 min (3.3 to 4.4 min each)
   * - sweep-inl
     - 2.3 min
   * - sweep-resolution
     - 3.5 min
   * - sweep-temperature, after sweep-params
     - 1.4 min

11.4 Noise budget
-----------------

`make noise-budget` runs the model at the model bench's inputs (-400, 0 and
+400 fF, offset code 0, gain code 32, no trim), 64 data words of conv_len
1000 at each with seed 7, first with all noise and then with each block's
noise entries set to zero in turn. It reads the committed parameter file of
`make model-params` (tt, schematic with the extracted OTA). The run on
commit 287506d, on the parameter file of that commit, gave the spreads below
(records/noise_budget.csv), with the resolution of the data word and, in
brackets, that of one conversion's weighted sum with each polarity's mean
taken out.

.. list-table:: Noise budget of the model at tt (64 words at each input)
   :header-rows: 1

   * - Case
     - -400 fF
     - 0 fF (idle pattern)
     - +400 fF
   * - all noise
     - 12.18 aF, 16.33 (16.84) bits
     - 20.92 aF, 15.55 (16.06) bits
     - 11.66 aF, 16.39 (16.88) bits
   * - no preamplifier noise
     - 11.25 aF, 16.44 (16.82) bits
     - 16.69 aF, 15.87 (16.33) bits
     - 10.61 aF, 16.53 (17.06) bits
   * - no demodulator noise
     - 11.54 aF, 16.40 (16.87) bits
     - 13.98 aF, 16.13 (16.55) bits
     - 11.67 aF, 16.39 (16.86) bits
   * - no integrator noise
     - 12.68 aF, 16.27 (16.82) bits
     - 14.26 aF, 16.10 (16.71) bits
     - 9.76 aF, 16.64 (17.11) bits
   * - no slope-source noise
     - 10.29 aF, 16.57 (17.01) bits
     - 10.93 aF, 16.48 (17.05) bits
     - 9.88 aF, 16.63 (17.18) bits
   * - no reference-loop noise
     - 8.81 aF, 16.79 (17.38) bits
     - 14.73 aF, 16.05 (16.46) bits
     - 10.19 aF, 16.58 (17.04) bits
   * - comparator
     - not run: the model has no comparator noise
     -
     -

Taken as the root of the difference of squares, the shares at -400 and +400
fF are 6.5 and 6.2 aF for the slope sources, 8.4 and 5.7 aF for the
reference loop, 4.7 and 4.8 aF for the preamplifier, 3.9 aF for the
demodulator at -400 fF and 6.4 aF for the integrator at +400 fF; the other
two shares are within the sampling spread of 64 words (about 9% of the rms,
one sigma), since each case draws its noise anew through a loop whose
decisions differ. No block holds most of the floor any longer. At 0 fF the
idle pattern of the first-order loop sets the spread, and zeroing one
block's noise moves it either way (HODEC design review, section 18), so no
share is formed there. The run of commit a89c89a on the parameter file of
commit 12047bb, before the loop's noise reader counted its resistors, gave
11.50, 15.98 and 11.44 aF with all noise.

12. Overload
============

An input beyond the span drives the integrator to its rail, because one
sample can carry at most six decisions (x = 6 at dC of about 0.62 pF). The counts
and data words then stay at or beyond full scale and never fold back, and the
converter recovers once the input returns inside the span. ovr marks the
words that an overload has touched (section 7).

The overload run (`make overload` on commit 287506d, one ngspice run at tt
through records/transistor.toml, extracted preamp_ota and every other cell as
schematic) holds the bridge at 0.8 pF through the settle and three
conversions of four chop periods. Inside the preamplifier reset at the start
of the fourth conversion the bridge steps back to 0, and four more
conversions follow. At conv_len = 4 full scale (dC = 0.5 pF) is a count of
38.5 and a data word of 462, and a conversion holds at most 48 decisions. The
conversions are listed below.

.. list-table:: Conversions of the overload run (schematic, OTA extracted)
   :header-rows: 1

   * - Conversion
     - dC
     - count
     - data
     - ovr
   * - 1
     - 0.8 pF
     - +48
     - +288
     - 1
   * - 2
     - 0.8 pF
     - +48
     - +561
     - 1
   * - 3
     - 0.8 pF
     - +48
     - +546
     - 1
   * - 4
     - 0
     - -48
     - +260
     - 1
   * - 5
     - 0
     - 0
     - -12
     - 1
   * - 6
     - 0
     - 0
     - +1
     - 1
   * - 7
     - 0
     - 0
     - 0
     - 0

Every conversion at 0.8 pF counts +48, and the ready data words stay above
full scale, so neither folds back. The data word of the first conversion
averages with the word cleared at reset, and drdy is low for the first two.
The first conversion after the return starts with the integrator at its
rail. Its decisions bring the integrator back with the sign of the run that
railed it, so that run stays at the limit and the conversion is itself
overloaded; because the conversion before it ended saturated its count is
given as full scale in its own sign, which is -48 (section 7). From the
second conversion after the return the count is 0. The data word of the
second conversion is -12 (1.30% of span), because it averages in the first
conversion's weighted sum, the third is +1 and the fourth 0. ovr is set
with the words of the four overloaded conversions and of the two after the
last, and clear from the seventh. The bench prints the figures below (run of
commit 287506d). The runs on commit c6200a9 and on the tree of commit
3909a81 printed the same counts, words and flags; the latter counted one
mismatch against an expectation of ovr that had left the first conversion
after the return out (HODEC design failures, note 51), and both took the
unflagged data error from the third word after the return, 0.108%, which
the flag covers.

.. list-table:: Overload figures
   :header-rows: 1

   * - Figure
     - Value
   * - Least count at 0.8 pF above full scale (overload_margin)
     - 9.54
   * - Counts at 0.8 pF of the wrong sign (overload_wrong_sign)
     - 0
   * - Least ready data word at 0.8 pF above full scale (overload_data_margin)
     - 84
   * - Conversions after the return with a count error above 4
       (recovery_conversions)
     - 1
   * - Worst count error from the second conversion after the return
       (recovered_error)
     - 0
   * - Worst data error from the second conversion after the return, share
       of span (recovered_data_error_pct)
     - 1.300%
   * - Worst data error of the words with ovr clear after the return
       (unflagged_data_error_pct)
     - 0
   * - Words whose ovr differs from the expectation (ovr_mismatches)
     - 0
   * - Processor time
     - 23.7 min

13. Crossings
=============

Before the corners are taken as closed, each block's shortest bench runs once
at the crossings of the supply, temperature and passive ranges that the locked
corners do not pair. The crossing corners are listed below. slow_cold repeats
the locked ss_cold corner in this configuration, and the other three pair the
extremes in the ways that the locked corners do not.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
   * - slow_cold
     - ss
     - 1.7 V
     - -20 C
     - high
   * - fast_hot_low_supply
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_low_rc
     - ss
     - 1.7 V
     - -20 C
     - low
   * - ff_high_rc
     - ff
     - 1.9 V
     - 85 C
     - high

The figures below come from `make crossings` on the circuit of commit
4cfc07a, with the extracted preamp_ota and every other cell as schematic. Every row is met at
every crossing.

.. list-table:: Block figures at the crossings
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot_low_supply
     - ss_low_rc
     - ff_high_rc
   * - Preamplifier DC gain
     - at least 66 dB
     - 71.3 dB
     - 69.9 dB
     - 71.3 dB
     - 70.3 dB
   * - Preamplifier phase margin
     - at least 55 deg
     - 88.5 deg
     - 88.5 deg
     - 88.1 deg
     - 88.8 deg
   * - Preamplifier CMFB phase margin
     - at least 55 deg
     - 82.0 deg
     - 81.7 deg
     - 81.6 deg
     - 82.0 deg
   * - Integrator phase margin
     - at least 55 deg
     - 80.2 deg
     - 66.8 deg
     - 71.7 deg
     - 79.2 deg
   * - Reference loop overshoot
     - at most 10%
     - 0.32%
     - 1.76%
     - 0.21%
     - 1.13%
   * - Up slope current
     -
     - 167.6 nA
     - 134.7 nA
     - 131.5 nA
     - 169.2 nA
   * - Reference settling from rest
     -
     - 40.9 us
     - 42.1 us
     - 39.6 us
     - 39.4 us
   * - Bias current after a supply ramp, share of design
     - 0.5 to 2
     - 0.78
     - 1.29
     - 1.08
     - 0.96
   * - Comparator trip above VCM
     -
     - 20.8 mV
     - 27.4 mV
     - 22.0 mV
     - 27.1 mV
   * - Comparator decision time at 1 mV
     -
     - 1.25 ns
     - 1.14 ns
     - 1.25 ns
     - 0.84 ns
   * - Comparator kickback
     -
     - 32.6 mV
     - 46.0 mV
     - 35.4 mV
     - 43.7 mV

The trim runs at the two crossings of passives against transistors
(`make crossings-trim`, same commit and netlists), where the capacitors move
against the process. Its search runs at 25 C and 1.8 V on the corner's
process, and the figures are measured at the corner.

.. list-table:: Trim at the passive crossings
   :header-rows: 1

   * - Figure
     - Limit
     - ss_low_rc
     - ff_high_rc
   * - Offset code (sign 0)
     -
     - 62
     - 46
   * - Gain code
     -
     - 54
     - 8
   * - Residual offset at 25 C, drift to the corner
     -
     - -0.330%, -0.003%
     - -0.339%, -0.055%
   * - Residual offset at the corner
     - at most 0.6%
     - 0.33%
     - 0.39%
   * - Gain error at 25 C, drift to the corner
     -
     - -0.265%, +0.228%
     - -0.478%, +0.326%
   * - Gain error at the corner
     - at most 1%
     - 0.04%
     - 0.15%

Both trim ranges hold at these crossings, with one offset code and nine gain
codes to spare at ss_low_rc, and eight gain codes to spare at ff_high_rc.
Conversion and supply, which are whole-circuit runs, were not run at the
crossings.

14. Known limitations
=====================

The slope current spreads with a sigma of 0.55% over 16 mismatch samples of
iref_step at tt (`signoff sim signoff/hodec.toml iref_step --samples 16` on
the circuit of commit 4cfc07a, schematic), against an aim of 0.5%. Probes of
the loop alone, which are not kept, put the share of the chopped loop
amplifier at about 0.25%, and the rest is the ratio of the reference and up
mirrors. The
gain trim takes the spread out at 25 C, and the gain error after trim at 85 C
stays within 0.7% of span in every mismatch run of section 10.

The offset step at the high MIM corner is 10.94 fF, so half a step is 0.547%
of span, because 63 steps must reach 510 fF at the low MIM corner. With the
drift of about 0.05% to the measurement corner, an imbalance that falls
midway between two codes at the high MIM corner would leave about 0.6%. The
500 fF imbalance of the benches leaves 0.34 to 0.42%.

The comparator trips 21 to 29 mV above VCM, because its strobe kicks the
integrator output. The shift is constant and only moves the operating point of
the integrator (section 5).

The conversion bench runs at gain code 32, where Cg is 2.06 pF, 3.2% above
the 2.0 pF of the ideal transfer, because the gain range is centred on the
capacitor corners and the typical part trims to code 28. Its counts at tt are
therefore about 3% short of the ideal transfer, which the count error
includes.

The reference loop settles from rest in about 41 us, and the preamplifier
CMFB with a time constant of about 9 us. The settle of 8 chop periods
(80 us) after reset covers both.

After an overload the first conversion inside the span reads full scale in
its own sign (-48 at dC = 0 in the overload run, section 12), because the
count of a conversion that follows a saturated one is given as full scale.
The count is right from the second conversion after the return, and the
data word, which averages two conversions, from the third.

The overload run, the model sweeps and the parameter files over temperature
were run at tt only, and the sweeps over temperature hold tt and 1.8 V. The
model's figures at ss_cold and ff_hot come from the model bench alone.

The model leaves out the comparator's noise, the injection of the dump
switches, the edges of the DAC steering, mismatch and the kT/C of the offset
drive. Its integrator swing is an estimate from a DC sweep of the open-loop
integrator (about 0 to 1.79 V at tt, schematic, in the parameter file of
`make model-params` on commit 742b05e). Its slope-current noise comes from a
deck of the source stacks with their cascodes held on, and a static .noise
of the closed reference loop with the switched-capacitor resistor as a
resistor and the chopper held, whose chopped devices' flicker is left out;
the chopping's own residue and the sampled noise of Cr are not simulated.

The resolution at 100 Hz meets the binding 14 bits with 1.96 bits to spare
and the stretch row of 15 bits with 0.96 to 1.11 bits in the sign-off run of
commit 287506d. At zero input and near simple fractions of a decision per
sample the first-order loop leaves an idle pattern longer than a
conversion, so the spread at the trimmed zero rests on the noise. `make
zero` (records/zero.csv, run on the tree of commit bf1d002 with the
parameter files that the model bench's block simulations wrote at each
corner for make longest-run on commit 287506d, whose circuit is the same;
mid codes, 32 words of conv_len 1000 without noise and 64 with noise) gave
the spreads below. The aim is under
2 aF without noise at 0 and at x = 1/2, 1/3 and 1/4 of a decision a sample,
and with noise no more than at the span's ends. A comparator-threshold
dither and the second-order loop were tried in the model (HODEC design
failures, notes 53 and 54). This is listed in signoff/pending as
zero.idle_pattern.

.. list-table:: Spread of the data word near zero, model (make zero, commit bf1d002)
   :header-rows: 1

   * - Input
     - tt, no noise
     - ss_cold, no noise
     - ff_hot, no noise
     - tt, noise
   * - 0 fF
     - 4.08 aF
     - 9.20 aF
     - 12.58 aF
     - 16.07 aF
   * - +0.05 fF
     - 19.38 aF
     - 14.01 aF
     - 4.51 aF
     - 22.09 aF
   * - x = 1/2 (53.7, 63.5, 44.8 fF)
     - 12.88 aF
     - 1.70 aF
     - 1.67 aF
     - 12.80 aF
   * - x = 1/3
     - 6.17 aF
     - 0.83 aF
     - 1.22 aF
     - 7.91 aF
   * - x = 1/4
     - 6.68 aF
     - 0.36 aF
     - 0.97 aF
     - 11.02 aF
   * - -400 fF
     - 0.34 aF
     - 0.10 aF
     - 0.26 aF
     - 11.93 aF
   * - +400 fF
     - 0.33 aF
     - 0.08 aF
     - 0.25 aF
     - 11.21 aF

The model takes each source's white density at the
pulse rate, where it is highest (6.5e-26 A^2/Hz for the down sink at tt,
against a floor of 2.2e-26 at 100 kHz), so it overstates the white noise
that the count sees near the conversion's own band.

The whole-circuit runs are long (section 8). The sign-off of both
configurations took 31.2 minutes of wall time and 187.2 minutes of
processor time on 8 cores (commit c789e37), against at most 30 minutes and
180 processor minutes, with aims of 25 and 150.
