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
