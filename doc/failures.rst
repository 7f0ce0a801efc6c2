.. ============================================================================
.. failures.rst         HODEC design failures, causes and fixes
.. ============================================================================

=======================
HODEC design failures
=======================

Each design failure met while building HODEC is kept here with its cause and
its fix, in the order they were met.

1. Preamplifier reset switch too resistive
==========================================

The first reset gate of standard-threshold devices measured 34 kOhm at
ss_cold near 0.9 V, because body effect left only 0.8 V of gate drive. Low-
threshold devices bring it to 2.1 kOhm.

2. CMFB refresh load cut the preamplifier loop gain
====================================================

With 100 fF refresh capacitors the CMFB loaded each output with 1/(C fclk),
about 6 MOhm, and the closed-loop transient showed an effective gain near
62 dB and a gain error of -0.53%, which AC with static switches cannot show.
The refresh capacitors were cut to 12 fF and the NMOS cascode and sink were
lengthened. ota_ac now carries the 52 MOhm refresh load on each output.

3. Slow CMFB start-up moved the differential output
===================================================

Started from rest, the CMFB common mode drifts with a time constant of about
9 us, and a code with unequal plate counts on the two divider taps turns that
drift into a differential error. The converter settles for 8 chop periods
after reset and the trim sessions for four, so both start from a settled
common mode.

4. Integrator AC bench drove the summing node
=============================================

The first integ_ac forced VX from the AC source, so Cint fed the signal
straight through, the gain never fell below -0.5 dB and the margin read 21 to
28 deg. VX is now held at AC ground and the signal enters at VCM.

5. Long PMOS mirrors out of headroom
====================================

pfet_01v8 at long L has a threshold near 1 V, so a mirror needed 1.22 V of
source-gate voltage. The OTAs use pfet_01v8_lvt.

6. Demodulator gates too slow at ss_cold
========================================

With standard-threshold gates the dump step at ss_cold was 119.5 mV instead
of 133 mV with a 250 ns tail, because mid-rail switches barely conduct at
1.7 V and -20 C. The demodulator uses low-threshold gates.

7. Narrow long devices fail the kit's model check
=================================================

nfet_01v8 of W = 0.42 um and L = 20 um, and pfet of W = 0.42 um and
L = 20 um, abort at the ss corner and -20 C (BSIM4 Pclm not positive). The
signoff start-up file hides this with ng_nomodcheck. Such devices are now at
W = 0.5 um.

8. Reference loop overshoot
===========================

A plain five-transistor OTA in the slope reference loop overshot by 56%,
because 20 pF of mirror gates put the loop crossover above the pole of the
regulated node. A degenerated split-tail pair with 1 uA tails fixes it, and a
PMOS cascode load brings its gain back above 100 so that Iref follows VREF.

9. Comparator decisions remembered the previous one
===================================================

NAND SR gates on the StrongARM outputs loaded them differently depending on
the last decision, so inputs of +-1 mV repeated the previous decision.
Inverters now buffer both outputs into a NOR SR latch. Resizing the latch to
2/0.5 and the pair to 16/0.5 also brought the mismatch offset from +5.5 mV to
within +-3.5 mV over eight samples.

10. Bias start-up and mirror ratio
==================================

The start-up device of the beta multiplier could not be overpowered once the
core ran, so it kept injecting current. It was resized (4/0.5) and its pull-up
gate tied to VN. A W = 4 output against a W = 1 reference gave 2.65 times
instead of 4 times in the kit model, so outputs are four copies of the
reference device.

11. Logic clock doubled by the input bridge
===========================================

An adc_bridge with in_low below in_high outputs X between them, and Icarus
took 0 to X to 1 as two rising edges, so the logic ran almost twice as fast.
The bridges switch at one threshold (vdd/2).

12. Core phase nets shorted to the core pins
============================================

The first hodec_core named the buffered phases dmp, trp and so on, which
ngspice takes as the pins DMP and TRP, so each buffer drove its own input.
The buffered nets are now named sw_dmp, sw_trp and so on.

13. Whole-circuit runs too slow for CI
======================================

