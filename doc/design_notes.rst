Design notes
============

Each note records a failure met while the channel was designed, its cause and
its fix. Figures come from schematic simulations in ngspice with the PDK's models
unless a note says otherwise.

Resistor bodies left floating
-----------------------------

The first netlists of the bias, driver and injector gave a singular matrix at
``sub!`` inside each instance. The kit's resistor symbols default their body
terminal to ``sub!``, which is an ordinary local node inside a subcircuit, so it
floated. Every rsil, rppd and rhigh now has its body on ``vss``, which is the
substrate of this channel.

Preamplifier wake-up took 40 ns
-------------------------------

In the first whole-channel burst at tt the preamplifier conducted only 40 ns
after pd fell. Its mirror chain and the CG gate (vcg) each carried a 1.35 pF
decoupling capacitor, charged by 40 to 50 uA, so vcg needed about 25 ns to rise.
The one-shot had ended by then, the LPF held the dark level of vpre, and the
output stayed stuck for the whole burst (84 errors). The decoupling capacitors
were cut to 0.15 to 0.3 pF, and the burst at tt then recovered every bit with a
wake time of 27.9 ns. The smaller vcg capacitor lowered the preamplifier's
bandwidth from 1.56 to 1.27 GHz at tt, because the series gate resistor that
peaks the input needs an AC ground behind it. The bias chain now carries two to
three times more current (100 uA in the PMOS reference, 180 uA into the sink
reference, 120 uA into the vcg replica), which charges 0.86 pF on vcg and
1.35 pF on the sink gate in about 10 ns. The preamplifier's bandwidth is 1.28 GHz
at tt, 1.19 GHz at ss_cold and 1.38 GHz at ff_hot (preamp testbench), short of
the 1.5 GHz planned. The channel's eye is set mostly by offset and the decision
stage, so this stays as it is for now.

Bleed current into vpre had no headroom
---------------------------------------

A PMOS bleed of 230 uA feeding vpre directly had only 0.13 to 0.28 V across it,
less than its saturation voltage at a size that fits the 45 fF budget on vpre,
and its output resistance would have lowered Z_T. A cascode NMOS was placed above
M1 and the bleed feeds the node between them, where it has about 0.6 V.

First decision inverter threshold
---------------------------------

With the planned PMOS of 2 um and NMOS of 1 um, each with its series device, the
first decision inverter switched at 0.51 vdd. The PMOS pair was widened to 5 um,
which puts the threshold at 0.55 vdd (0.663 V at tt).

Power-down leakage in the post-amplifier
----------------------------------------

The first post-amplifier leaked 1.9 uA through the stage 1 tail at ff_hot, and
its error amplifier drew 149 uA from the live vm input into its grounded output.
Foot switches now sit under the stage 1, stage 2 and replica tails, and a header
cuts the error amplifier. The post-amplifier draws 0.20 uA in power-down at
ff_hot.

Stage 2 woke late at ss_cold
----------------------------

At ss_cold with 65 uA of light the channel made 45 errors. Stage 2 began to work
only about 50 ns after pd fell, because the servo's error amplifier, with a 25 uA
tail, had to slew its 2 pF compensation capacitor up from vss and the servo
carried the whole stage 2 tail. Stage 1's output was also only about 50 mV peak
at this corner, so stage 2 barely limited. The stage 2 tail is now a plain
800 uA mirror from the post-amplifier's tail reference, present as soon as the
bias is, and the servo drives only a PMOS trim that diverts 50 to 180 uA of it,
with a 0.29 pF capacitor and a 6.8 kohm zero. PMOS helper sources carry part of
stage 2's current, so its loads could rise to 5.4 kohm, and the post-amplifier
gain went from 19.8 to 22.9 dB at tt. The channel now wakes in about 20 ns at tt
and 29 ns at ss_cold.

Crossing level of a replica half-circuit
----------------------------------------

The servo first held a quarter-size replica of the stage 2 half-circuit at vm.
Its crossing level then depended on how the replica's current matched the main
tail's, which gave a crossing error of about 28 mV sigma over mismatch, a large
part of the eye. The servo now senses the common mode of op2 and on2 through two
50 kohm resistors. While the tail and the helper sources stay saturated, the sum
of op2 and on2 stays constant even when stage 2 limits (within 4 mV in a
transient), so this common mode is the crossing level. The crossing error is
about 2 mV sigma.

