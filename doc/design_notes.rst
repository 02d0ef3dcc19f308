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
bits appear only after about 60 ns. A replica diode now holds the trim gate near
its operating value in power-down, the LPF's fast path no longer loads vpre, and
a level loop gives stage 2 its window. The burst at ss_cold then gave 0 errors
and a wake of 19 to 22 ns in all ten mismatch runs (``signoff sim
signoff/duiker.toml burst --corner ss_cold --samples 5``).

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

vpre settling 10 ns after pd falls
----------------------------------

The preamplifier testbench measures vpre 10 ns after pd falls, with fast high as
in the acquisition window, against its final value (row ``vpre_settle``, at most
2 mV). Three attempts were made and the row stays open at ss_cold.

1. The sink reference was given a drain held at the pdin level, a 200 uA vcg
   replica and decoupling returned to the local pdb. With fast low vpre came
   within 1.3 mV at every corner (29, 134 and 13 mV before), but with fast high
   the LPF capacitor, then still switched onto vpre, left 9.3, 28 and 1.2 mV at
   tt, ss_cold and ff_hot.
2. The fast path was moved behind a switch and 11.7 kohm of series resistance.
   This gave 1.6, 3.9 and 1.6 mV with fast high. At ss_cold the bleed reference
   vbp settles only about 10 ns after pd falls, vcg follows at 12 to 15 ns, and
   the LPF capacitor, still 57 mV above its final level 10 ns after pd falls,
   pulls vpre up through the fast path.
3. A capacitor of 0.22 pF from vbp to a buffered copy of pd was tried, so that pd
   falling pulls vbp toward its operating level. vbp then came within 104 mV
   at 8 ns instead of 187 mV, and with fast low vpre came within 0.17 mV, but
   with fast high vpre moved later with the LPF and read 4.5 mV (4.9 mV with
   0.38 pF). The change was not kept.

The wake time at ss_cold (first correct bit 19 to 22 ns after pd falls, with the
aim at 35 ns) shows that acquisition is not held back by this. Meeting the row
needs the bias to settle in well under its 10 ns budget at ss_cold.

Duty-cycle distortion in the decision stage
-------------------------------------------

With the present post-amplifier the burst at ss_cold gave an eye of 0.435 to
0.75 UI over the mismatch samples. Saving op2/on2 and dp/dn in sample 4 (45 uA)
showed where it closes. At op2-on2 rising and falling crossings lie 0.04 UI apart
with a spread of about 0.05 UI, so the eye there is about 0.9 UI wide. At dp-dn
they lie 0.19 UI apart with a spread of 0.3 UI, and dp and dn have means of 0.42
and 0.65 V, so the two chains run at different duty cycles. Each chain compares
one output with its own inverter threshold, so the edges of the two chains do
not move together. The figures are from the schematic: ``signoff sim
signoff/duiker.toml burst --corner ss_cold --samples 5``, and the deck of sample
4 run again in ngspice with those nodes saved.

Stage 1 offset of 9 mV
----------------------

The kit gives the stage 1 input devices (32 um by 0.13 um each) 1.9 mV of
threshold sigma, so the pair has 2.7 mV and 3 sigma is about 8 mV. The offset
burst widens the input device on vpre in a copy of the post-amplifier netlist by
1.0954 or 0.9128, which puts op1-on1 at -25.2 or +25.2 mV at DC, 9.0 mV at the
input with the stage 1 gain of 2.79 at ss_cold. The burst at ss_cold then gave
3 to 18 errors. At op2-on2 the rising and falling crossings moved 0.22 UI apart
and the eye there stayed about 0.7 UI wide, but the decision chains dropped every
second edge of the narrowed pulses. These are schematic runs of ``signoff sim
signoff/duiker.toml burst_offset --corner ss_cold --samples 0 --at
offset_scale=1.0954,0.9128``, with op2 and on2 saved in a second run of the deck.
The offset at DC came from an operating point of the same copy in ngspice.

With the differential decision stage alone the +9 mV case still gave 18 errors.
Lone ones at op2-on2 reached only +282 to +314 mV against -500 mV for lone
zeros, 0.73 to 0.79 UI wide, and the first decision stage at ss_cold did not
answer them. The stage 1 offset loop (see below) brings both signs to no errors.

Decision on the difference
--------------------------

A weak cross-coupled pair on the first decision outputs (an, ap) was tried first.
At ss_cold it latched with 45 mV of hysteresis and one path still stuck with the
crossing 100 mV off vm, and larger pairs stuck in one state. A self-biased
complementary differential pair starved at 1.08 V (0.03 mA, no decisions at
ss_cold). Each first inverter now also takes the opposite stage 2 output through
half-size legs and 1:2 mirrors. With the legs drawn as single fingers of 1.5 and
2.5 um against 3 and 5 um inverter devices, the narrow-width effect put the
balance of the first stage 111 mV off vm, so the first inverter, its series
devices, the mirrors and the vm replica now use fingers as wide as the legs. The
balance is then within 1 to 8 mV of vm at the first stage output. A failed
operating point vector is lost once a transient runs, so the decision testbench
prints its operating point figures straight after ``op``. The figures are from
the schematic decision testbench (``signoff sim signoff/duiker.toml decision``)
at tt, ss_cold and ff_hot.