A whole-circuit run took about 11 s of CPU for each microsecond of
simulated time, almost all of it in about 75 time points at each clock edge,
so one conversion took 25 minutes. Current tolerances of 100 pA (abstol
1e-10, vntol 1e-5, chgtol 1e-13) and the KLU solver halve the time, and the
trim sessions run continuously with stop and resume instead of restarting for
each evaluation.

14. Trim sessions stopped on a kit cell's model check
=====================================================

At ss and ff with the search at 25 C, the trim session stopped with a fatal
BSIM4 parameter check (Dsub and Pclm) in a high-threshold device of the kit's
delay cell in the SC clock generator. The batch runs skip this check through
the start-up file that signoff writes, but the library session read no
start-up file. The session now runs the same start-up commands before it
loads its circuit.

15. Reference loop offset from its degenerated OTA
==================================================

The four mismatch samples of the first whole trim run gave DAC steps from
53 to 77 mV against 63 mV, and one sample needed gain code 8 and still drifted
by 3% of span to 85 C. In the degenerated split-tail OTA of the reference
loop, a mismatch of the two 1 uA tails flows through the degeneration of
about 4 MOhm, so tails of 8 um2 and loads of 4 um2 gave an input offset of
tens of millivolts and moved Iref by the same share of VREF. The tails are now
10/20 (200 um2), the input pair and the loads 8/8 (64 um2). Over four
mismatch samples of iref_step at tt the up current spread fell from a sigma of
12 nA (8%) to 5 nA (3.5%). The rest comes from the same mechanism and needs a
topology change of the loop amplifier, which is an open design question.

16. Chopping clock of the reference amplifier stuck
===================================================

The first divider in slope_dac named its latch output DN, which is also the
cell's down-steering port, so Q followed the DN input and never toggled. The
latch node is now named DNX.

17. Swapped tails shunted the degeneration
==========================================

Swapping the 10/20 tails of the reference amplifier between its two sources
carried their drain charge across the 4 MOhm degeneration at every swap. The
overshoot after a reference step rose from 2.3% to 6%, and to 12.6% with
50 fF more on the tail drains. The tails are now 2/4, whose mismatch no
longer matters because it is chopped.

18. Mirror ratio mismatch behind the reference offset
=====================================================

Once the amplifier offset was chopped, the 6/48 lvt up source against the
60/48 reference device left 0.65% (one sigma) of ratio error in the slope
current. The mirror is now five 20 um devices in series at W/L 1/31 (Vov
about 0.4 V), which leaves 0.2 to 0.3%.

19. Pair drain asymmetry of the reference amplifier at ff_hot
=============================================================

With 8/8 loads the diode node D1 sat 0.24 V above the output node G, and the
output conductance of the pair times the degeneration gave -31 mV of offset
at ff_hot. Loads of 4/8 bring D1 within 0.17 V of G.

20. Divider lost its state when hot
===================================

The C2MOS latches of minimum devices leaked their state within a clock at ff
and 85 C, so Q had a duty cycle far from one half, the chopped offset no
longer cancelled and the up current rose 3.4% from 25 C to 85 C. Weak
keepers of L = 2 hold both latch nodes.

21. Filtering NR made the reference offset worse
================================================

An RC filter of about 400 kOhm of kit poly and 2 pF between NR and the pair
gate raised the NR offset to 60 to 100 mV, because the source swaps kick
charge through the gate capacitance of the pair into the filtered node, which
no longer has a low impedance. The filter was not kept.

22. Load swap below the cascodes failed at ff_hot
=================================================

Swapping the loads at D1 and G with NMOS switches removed the cascode
mismatch from the offset, but standard-threshold switches did not conduct at
ff_hot with D1 near 1.1 V (42% overshoot), and lvt switches left 0.7% of
drift. The loads are swapped at the cascode sources instead.

23. Cr charge switch too slow at ss_cold
========================================

Switches of W = 1 left Cr short of NR at the end of CKA at -20 C, so Iref fell
1.0% from 25 C to -20 C on the ss process. Switches of W = 10 halve this.