First decision inverter too weak at ss_cold
-------------------------------------------

With the faster stage 2 in place, ss_cold still lost every bit: the first
decision inverter, with a 1 um NMOS and its 1 um series footer, could not pull
its output below about 0.38 V within one bit, so the 1010 preamble never reached
the driver. The NMOS pair of the first inverters and of the vm replica was
widened to 3 um. The threshold fell from 0.57 to 0.53 V at ss_cold, and the burst
recovers every bit there with an eye of 0.91 UI at nominal devices.

Servo amplifier tail in triode at ss_cold
-----------------------------------------

The lower vm left the servo amplifier's tail 28 mV above its saturation voltage
at ss_cold (the levels row asks for 50 mV), and the stage 2 tail sat at 48 mV.
The amplifier's input pair was widened from 24 to 72 um, which lowers its
gate-source voltage, and the rsil degeneration of the tail reference and of both
stage tails was shortened from 13 to 5 um, which keeps their ratios and gives
each tail about 6 mV more. The smallest margin at ss_cold is now 52 mV, and the
servo's phase margin is 59 to 73 degrees over the corners.

Burst latency beyond two bit times
----------------------------------

At ss_cold the channel's latency reached 1376 ps, more than two bit times. The
first burst measurement took the latency modulo two bit times from the 1010
preamble alone, so it could sample every segment bit two bits early. The
measurement now also finds the first missing crossing where the burst stops
alternating, which fixes the whole number of bit pairs.

Noise sweep end point
---------------------

ngspice's decade sweep ends at the last point below its stop frequency, so a
sweep to 1.5 GHz stopped at 1.479 GHz and the integration refused it. The noise
testbench now sweeps to 2 GHz and the integration interpolates at 1.5 GHz.

Noise of the poly resistors
---------------------------

A lone rppd of about 1.6 kohm in parallel with an rhigh of about 6.2 kohm gave
4.65 nV per root hertz in ngspice's noise analysis, against 4.62 from 4kTR, so
the kit's poly resistors make thermal noise and the noise testbench counts R_T
and the post-amplifier loads.

Time step of the burst testbench
--------------------------------

The burst testbench limits its step to 5 ps. One typical burst (tt, 55 uA) was
run outside CI at 5 ps and at 1 ps with the same netlist, once on the first-cut
core and once on the present one. The eye widths were 0.8236 and 0.8239 UI on
the first cut and 0.9418 and 0.9418 UI on the present core, the swing agreed
within 0.01 mV, and ngspice's analysis time was 55 to 71 s at 5 ps against 252
to 306 s at 1 ps.

Preamble lost at ss_cold in three mismatch samples
--------------------------------------------------

In three of the ten ss_cold mismatch runs of the burst (45 uA samples 1 and 5,
65 uA sample 5) the driver output does not reproduce the 1010 preamble, so the
measurement finds no latency and counts all 160 bits as errors. In 45 uA sample
5, the servo's trim gate (vsv) starts at vdd, where power-down leaves it, and
needs until about 45 ns to settle. Until then the crossing level of stage 2 sits
off vm, one decision path stays high through most of the preamble, and correct
bits appear only after about 60 ns. This is not fixed yet. A start point for the
trim gate near its operating value, or a faster servo while fast is high, are the
candidates, and the rows stay in signoff/pending until then.

Latency taken from the preamble alone
-------------------------------------

The burst measurement found the channel's latency on the last 32 preamble bits.
When the output did not reproduce the preamble (ss_cold, 45 uA, mismatch sample
5), it found none and counted all 160 segment bits as wrong, although the segment
came back whole and two bits late, so the errors and the wake time told the same
story twice. The latency is now the phase of the segment's zero crossings (their
circular mean against the bit boundaries) plus the whole number of bits that best
aligns the received segment with the sent one. A channel that acquires late then
shows its late acquisition in the wake time alone. The burst record runs 8 bits
past the burst, so a latency of up to about 7 bits can be found.