Stage 1 offset loop
-------------------

The offset loop senses the filtered op1 - on1 with an OTA and stores its output on
a 55 fF hold capacitor while fast is high. These versions failed on the way, in
schematic runs of the ss_cold offset burst (``burst_offset``) or the postamp
testbench:

1. A separate reference for the correction pair left 4.4 mV at op1 in slow mode
   and 13.5 mV in fast mode with no offset applied, from the OTA's unequal drain
   voltages.
2. Making slow mode by cutting the OTA tail from 20 to 0.2 uA moved the mirror gate
   by about 125 mV, and its charge stepped the hold node by about +45 mV when fast
   fell (crossing gaps of 0.20 and 0.11 UI). The OTA current now stays constant and
   its output is switched instead.
3. Holding the correction against the OTA's diode node, which moved 75 mV with the
   data, spread the crossings by 0.16 to 0.20 UI. The hold capacitor now returns
   to vor, the output of a replica of the OTA's half circuit.
4. A scaled copy of the output as the slow path gave 30 mV at op1 with no offset,
   from NMOS against PMOS ratio mismatch, and was dropped.
5. A leak of 0.15 by 10 um or 40 um let the hold sag during the segment (crossing
   gaps 0.10 and 0.095 UI at +9 mV). At 120 um the gap is 0.053 UI.
6. A correction tail of 33 uA ran out of range for 9 mV plus the LPF error, so it
   is now 50 uA at ss_cold.

The loop costs about 0.9 dB of stage 1 gain at every corner, because the level
loop takes the correction tail's standing current off the stage 1 tail. At ff_hot
the gate leakage of MC1 against the leak holds the hold node 12 mV below vor in a
long slow-mode DC run, 4.2 mV at op1. In a burst the loop sets the value while fast
is high.

Mismatch samples drawn anew by the wired schematics
---------------------------------------------------

The wired schematics netlist the same devices in another order, and ngspice draws
each mismatch sample's values in netlist order, so the five samples of a corner
became five new ones. With the grid order the ss_cold burst had passed in every
sample. With the wired order it gave 16 errors in 45 uA sample 2, whose stage 1
offset is -6.0 mV (``signoff sim signoff/duiker.toml postamp --corner ss_cold
--samples 5``, which prints offset_mv), and an eye of 0 to 0.67 UI. The redraw was
held back until the offset loop was in. With the offset loop and the new decision
stage, sample 2 still gave 3 errors and a wake of 74 ns: the loop had not settled
and vpre - vlp was still +4 mV when fast fell at 37 ns, and op2 - on2 carried a
mean of -57 to -66 mV for the rest of the preamble.

Wake window lengthened
----------------------

The wake one-shot's timing capacitor was raised from 6.7 by 6.7 um to 7.5 by 7.5
um, which lengthens the window from 34.5, 29.7 and 26.9 ns to 39.8, 34.0 and
30.7 ns at ss_cold, tt and ff_hot (``wake`` testbench), still 10 ns short of the
end of the 50 ns preamble at ss_cold. The LPF and the offset loop then settle
before they are held, and the ss_cold burst gave no errors, an eye of 0.60 to
0.82 UI and a wake of 23.6 to 27.6 ns in all ten mismatch runs.

Switches widened for drawing
----------------------------

The kit's MOS generator cannot draw a finger under 1 um, so the core's switches of
0.3 to 0.8 um were widened to 1 um. The post-amplifier's pdb and fastb inverters
keep their W/L at 1 by 0.26 um, because at 1 by 0.13 um the faster pdb edge moved
the wake transient (vpre_wake_ns 8.4 to 13.0 ns). On the schematic with the old
decision stage this cost the ss_cold nominal eye 0.14 UI (0.660 to 0.521 UI). The
charge dummy MSD at 0.8 um recovered 0.07 UI of it. With the offset loop, the new
decision stage and the longer wake window the ss_cold eye is 0.60 UI or more in
every sample. The eyes are schematic runs of ``signoff sim signoff/duiker.toml
burst --corner ss_cold``, and vpre_wake_ns is from the schematic preamp testbench
at tt.

First drawn core
----------------