24. Magic reloaded the cells of the previous run
================================================

Magic's load reads an existing .mag of the same name, so a second run of the
layout script painted the new preamp_ota over the old one. The script now
deletes the build folder's .mag files before it draws anything.

25. Device cells saved under their path
=======================================

Saving a device cell as build/layout/NAME gave the cell its path as its name,
so getcell found no cell and the GDS held wiring only. The script changes into
the build folder and saves each cell under its plain name.

26. Metal3 minimum area and MIM spacing
=======================================

Trunk ends with a single via2, and the metal3 pads of the stacked vias on the
MIM top plates, were 0.16 um2 (rule m3.6). The trunk ends were extended by
0.35 um and the pad enlarged to 0.5 um. The stacked via of a top plate sat
1.1 um from the bottom plate, where rules capm.2b_a and capm.11 ask for 1.2
and 1.34 um, so the capacitors were moved 1.5 um further from the buses.

27. Latch-up tap distance and tap contact spacing
=================================================

In the 75 um wide rows the centre diffusions lay more than 15 um from the
ring taps (LU.2, LU.3), so tap lines were added between the rows. Where the
tap lines met the ring their contacts were too close to the ring's (licon.2),
so the line contacts now stop 0.5 um short of the ring.

28. CMFB refresh nodes carried three times their capacitor
==========================================================

In the first floorplan the PMOS CMFB switches sat at the top of the PMOS
well and the refresh capacitors at the bottom of the cell, so TOPP and TOPN
carried 32 fF of wiring each against a 12 fF refresh capacitor. The PMOS
switches now have their own n-well beside the NMOS switches and the
capacitors, which brings each refresh node to 10 to 12 fF, of which about
3.2 fF lies across its capacitor. ota_ac loads the outputs with the 20 fF that
is switched.

29. Folding nodes coupled along their buses
===========================================

The first bus order ran FOLDP and FOLDN side by side across the whole PMOS
width, which coupled them by 26 fF. The VDD and TAIL buses now run between
them and their trunks are apart, which leaves 4 fF.

30. Comparator decisions wrong with coarse time steps
=====================================================

With time steps of 2 ns the comparator bench gave one wrong decision in
twelve at 1 mV of overdrive, because the kickback transient of about 1 ns was
integrated differently from strobe to strobe. The decision runs use steps of
0.1 ns and the fine ramp 0.5 ns, and every decision is then right.

31. Model parameter file crashed Icarus
=======================================

Comparing a packed vector read by $sscanf with a string returned by a
function made vvp crash before its first statement, and Icarus 13 refused
unpacked array parameters and `inside`. The loader names its entries with a
function that returns a packed vector and sets them in a case statement.

32. Preamplifier bandwidth read from the closed loop
====================================================

The ratio of Vod to the input difference, taken inside the closed loop,
flattens above 100 kHz from the feed-through of Cg, so a GBW formed from it
came out 16 times too high. The model's tracking and reset time constants are
taken from the loop crossovers of the ota_ac bench.

33. Noise analysis without an AC source
=======================================

.noise stopped with "Noise input source has no AC value", because the
preamplifier deck named the VCM source as its input. Each noise deck has its
own small AC source for that role, and the spectra are read from the plot
before the totals.

34. Slope-current noise rising above 100 kHz
============================================

The internal nodes of the five-device source stacks make the output noise
density grow with frequency, so a white floor taken at 1 MHz was too high. The
white density is taken at the pulse rate of 800 kHz, and the flicker
coefficient from what the 10 Hz density holds above the floor.

35. Model bench over its processor budget
=========================================

The first complete model runs took 4.7 to 5.5 processor minutes. The
comparator's fine ramp cost 80 s for one parameter, and the flicker sources
drew every pole at every half period at about 2.5 us a draw. The model takes
the comparator's coarse trip, which lies within one 1.5 mV ramp step of
offset_mv, draws the poles below 2 kHz every eighth step, and takes three of
its INL points from the resolution runs.

36. Model slope currents taken from the run they were compared with
===================================================================

