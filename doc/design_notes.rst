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
were cut to 0.15 to 0.3 pF. The preamplifier now conducts about 12 ns after pd
falls, and the burst at tt recovers every bit with a wake time of 27.9 ns. The
smaller vcg capacitor lowered the preamplifier's bandwidth from 1.56 to 1.27 GHz
at tt, because the series gate resistor that peaks the input needs an AC ground
behind it.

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

Stage 2 wakes late at ss_cold
-----------------------------

At ss_cold with 65 uA of light the channel made 45 errors. Stage 2 began to work
only about 50 ns after pd fell, because the servo's error amplifier, with a 25 uA
tail, had to slew its 2 pF compensation capacitor up from vss. Stage 1's output
was also only about 50 mV peak at this corner, so stage 2 barely limited.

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

Time step of the burst testbench
--------------------------------

The burst testbench limits its step to 5 ps. One typical burst (tt, 55 uA) was
run outside CI at 5 ps and at 1 ps with the same netlist. The eye width was
0.8236 UI and 0.8239 UI, the swing 275.0 mV in both, and ngspice's analysis time
71 s and 306 s.