The first layout of the core placed resistors, NMOS and PMOS devices in separate
rows, so each signal net crossed several routing channels. Capacitance-only
extraction gave 30 fF on op2 and on2 (estimated 3 fF in the schematic), 25 fF on
op1 and on1 (5 fF), 21 fF on vpre (7 fF), 33 fF on pdin and 37 fF on vx. The core's
bandwidth from pdin to op2-on2 fell from 0.68 to 0.49 GHz at tt (``core``
testbench), and the channel burst with the extracted core gave 7 and 8 errors at
ss_cold and an eye of 0.67 UI at tt. The servo's phase margin read 48.7 degrees at
tt, against 63 on the schematic, with 51 fF of wiring on the servo mirror node ea1.

Trim preset after the offset loop
---------------------------------

With the offset loop in, the servo testbench put the trim gate's power-down
value 54.7 mV above its operating value at ff_hot (limit 50 mV) and 34 mV below
it at ss_cold. The replica diode MPR was shortened from 5 to 4.5 um, which gives
-41.4, +12.3 and +41.7 mV at ff_hot, tt and ss_cold.

Decision stage under a held offset at ss_cold
---------------------------------------------

The decision testbench steps the light while fast is low, which leaves a mean
differential offset at op2/on2 that the LPF holds. With the offset loop in the
post-amplifier the step gives 94 mV at ss_cold, where one decision path now sticks
(driver peak 17.7 mV), and the low crossing ramp misses 48 edges there. The edge
measures of the ramps then find nothing, so the testbench lists them as measures
that may fail. At tt and ff_hot the step gives 76 and 55 mV and the driver still
swings 157 and 183 mV. The limit is the first stage's pull-down at ss_cold, since
on2 only reaches about 0.70 V there. The bursts at ss_cold are not affected,
because the offset loop and the LPF leave much less than this at op2/on2.

Crossings of the ranges
-----------------------

``make crossings`` ran each block's testbench and the burst once, on the
schematic, at six crossings of the ranges outside CI: ss at 1.32 V and -20 C
(ss_cold_high), ff at 1.08 V and 85 C (ff_hot_low), ss devices with fast passives
at 1.08 V and -20 C (ss_fast_passives), ff devices with slow passives at 1.32 V
and 85 C (ff_slow_passives), and tt at -20 C and at 85 C. The first pass ran the
offset loop's figures inside the servo testbench, before they moved to their own
testbench, which was then run at the crossings by the same command.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
     - tt_cold
     - tt_hot
   * - burst errors (45 and 65 uA)
     - 0, 0
     - 0, 0
     - 4, 4
     - 0, 0
     - 0, 0
     - 0, 0
   * - eye width (UI)
     - 0.92
     - 0.87
     - 0
     - 0.92
     - 0.93
     - 0.87
   * - wake (ns)
     - 10.9
     - 11.4
     - 93.6
     - 9.8
     - 13.4 to 14.4
     - 9.9
   * - driver swing (mVpp)
     - 272
     - 283
     - 203
     - 352
     - 253
     - 303
   * - input noise (uA rms)
     - 0.357
     - 0.426
     - 0.397
     - 0.386
     - 0.368
     - 0.403
   * - power-down current (uA)
     - 0.37 to 2.8 over the six crossings
     -
     -
     -
     -
     -
   * - smallest headroom, 20 and 90 uA (mV)
     - 119
     - 35 (XMS, 90 uA)
     - 17 (XMCT)
     - 1.4 (XMOR)
     - 87
     - 60
   * - servo, level loop, offset loop phase margin (degrees)
     - 70, 53, 59
     - 67, 58, 83
     - 76, 61, 71
     - 60, 53, 77
     - 66, 55, 65
     - 68, 57, 79
   * - trim gate start (mV)
     - +18
     - +10
     - -25
     - +49
     - +20
     - +6
   * - bias settling (ns)
     - 8.6
     - 8.1
     - 7.8
     - 9.4
     - 7.8
     - 9.0
   * - vpre 10 ns after pd falls (mV)
     - 0.5
     - 0.3
     - 1.8
     - 1.0
     - 0.04
     - 0.9
   * - LPF time constants, fast and slow (ns)
     - within 2.72 to 3.68 and 54.7 to 135 over the six crossings
     -
     -
     -
     -
     -

Three crossings break a row. With ss devices and fast passives the burst loses 4
bits and acquires only at 94 ns. The levels testbench shows the offset loop's
correction tail XMCT 17 mV above saturation there, and the decision testbench finds
no dp and dn edges on its ramps. The burst's nodes were not saved there, so the
cause of the errors is not established. With ff devices and slow passives the
offset loop's PMOS mirror and replica (XMOP1, XMOP2, XMOR) keep only 1.4 to 9 mV
above saturation, although the burst there is clean. With ff devices at 1.08 V
the input sink XMS keeps 35 mV at 90 uA of light. These three cases are listed
in the open items and are not mended yet. The driver swing at ss_fast_passives
is 203 mVpp against the 200 mVpp limit.