The first model bench set its up and down slope currents from the DAC steps
of the front-end run whose integrator steps it was then compared with. The
model step in DAC steps was then a ratio of two transistor figures, and the
agreement row could not see an error of the slope DAC. The currents now come
from a block deck of the running reference loop of slope_dac (149.35 and
149.38 nA at tt, against 149.93 and 149.96 nA from the front-end steps), and
step_error_pct at tt moved from 0.117 to 0.075%.

37. Count folded back after an overload
=======================================

A conversion of the opposite polarity that starts with the integrator at its
rail spends its first decisions bringing it back, and these count with the
wrong sign. At conv_len 4, 550 fF after 800 fF gave a count of 30 against a
full scale of 38.5. A conversion that ends in a run of 24 decisions one way
(four whole samples; the longest run inside the span was 17 in model runs at
tt that were not kept) now flags the next one, whose count is
clipped to 12 L in its own sign. A first detector of 12 decisions flagged
full-scale conversions inside the span and was replaced. The data word did not
fold back, because its window weights the first decisions near zero.

38. Routing stuck on metal spacing at the core edge
===================================================

With the default core margin of 1 um, the met3 pins at the core edge sat next
to the via stacks of the outer met4 straps, and detailed routing looped with
12 spacing violations. The core margin is 10 um.

39. Forwarded strobe without a constraint
=========================================

stb carries the clock, so the timer reported one output without a delay and
one unconstrained endpoint. stb is a generated clock on its output port with
the output budget of the other outputs, and cmp is timed from it.

40. Unknown-output test counting known outputs
==============================================

Icarus 13 returned true for `$isunknown` of a concatenation of the outputs
with every bit known, so the first reset test counted about a million
unknown outputs. The test compares the reduction XOR of the outputs with
1'bx.

41. Conversion lines held back under sign-off
=============================================

The co-simulated logic prints through the standard output of ngspice, which a
file buffers. ngspice flushes it with its reference-value lines, which
sign-off turns off, so no conversion line appeared until the run ended. The
conversion benches run ngspice under `stdbuf -oL`.

42. Conversion line with the data word read as garbled
======================================================

The conversion line of the co-simulated logic gained the data word, which
the line pattern of the conversion measure did not allow, so every conversion
read as garbled. The pattern takes an optional data field.

43. Relative run folders broke the includes
===========================================

The model, conversion and overload benches wrote include paths relative to a
run folder that ngspice then entered, so no include was found. Each bench
makes its folder absolute, and so does the trim bench.

44. Supply deck simulated twice
===============================

The supply deck kept its .tran and .meas lines and gained a .control block
with `run` and `rusage time`, for its processor time. ngspice in batch mode
then ran the transient twice, and the second run failed because the
co-simulated logic cannot be started again in one process. The deck now runs
its transient and measures from .control alone.

45. Denser floorplan routed slower
==================================

The control logic's core was packed from 25% to 40% utilization and a
placement density of 0.60, to shorten the flow. Detailed routing started
with 938 violations instead of 497 and still had 325 after three iterations,
where the looser core is clean after four, and pin access took longer. The
floorplan stays at 25% and 0.45.

46. Sign-off over its wall-time limit
=====================================

The sign-off of commit bfe1c59 took 41 to 48 minutes and 269 to 287 minutes
of processor time on 8 cores, and failed on two. Three cures were made in
turn, each checked on its own bench before the whole run.

- The extracted OTA is simulated with the parallel fingers of each device
  folded into one instance. 20 us of the conversion deck at tt took 75.8 s
  instead of 86.9 s, with the same 21015 iterations and 4910 time points.
- The conversion bench settles once a corner and judges three conversions
  of one polarity in one run, 15.2 to 16.8 processor minutes a corner in
  the sign-off run, against 24 to 32 for three runs a corner.
- signoff takes one worker a core, the model starts its real-number runs
  beside its front-end session, and the OTA's cascode slip is planted in
  the drawn block's configuration, so the macro's two faults take 3
  minutes with four workers each.