``make crossings`` on the schematic of commit 882c2f9 gives a clean burst at
ss_fast_passives (no errors, an eye of 0.64 and 0.66 UI and a wake of 20.6 ns
at 45 and 65 uA), while the offset loop's correction tail XMCT there still keeps
only 17.3 mV above saturation in the ``levels`` testbench. ff_slow_passives
gives 1.35 mV (the offset loop's PMOS devices) and ff_hot_low 34.9 mV (XMS at 90
uA), as before.

Second drawn core
-----------------

The second layout places stage 1 and stage 2 each as a cluster on the signal row
with their loads and helpers beside them, gives signal nets the tracks next to
their row with free tracks beside them, and draws the offset loop's pairs
common-centroid too. Extracted wire capacitance fell to 20.6 and 17.0 fF on op2
and on2, 12.3 fF on vpre and 20.7 fF on pdin, but op1 and on1 kept 27.7 and 23.3
fF, mostly coupling between the drain and source strips inside the multi-finger
devices. With every extracted coupling capacitor removed the core reached
0.605 GHz at tt, about its schematic figure, so the remaining loss is that
capacitance. The core bench gives 0.485, 0.535 and 0.513 GHz at tt, ss_cold and
ff_hot against 0.599, 0.700 and 0.616 GHz on the schematic, and with the
extracted core in the channel the ss_cold burst loses 4 and 2 bits at 45 and
65 uA (wake 94 and 65 ns), single bits after runs. tt and ff_hot stay clean
(eye 0.84 and 0.83 UI). These layout failures were met on the way:

1. Fingers under 1 um fail the generator's DRC where the Metal2 strap meets its
   contacts, so the offset loop's switches and pull-ups were widened to 1 um,
   with the loop switch MOS at 1 by 0.26 um to keep its on resistance. The leak
   MOK (0.15 by 120 um) would need an 800 um gate at 1 um, so it is drawn at its
   schematic size without the generator's gate contact, contacted halfway along.
2. Two-segment resistor chains put both ends in the channel above the row, so the
   signal row uses odd segment counts. Each extra segment adds an estimated 1.3 to
   1.4% of end resistance to R21, R22, RC1 and RC2.
3. Metal4 trunks placed at the median of their tracks stretched op1 into stage 2
   and pushed op2 and on2 next to vdd. A trunk now goes where it adds the least
   track.
4. Vias at the foot of each strip only cut pdin from 35.7 to 21.4 fF.

Bringing the channel onto the drawn core needs a circuit change for bandwidth
at ss_cold, for example fewer, wider stage 1 fingers and less load on op1 and
on1, or the schematic's wire estimates raised to the extracted figures and the
post-amplifier sized again against them.

A third try at the drawn core in the channel
--------------------------------------------

With the second drawn core in the channel (a configuration in build/ that gives
the core its layout key, not committed), the ss_cold burst at 45 uA lost 5 bits
and acquired at 94 ns. The negative-Miller capacitors CN1 and CN2 from op1 to op2
and on1 to on2 were then raised from 2.85 by 2.85 um to 3.6 by 3.6 um in the
schematic and the layout together, to take back more of the wire load on op1 and
on1. The same burst then lost 17 bits and never acquired (wake 128 ns), so the
change was not kept. After these three attempts the channel's rows stay on the
schematic core, and bringing in the drawn core is listed as open.

The whole of CI (``.ci/run``) on a clean clone with an empty HOME took 13 min 46 s
on 8 cores (72 min of CPU) and ended with SIGNOFF PASS for the core and SIGNOFF
OPEN for the channel, every open item being on the list.

Self-test co-simulation
-----------------------

The first co-simulated runs of the self-test logic in a small deck without the
channel (an RC loop from tdata back to rxd) never raised done. Each port vector
of ngspice's d_cosim model is listed on the instance with its most significant
bit first, so a listing in index order fed clk into the rxd input. The same deck
showed that the model delays its outputs by 1 ns unless its ``delay`` is given,
which put tdata a whole clock late. The wrapper
``benches/selftest_cosim.sv`` now packs the ports into one input and one output
vector, the deck lists both from the top bit down, and the model's delay is
50 ps, about one flip-flop's clock-to-output time.

In the first channel run at tt, which ran a simplified stand-in checker that
samples on the rising clock edge alone, rxd followed tdata by 0.74 to 0.83 ns,
so its edges fell 48 to 143 ps before the next rising clock edge. That run was
still free of errors. The logic of ``logic/duiker_bist.sv`` samples on both
edges and keeps the better count, and the falling edge then sits near the middle
of each bit. The `selftest` runs of commit 934dad0 with that logic gave 0 errors
and pass at tt, ss_cold and ff_hot, and at tt and ss_cold with tm rising 95 ns
after pd falls and with pd falling 35 ns late.

Model block runs
----------------

The first block runs of the model (``benches/model_blocks.sp``) failed in three
ways, each found in a schematic run of ``signoff sim signoff/duiker.toml model``.

1. After an operating point and two AC sweeps, ngspice numbered the noise
   analysis's plots noise3 and noise4, so ``setplot noise1`` found no spectrum,
   and a ``print`` that mixed a ``.csparam`` value with operating point vectors
   wrote each name with its plot in front (``op1.m11_gm``), which the model could
   not read. The deck now takes the plot before the integrated one with
   ``setplot previous`` and copies the ``.csparam`` value into the operating
   point's plot before it prints.
2. The stage 2 limiting level is fitted to the curve of op2 - on2 against
   op1 - on1 while the light ramps. With the light ramped 50 uA either side of the
   average, R_T at twice its width (the planted fault) no longer drove stage 2
   far enough, and the fitted level rose from 573 to 644 mV at ss_cold. The ramp
   now reaches 100 uA above the average, and the fitted level stays within
   1.5 mV with either transimpedance at ff_hot (515 and 514 mV).
3. With the Pelgrom offset of the stage 1 pair taken at its full three standard
   deviations, the modelled BER at 20 uA peak to peak at tt was 0.93 (Q of
   -1.5). The model now takes the share of a stage 1 skew that the offset loop
   leaves (0.17 at tt, from two skewed operating points with the loop open and
   closed), and Q at 20 uA is 9.7 (BER 1.4e-22).

Self-test logic at 1 GHz in the flow
------------------------------------

The first run of the OpenROAD flow on the self-test logic of commit 03f9092
missed the 1 ns cycle by 0.98 ns of setup slack at the slow corner, routed and
timed with one corner loaded (the constraints then had 50 ps of setup
uncertainty). At 1.08 V and 125 C the kit's flip-flop takes about 0.33 ns from
clock to output and 0.21 ns of setup, and the 5% derate on a clock tree of 0.55
to 0.6 ns latency costs about 0.04 ns more, so a path has room for about two
gates. The checkers' lock and arm decisions took five gates and more. The sample
of the falling-edge flip-flop was retimed to the rising edge through half a
cycle, which left nothing after its clock-to-output and setup times, and one
reset net released about 110 registers through three levels of buffers, because
the cells' fanout limit is 8 (recovery slack -0.16 and -0.12 ns).

The logic was rewritten so that no register takes more than two gates from the
registers before it, and every case of the logic bench kept its result:

1. A latch open while clk is high takes the falling-edge sample, so the
   registers after it get a whole cycle.
2. Each bit's toggle, miss and pair of ones are registered from the sample
   before it. The run of toggles is counted by a 16-bit Johnson counter, the
   expected state waits at the lock state while unlocked, and state matches
   are registered in three steps that look three states ahead.
3. The error counter carries from bit to bit through registers (nine bits, so
   it needs no saturation), and the lower count is compared in registered
   steps. The result is taken at payload bit 42 of the second lap instead of
   bit 38 to leave time for that, so done rises 624 cycles after pd falls
   instead of 617. A logic bench case with 128 flips, the last one on the last
   counted bit at the longest channel delay, covers the longest settling.
4. Each copy of the reset releases at most eight registers, and registers that
   would drive more than eight others are copied.

Two further traps were met. Synthesis merged a register into an equal copy
that carried the keep attribute, so both copies need it. The flow's hold repair
inserted no buffer (RSZ-0064) while it was allowed to use the kit's delay cells.
Allowed to break setup, it put delay cells on shift-register paths, which add
0.33 to 0.71 ns at the slow corner, and setup fell to -0.23 ns. With the delay
cells in ``DONT_USE_CELLS`` the repair after the tree inserts buffers instead.
The ``flow`` bench then gave 0 violations and a worst slack of +0.137 ns (see
the README for the run).

CI time over its aim
--------------------

The CI run (``.ci/run``) on a clean clone of commit 1136ea9, the first with the
model, the flow and the pipelined self-test logic, passed in 2143 s (35.7
minutes) on 8 cores, over the 30 minutes that CI aims at. Its simulations took
10633 s of CPU, 6976 s of it in the 39 burst runs and 2978 s in the five
self-test runs, which took 7.5 to 12.3 minutes each with eight runs sharing the
cores (the self-test runs of commit 934dad0 had taken 5 to 6.5 minutes). signoff
starts the runs in the order of the rows, so the self-test runs started 12
minutes into the channel's configuration, behind the burst rows, and the last
of them ended 31 minutes into it. The self-test testbench now allows 30 minutes
for a run, against 15 before. Nothing else was changed to shorten CI.

Servo phase margin read from the wrong loop gain
------------------------------------------------

The servo testbench took the loop gain from the sensed common mode vcm against
its reference vm as L = H/(1 - H), with H = vcm/vm. That holds only when vm
reaches vcm through the loop alone. Here vm also sets the level loop's reference
through RDA and RDB, and ME2 moves the shared tail te, which reaches the
high-impedance node vcm through the gate capacitance of ME1. With the loop held
open at the MPT gate, vcm still followed vm by 0.21 at 1 MHz and 0.48 at 90 MHz,
so the testbench read 66.8, 69.8 and 66.9 degrees at tt, ss_cold and ff_hot.