The sign-off of commit cb4be13 then took 31.5 minutes and 175.5 processor
minutes, within the 180 minutes of processor time and 1.5 minutes over the
30 minutes of wall time. The rows run in the order of the locked limits
file, so the three conversion runs, each about 16 minutes long, start behind
the seven trim runs of about 11 minutes, at 7.5 to 11.1 minutes into the
rows, and end the rows at 26.9 minutes.

47. Slope noise of the model drawn too large
============================================

The model drew the white noise of a slope pulse once, when up or dn changed.
A run of k equal decisions keeps up or dn high for k clocks, so it held one
draw for all of them, and the charge variance of the run came out k times
too large. Before the first clock the strobe was unknown, and an edge to X
counted as a strobe, so the measured strobe period stayed at half a clock
and doubled the noise power of every pulse. Both sources also took the
larger of the two densities. The model now draws every pulse anew, reads
the period from known strobes only, and gives each source its own density.
At tt with the parameter file of the schematic then in use, the model
bench's resolution at -400 and +400 fF rose from 15.25 and 15.20 bits (the
earlier model, 16 outputs) to 15.93 and 16.04 bits (commit c06f117), with
no change to the circuit. tests/test_model_runs.py holds a case that compares
the spread of one source's white noise with its analytic value.

48. The down sink's mirror held the slope current's flicker
===========================================================

.noise of the slope sources at tt gave 7.9e-25 A^2/Hz at 10 Hz for the down
sink against 1.6e-26 for the up source: the sink mirrors the up source's
copy through an NMOS pair whose flicker is about fifty times larger. 1 MOhm
of res_high_po under each NMOS stack (0.15 V, gm R near 2) cut its flicker
at 10 Hz to 1.2e-25 and its flicker coefficient from 7.6e-24 to 9.4e-25
A^2. The white density at the pulse rate did not fall (5.9e-26 to 6.5e-26
A^2/Hz): at 800 kHz the capacitance of the stacks' inner nodes shunts the
degeneration, so the top device of each stack sets it. A 2 MOhm resistor
would cut the flicker 14 times but takes 0.3 V of the sink's 0.9 V.

49. The reference loop's noise read without its chopper
=======================================================

The first deck of the reference loop's noise held the chopper in one state
and summed every device: its flicker at 10 Hz on the slope current came out
at 2.4e-22 A^2/Hz, some three hundred times the down sink's own, almost all
from the two tail sources and the two loads that the chopper swaps. The deck now writes
each device's share of the gate noise, and the chopped devices' flicker is
left out, since the chopper moves it to half the clock rate; their thermal
noise stays in. The loop's share at tt is then a gain noise of 1.7e-25
A^2/Hz below 20 kHz, 1.5e-25 A^2 of flicker coefficient (1.4e-25 after the
mend of note 52), and 2.3e-28 A^2/Hz at the
pulse rate, which the model leaves out.

50. A dither that made the zero worse
=====================================

To break the idle pattern at zero input (HODEC architecture, section 8.1),
the logic forced the first decision of one sample in four to a
pseudo-random direction from a 15-bit LFSR. The count stays exact, since a
forced decision is counted like any other. In the model at tt without noise
(32 outputs of conv_len 1000, parameter file of commit 12047bb), the spread
at 0 fF rose from 4.1 to 17.5 aF, at +0.05 fF it stayed at 20 aF, at x = 1/2
(53.7 fF) it fell only from 8.9 to 8.3 aF, and at +-400 fF it rose from 0.3
to 2.3 aF. The phase of the loop's two-decision cycle at zero input has no
restoring force, so the kicks turn its slow drift into a random walk, which
the window still sees as a change of the integrator's state across the
conversion. The dither was not kept. This is the first recorded attempt at
the zero; the idle pattern stays open in signoff/pending.

51. The overload record expected too few flagged words
======================================================

The overload record's expectation of ovr took the three conversions at
0.8 pF as the only overloaded ones, and so flagged words 1 to 5. The run
printed ovr on words 1 to 6 and counted one mismatch. The first conversion
after the return brings the railed integrator back with decisions of the
same sign as the run that railed it, so that run stays at its limit and the
conversion is overloaded by the flag's own definition; word 6 still holds
the conversion after it. The expectation now counts that conversion too.
The logic bench was right throughout: its held overloads expect the same.