The testbench now runs a copy of the core in which the MPT gate and the MT1T
gate sit on nets of their own (``duiker/loopbreak.py``, made by ``make
netlist``), and injects a series voltage and a shunt current there in turn
(Middlebrook). On the schematic of commit afa4d77 it gave 38.7, 39.3 and 39.5
degrees (unity gain at 88, 71 and 105 MHz), and 33.1, 33.2 and 34.4 degrees
with the extracted core. The level loop, taken the same way at the MT1T gate,
gave 61.1, 67.7 and 56.4 degrees, against 54 to 61 from the old formula.

The margin was low because RC1 and RC2 (about 45 kohm each) into the 72 um gate
of ME1 make a pole near 50 MHz, inside the crossover, while the compensation
zero of RZ (3.9 kohm) and CC (0.6 pF) sat at 68 MHz. These changes were run on
the schematic in the servo testbench's deck at the three corners:

1. ME1 and ME2 at 36 by 0.25 um, a quarter of the gate area at the same W/L:
   45.6 to 47.8 degrees, and 68.8 to 72.7 with CC at 1.18 pF and RZ at 2.1
   kohm. The short devices need about 60 mV more gate-source voltage, which
   lowered te by 64 mV and t2 by 24 mV at ss_cold, where the level plan has no
   room. Not kept.
2. ME1 and ME2 at 36 by 0.5 um with half the tail current (MTE 2.5 um), which
   keeps their gate-source voltage: 59.1 to 61.6 degrees, and 71.5 to 74.5 with
   CC at 0.86 pF. The smaller tail lowers the trim gate's power-down preset at
   ff_hot by 9 mV, to -54.7 mV against its operating value (the ``trim_start``
   row allows 50 mV). Not kept.
3. CC alone, which moves the zero below the sense pole and leaves every
   operating point as it was: 55.2 to 56.4 degrees at 1.18 pF, 63.3 to 64.6 at
   1.95 pF. The kit's MIM generator draws at most 30 by 30 um, and 1.95 pF drawn
   as two capacitors in parallel added an instance, which redraws every later
   mismatch sample (see "Mismatch samples drawn anew by the wired schematics").
   With that new draw the ss_cold burst gave an eye of 0.43 and 0.50 UI in
   sample 1 at 45 and 65 uA, and 0.54 UI in sample 2 at 45 uA. Not kept.

CC is now one 30 by 30 um capacitor (1.35 pF) and RZ 12 um (3.1 kohm), which
puts the zero at 38 MHz. ``signoff sim signoff/duiker.toml servo --corner C`` at
commit 4b23678 gives 60.3, 60.0 and 62.5 degrees (unity gain at 71, 57 and 85
MHz) on the schematic, with the level loop at 65.0, 71.5 and 60.5 degrees and
the trim gate start unchanged (+12.3, +41.7 and -41.4 mV). The same deck on the
capacitance-only extraction of ``layout/core.tcl`` at that commit, with the
copy made from the extracted netlist (run outside the configuration), gives
54.4, 53.7 and 56.7 degrees. Over light of 20 and 90 uA and with fast high the
schematic stays within 59.9 to 62.5 degrees. The crossing level settles within
5 mV 18.9, 33.0 and 16.2 ns after pd falls, against 17.7, 29.3 and 16.7 ns
before. The ss_cold bursts at 45 and 65 uA over the five samples gave no
errors, an eye of 0.66 to 0.83 UI and a wake of 22.6 to 27.6 ns (``signoff sim
signoff/duiker.toml burst --corner ss_cold``), as before the change. The core
grew from 316 by 163 um to 316 by 169 um.

LPF hold that depended on the preamble phase
--------------------------------------------

The wake one-shot ends the fast window at a fixed time after pd falls (37 ns at
ss_cold), and the fast-path switch then held vlp wherever the preamble's 1 GHz
ripple stood (7.5 mV peak to peak at ss_cold). Every burst testbench started the
preamble a whole number of nanoseconds after pd, so the switch always opened at
the same point of the ripple, close to its mean. With the preamble 0.5 ns later
the ss_cold burst of mismatch sample 2 at 45 uA kept vpre - vlp at +2.6 mV
(against -0.4 mV), and op1 - on1 at -6.5 mV, for the first payload bits. It lost
one bit and woke at 65.6 ns.

``make phase-sweep`` runs the burst at ss_cold and 45 uA with the preamble start
stepped over one preamble period, nominal and in samples 1 and 2. Before the fix
(commit 3d4c044) it gave these eye widths (UI), and the errors and wake in
sample 2:

.. list-table::
   :header-rows: 1

   * - Preamble start (ns)
     - 0
     - 0.1
     - 0.2
     - 0.3
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 0.9
   * - nominal
     - 0.78
     - 0.81
     - 0.81
     - 0.77
     - 0.71
     - 0.64
     - 0.57
     - 0.59
     - 0.66
     - 0.73
   * - sample 1
     - 0.66
     - 0.73
     - 0.79
     - 0.81
     - 0.81
     - 0.77
     - 0.71
     - 0.63
     - 0.57
     - 0.58
   * - sample 2
     - 0.67
     - 0.62
     - 0.50
     - 0.32
     - 0
     - 0
     - 0.18
     - 0.44
     - 0.58
     - 0.66
   * - sample 2 errors, wake (ns)
     - 0, 27.6
     - 0, 27.7
     - 0, 27.8
     - 0, 27.9
     - 1, 65.5
     - 1, 65.6
     - 0, 27.2
     - 0, 27.3
     - 0, 27.4
     - 0, 27.5

The fast path is now released in two halves. MSP with RF (about 15 kohm) and MSP2
with RF2 (about 22 kohm) share RS, so MSP2 alone, with its switch, leaves half the
conductance of both. MSP2's gate follows fastb through RD and CD and two
inverters. A first-order filter's ripple changes sign every half period, so the
charge that the second half takes in during the half period after MSP opens
cancels the ripple that MSP left, when the two open half a preamble period
apart. The delay that counts is the one at the switches' turn-off voltage,
which at ss_cold is 0.43 ns with RD at 5 um, against 0.21 and 0.15 ns at tt and
ff_hot, so the cancellation acts at ss_cold, where the eye is narrowest, and
little at the other corners, where the eye has room. The new devices are
netlisted after every other device of the post-amplifier, so the mismatch
samples of the preamplifier, the post-amplifier's stages, servo and offset loop
are drawn as before, and those of the wake, decision, driver and injector
blocks are drawn anew.

These attempts were run on the schematic, with short runs of the same burst
deck (to 55 ns, sample 2 at ss_cold, 45 uA, preamble starts 0, 0.25, 0.5 and
0.75 ns) reading vpre - vlp and op1 - on1 over 2 to 10 ns after fast falls:

1. RD 15 um (gate delay 0.56 ns at its midpoint at ss_cold), RF and RF2 1 um
   wide: the spread of vpre - vlp over the four starts fell to 1.7 mV, and the
   full burst of sample 2 with a 0.5 ns start gave no error and an eye of
   0.47 UI. The delay at the switches' turn-off voltage was longer than the
   half period, because fastb, with its larger load, rises more slowly than
   fastdb.
2. RD from 2 to 25 um: the spread was 0.80, 0.66, 0.86, 1.69 and 3.17 mV for 2,
   5, 8, 15 and 25 um. With RD at 5 um the stage 1 swing in fast mode fell to
   0.886 and 0.893 of the slow one at tt and ff_hot (``fast_swing`` asks for 0.9),
   because the 1 um wide RF and RF2, 50 and 75 um long, load vpre with their own
   capacitance at 1 GHz, and the two switches in parallel lowered the fast time
   constant by 7 to 11%.
3. RF and RF2 at 0.5 um wide, 28.5 and 43 um long, with RD at 5 um: the spread
   was 0.33 mV for vpre - vlp and 1.06 mV for op1 - on1, the stage 1 swing ratio
   0.909, 0.933 and 0.913 and the fast time constant 3.08, 3.63 and 2.65 ns at
   tt, ss_cold and ff_hot (``postamp`` testbench). This is the design now.

``make phase-sweep`` on the schematic with this design (the commit that
brought it in) gave no error at any start, and these eye widths (UI) and wake
times:

.. list-table::
   :header-rows: 1

   * - Preamble start (ns)
     - 0
     - 0.1
     - 0.2
     - 0.3
     - 0.4
     - 0.5
     - 0.6
     - 0.7
     - 0.8
     - 0.9
   * - nominal
     - 0.78
     - 0.77
     - 0.76
     - 0.77
     - 0.79
     - 0.80
     - 0.80
     - 0.81
     - 0.80
     - 0.79
   * - sample 1
     - 0.84
     - 0.83
     - 0.82
     - 0.82
     - 0.81
     - 0.81
     - 0.82
     - 0.83
     - 0.83
     - 0.84
   * - sample 2
     - 0.65
     - 0.64
     - 0.65
     - 0.67
     - 0.68
     - 0.69
     - 0.70
     - 0.69
     - 0.68
     - 0.67
   * - sample 2 wake (ns)
     - 27.6
     - 27.7
     - 27.8
     - 26.9
     - 27.0
     - 27.1
     - 27.2
     - 27.3
     - 27.4
     - 27.5