52. The reference loop's noise read without its resistors
=========================================================

ngspice names a transistor's share of the noise onoise.m.<instance>...,
but a resistor's onoise_<instance>, and the reader of the loop's device
summary took only the first form. The switched-capacitor resistor, the kit
resistors of slope_dac and the bench's source resistors were left out
without a word, though the deck's comments said the first was counted. At
tt the switched-capacitor resistor gives 2.8e-28 A^2/Hz on the up current,
0.2% of the loop's thermal plateau, so the figures hardly moved; a circuit
whose resistor mattered would have been misjudged. The reader now takes
both forms, fails when the switched-capacitor resistor is missing, and has
a short test with known shares. The same review gave the loop deck the
source impedances of the running-loop deck (1 kOhm on the reference and the
common mode, 10 MOhm beside the bias current); with both mends the loop's
plateau at tt moved from 1.670e-25 to 1.691e-25 A^2/Hz and its flicker
coefficient from 1.455e-25 to 1.391e-25 A^2 (make model-params). The
sources' own noise deck reads the whole output spectrum, so the
degeneration resistors' thermal noise is in it.

53. A comparator-threshold dither left a floor at the zero
==========================================================

The second attempt at the idle pattern moved the comparator's trip point
instead of forcing decisions, so every decision stays the loop's own and the
count stays exact. A 23-bit LFSR gave a fresh 4-bit level before each strobe,
and the threshold took the first difference of that level, -15 to +15 codes
of 1/8 of a DAC step (about 7.8 mV a code at the integrator output), so the
dither's sum cancels along the conversion. It ran only after a conversion
whose count stayed under 4 decisions a sample, and never in the first
conversion after a settle, so the longest one-way run at the span's ends
stayed at 17. In the model (noise-free, 32 data words of conv_len 1000, mid
codes, the parameter files of the model bench at each corner, on a patched
tree of commit 028fd12) the worst spread at the low inputs fell from 19.4 to
3.2 aF, and with noise at tt every low input came out at or below the span's
ends (7.7 to 10.4 aF against 11.2 and 11.9 aF). The noise-free spread stayed
above 2 aF at about half of the points, 2.4, 2.7 and 3.2 aF at 0 fF at tt,
ss_cold and ff_hot, and rose from 0.3 to 1.4 to 2.1 aF at the span's ends
where the dither is on. Ungated, the same dither lengthened the one-way runs
near the span's ends to 23 and reached the limit of 24, with ovr on every
word, at 450 fF at ff_hot. It would also need a 31-level
threshold DAC whose step tracks the DAC step. The dither was not kept.

54. The second-order loop at the zero overloads at the span's ends
==================================================================

The third attempt integrated each sample's residue once a sample after the
sixth decision, the six decisions acting as a seven-level quantizer for that
second integrator (HODEC architecture, section 8.2), with a gain of one and
no noise or offset of its own, in the model only. With the window weight
held for the six decisions of a sample, the noise-free spread fell to 0.06
to 0.12 aF at 0, +0.05 and +0.5 fF, at x = 1/2, 1/3 and 1/4 and at -400 and
+400 fF at every corner, and with noise at tt to 8.7 to 11.0 aF at the low
inputs against 13.1 and 10.4 aF at -400 and +400 fF (same runs as note 53).
With the window weight of each decision it was worse than the first-order
loop (30.6 aF at +0.05 fF). At x = 4.8 decisions a sample, the span's end
with the untrimmed codes, the one-way runs reached the detector's limit of
24 and set ovr on every word at all three corners. The loop is the
second-order mode's to build, with a second-integrator gain below one; it was
not kept here, and the zero stays open in signoff/pending with its three
attempts (notes 50, 53 and 54).

55. Sign-off over its limits, second pass
=========================================

The sign-off of commit 287506d took 39.1 minutes and 211.2 processor minutes
on 8 cores. Three more cures were tried, each on its own bench first.