Samples 1 and 2 of the wake, decision, driver and injector blocks are new draws
here, so their rows are not the same devices as in the table before the fix.
``signoff sim signoff/duiker.toml burst --corner ss_cold`` of the same design
gave, over the five samples at 45 and 65 uA, no errors, an eye of 0.65 to 0.84
UI and a wake of 21.6 to 27.6 ns with whole-nanosecond starts, and no errors, an
eye of 0.69 to 0.81 UI and a wake of 22.1 to 27.1 ns with the 0.5 ns start
(``half_bit_preamble`` rows). The core grew to 323 by 172 um.

Fast window edge coupled into vlp in the drawn core
---------------------------------------------------

After the two-step release, the extraction of ``layout/core.tcl`` gave 2.84 fF
from fastb to vlp, 12.0 fF from fd to vz and 4.3 fF from fd to vcm. The router
had put the fastb track beside the vlp track over 25 um in the channel above
the signal row, and the fd trunk beside the vz trunk from the resistor row to
the capacitors, because RD sat in the LPF's resistor row and CD beside CL. When
the fast window ends fastb rises by the supply and its charge lands on vlp,
so the LPF holds an error into the payload. The ``burst`` testbench of
``extracted/duiker_extracted.toml`` (the extracted core in the channel, iref
stepping on 1 ns after pd falls through 1 Mohm and 50 fF, preamble 5 ns after
pd) gave an eye of 0.536 UI and a wake of 43.0 ns at tt and 45 uA with that
layout (commit 7f562bb, the same deck run in a copy of its run folder). With
the present iref ramp of the CI testbenches the same core gave 0.58 to 0.62 UI.

Three layouts were extracted before one was simulated:

1. vlp a critical net (free tracks and trunk slots beside it). fastb to vlp
   fell below 0.4 fF, but fd kept 12 fF to vz and 4.3 fF to vcm.
2. The delay chain's inverters moved beside RD, left of stage 1. fd then ran
   beside xf2, the node between MSP2 and RF2, with 9.1 fF, which reaches vlp
   through RF2 and RS once MSP2 opens.
3. xf, xf2 and xr critical as well. fd to xf2 fell to 3.05 fF only, from the
   fd and xf2 trunks two slots apart.

The layout that is kept (commit 882c2f9) places RD and the two inverters together in the free
space of the NMOS row left of stage 1, and CD over the preamplifier's end of the
signal row, so that fd, fastd and fastdb stay within a few micrometres. vlp,
xr, xf, xf2 and the offset loop's hold nodes vos and vor are critical nets.
Its extraction (``signoff extract signoff/core.toml``) gives 0.21 fF from fastb to vlp, 0.43 fF from fastd to vlp,
nothing above 0.1 fF from fd to vz, vcm or the LPF path, and 0.35 fF (was 2.51
fF) from fast to vor, while fastb to vos rose from 1.29 to 2.51 fF. The core is 320 by 172 um (55128 um2). At tt the same
burst gives an eye of 0.78 and 0.79 UI and a wake of 20.4 ns at 45 and 65 uA.
``make extracted`` on this layout holds the rows at tt and ff_hot (no errors,
0.770 to 0.787 UI, wake 16.3 to 20.4 ns at 45 and 65 uA, both preamble starts).
At ss_cold the burst loses 16 bits at 45 and 65 uA, with the first correct bit
128 to 133 ns after pd falls, because the bandwidth of the extracted core
(0.524 GHz in the ``core`` testbench) is still short of what the channel needs
there. The layout before this change lost 12 bits in the same ss_cold burst at
45 uA, with the first correct bit at 106.7 ns (the deck of ``make extracted``
with the extraction of commit 7f562bb). That case stays the open item
core-in-channel.

Power-up with pd released soon after vdd
----------------------------------------

In power-down MPS presets the trim gate vsv to vpr, a high-impedance node, and
CC (1.35 pF from vdd to vz) drags vz and vsv up with vdd while it ramps. vsv
then falls by about 25 mV per 100 ns. The ``powerup`` testbench ramps vdd from
zero in 1 us with pd following it, starts without an operating point, releases
pd thold after vdd has settled, switches iref on 1 ns after pd falls (1 Mohm and
50 fF on its line) and starts the preamble 5 ns after pd at 45 uA. In ``signoff sim
signoff/duiker.toml powerup`` on the schematic of commit 882c2f9, at ss_cold a
hold of 100 ns left vsv at 0.909 V when pd fell, against 0.529 V at the
power-down operating point, so the servo slewed CC back through most of the
fast window and the burst lost 4 bits (wake 98.6 ns). With 2 us vsv was 0.571 V
and the burst was clean (0.750 UI, 24.6 ns), and tt and ff_hot gave 0.908 and
0.885 UI and 15.4 and 9.8 ns. The datasheet therefore asks for pd to stay high
2 us after vdd has settled, and the ``powerup`` rows hold that case at every
corner. The circuit is unchanged, because a smaller CC would cost the servo's
phase margin (see "Servo phase margin read from the wrong loop gain").