- The conversion bench's changeovers, which nothing judges, ran four chop
  periods each. They now take conv_len 1, so a corner's run is 224 us
  instead of 284 us. At tt count_error and order_margin were unchanged (the
  count at +400 fF moved from +28 to +30); in the sign-off run of commit
  c789e37 the three runs took 36.2 processor minutes against 54.9, and the
  counts at ss_cold and ff_hot moved by up to two, since conversions 3 and
  5 start from another integrator state.
- `make check` started the drawn block's configuration beside the macro's,
  to take its 2.7 minutes off the critical path. In the run of commit
  c789e37 the macro's rows still started only when the drawn block's run
  had ended, so nothing was gained. The change costs nothing and is kept.
- The flow on one thread instead of two, alone on the machine, took 14.05
  processor minutes, with global and detailed routing 10% below the same
  steps in the sign-off run of commit 287506d, but 14 minutes of wall time
  against 9.3, which would have made it the last row to end. It was not
  kept.

Two more were measured by hand and not made, because each changes a figure
or the simulator's accuracy: strobing the comparator in conversions only
took 17% of the time points off the settle, but the supply bench reads its
current in the settle; holding trtol at 7 with XSPICE in the deck took 39%
off the analysis of the first 10 us of a conversion run (HODEC datasheet,
section 8). The sign-off of commit c789e37 took 31.2 minutes and 187.2
processor minutes, still over both limits, and ci.time stays open in
signoff/pending.

56. The demodulator's planted slip caught by too little
=======================================================

The planted slip drew the demodulator's Cs a tenth of its size. In the
sign-off run of commit 287506d it gave 12.46, 12.32 and 13.81 bits at tt,
ss_cold and ff_hot, but only at 0 fF, where the first-order loop's idle
pattern sets the spread; at -400 and +400 fF it gave 13.61 to 14.19 bits,
and at ff_hot its worst input was 0.19 bit below the row. A cure of the zero
or a lower noise floor would have let it pass. The slip now loses a decimal
point in both sides of Cs (9 to 14 fF over the corners), and the sign-off run
of commit c789e37 caught it at 9.41, 9.40 and 10.31 bits, with 10.42 to
11.16 bits at -400 and +400 fF alone (HODEC design review, section 17).

57. The overload margin at the span's ends judged on the model only
===================================================================

The longest one-way run inside the span was taken on the model alone (17
decisions at +-500 fF, `make longest-run`), and the datasheet said the
margin to the overload detector's limit of 24 had not been checked on
transistors. A whole-circuit run outside the project's benches then
reported runs of 28 and 29 decisions after each polarity changeover at
+-500 fF at ss_cold, with ovr set, and 23 at tt and ff_hot, and blamed an
integrator that starts each new conversion outside its band.

The conversion bench now runs trimmed conversions at +500 and -500 fF at
every corner, each end in a conversion that follows a polarity changeover,
and prints the words with ovr set against the conversion_span_overload row
(HODEC datasheet, sections 7 and 8). On commit 393161a (`signoff sim` at
tt, ss_cold and ff_hot, schematic with the extracted OTA) the longest run
was 17 at every corner and end and no word had ovr set. The reported runs
were not reproduced. The report's own run was rebuilt as far as it is
described: three to five conversions of conv_len 4 after the settle at
each end and corner with the report's codes (gain code 9 at ss_cold, as
the trim of the sign-off run of commit 09ecc44 gives, where that of commit
584f587 gave 8), and at ss_cold also with clock edges of 2 ns
instead of 1 ns and with ngspice's default tolerances instead of the
bench's. Each gave a longest run of 17 and no ovr (by hand through
`signoff sim`, a scratch deck of the conversion bench's circuit on the
tree of commit ca70af0, not kept). No circuit
or logic was changed, since no conversion inside the span set ovr.

The span run first took its ss_cold gain code from the trim table of
section 10 (commit 584f587, code 8) instead of the current sign-off trim,
which gave 9 in the run of commit 09ecc44. The code follows the current
trim now, and the comment and datasheet name the run it comes from.

