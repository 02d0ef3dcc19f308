duiker-link datasheet
=====================

duiker-link is one receive channel of a parallel optical link in IHP SG13G2. It
takes the current of a photodiode and drives a 2 Gb/s low-swing differential
signal into 100 ohm, from one 1.2 V supply and sg13_lv MOS devices only. You
power it down between bursts, and it wakes within 50 ns on the preamble of the
next burst. A self-test mode lets a production tester check the whole channel
without light, through an NMOS current injector on the input node and the
self-test logic duiker_bist.

The channel has no trim and no offset port. Its post-amplifier compares the
preamplifier output (vpre) with a low-pass copy of itself (vlp), which removes
the average photocurrent and the preamplifier offset. The low-pass filter runs
with a fast time constant while the preamble arrives and with a slow one during
the payload, so the burst is acquired quickly and the baseline does not wander
over long runs.

Block diagram
-------------

::

          iref (100 uA)                          pd
            |                                     |
       +----v-----+  nbias, vbd, iwake to every block
       |   bias   |---------------------------------------------------+
       +----------+                                                   |
  pdin    +--------+ vpre  +----------------------+ op2/on2 +----------+ dp/dn +--------+ outp
   --+--->| preamp |--+--->| stage 1 --> stage 2  |-------->| decision |------>| driver |----->
     |    +--------+  |    |   ^ vlp      ^ tail  |         | 2 tapered|       +--------+ outn
     |                +--->| LPF (slow    | servo |<--vm----| inverter |--> rxd
   +----------+            |  or fast)    | to vm |         |  pairs   |
   | injector |<-- tm      +----^----------------+          +----------+
   +----------+<-- tdata        | fast
                            +---+--+
                            | wake |<-- pd, tm
                            +------+

The preamplifier is a common-gate stage with a cascode and an rppd load. The
post-amplifier has two resistor-loaded NMOS pairs. Stage 1 takes vpre against
vlp, with an offset loop that measures its offset in the fast window and holds
the correction through the payload. The fast path of the LPF opens in two halves
half a preamble period apart, so that what vlp holds does not depend on the
phase of the preamble when the window ends. Stage 2 limits, and a servo trims its tail
so that its outputs cross at the threshold of the first decision inverter. The
decision stage has two tapered inverter pairs whose first inverters also take
the opposite output, so both paths follow the difference. A 5.5 mA current-mode
driver with 50 ohm rsil back-termination drives the line. The approach follows
the SIDO amplifier and offset control of *Design and Implementation of
High-Speed Transmitters and Receivers for Optical Interconnects in CMOS
Technology* (Chuah, sections 3.4.2 and 3.4.3).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 56

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for every block, the driver included
   * - pdin
     - analog in
     - about 0.25 V
     - photodiode cathode; light draws current out of this node
   * - iref
     - analog in
     - about 0.5 V
     - 100 uA reference current into the bias block, which you gate off in
       power-down
   * - pd
     - digital in
     - CMOS
     - power-down, active high
   * - tm
     - digital in
     - CMOS
     - test mode, which enables the injector
   * - tdata
     - digital in
     - CMOS
     - injector pattern bit from duiker_bist
   * - outp, outn
     - analog out
     - about vdd - 0.14 V
     - current-mode output into 100 ohm differential
   * - rxd
     - digital out
     - CMOS
     - recovered data for the self-test checker

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.2 V typical
   * - Junction temperature
     - -20 to 85 C
     -
   * - Photodiode capacitance
     - 200 fF
     - with at most 4 fF of wiring on pdin
   * - Average photocurrent
     - 45 to 65 uA
     - the levels are held from 20 to 90 uA
   * - Modulation
     - 50 uA peak to peak
     - PRBS-9 at 2 Gb/s, 50 ps edges
   * - Reference current iref
     - 100 uA
     - gated on as pd falls
   * - Load
     - 100 ohm differential
     - with up to 150 fF on each output
   * - pd, tm, tdata
     - 0 to vdd
     - driven through 50 ohm with 100 ps edges

The corners of every figure below are tt (1.2 V, 27 C), ss_cold (ss devices,
1.08 V, -20 C, slow passives) and ff_hot (ff devices, 1.32 V, 85 C, fast
passives). Where a row asks for mismatch, five fixed-seed mismatch samples are
run at each corner.

Electrical characteristics
--------------------------

The table is made by ``make datasheet`` from the run folders of the CI run
(``.ci/run``) on a clean clone of commit 1136ea9. The minimum and maximum are
taken over the three corners, both light levels and the mismatch samples where
a row has them, and the typical value is the mean at tt. The View column says
which netlist made each figure. Schematic means the leaf cells as xschem
netlists with estimated wire loads. Extracted means the drawn core
(preamplifier and post-amplifier) after Magic's capacitance-only extraction,
simulated alone with the bias and decision blocks as its source and load. Model
means the Python model of ``duiker/model.py``, which takes its parameters from
block runs on the schematic at the same corner.

.. include:: datasheet/characteristics.rst

The crossing-level servo phase margin in this table (67 to 70 degrees) comes
from the servo testbench before it broke the loop at a gate, and it overstates
the margin. Broken at the MPT gate, the loop of the present design has 60.3,
60.0 and 62.5 degrees at tt, ss_cold and ff_hot on the schematic, and 54.4,
53.7 and 56.7 degrees with the extracted core (``signoff sim
signoff/duiker.toml servo --corner C`` at commit 4b23678, the extracted figures
from the same deck run outside the configuration). The table has not been made
again from a CI run of the present design.

Note that the channel's own figures (errors, eye, swing, wake, power, noise,
standby, self-test) come from the schematic core. With the extracted core in
the channel (``make extracted`` on the layout of commit 882c2f9, nominal
devices, iref stepping on 1 ns after pd falls) the burst gives no errors, an eye of 0.770 to 0.787 UI and a wake of
16.3 to 20.4 ns at tt and ff_hot, but at ss_cold it loses 16 bits, because
the drawn wiring lowers the bandwidth from pdin to op2-on2 at ss_cold from 0.77
GHz on the core's schematic without wire loads to 0.52 GHz extracted (``core``
testbench in the CI run on a clean clone of commit 5751eb2, and ``signoff sim``
with ``--schematic`` at commit 287a529). This is an open item of the design, listed in
``signoff/pending``.

Curves
------

Every curve is drawn by ``make datasheet`` from the run folders of the CI run
(``.ci/run``) on a clean clone of commit 1136ea9.

.. figure:: datasheet/eye.png

   Eye at the driver output over the 160-bit segment, in the nominal run at tt
   and in the run with the narrowest eye over every corner and mismatch sample
   (schematic core).

.. figure:: datasheet/wake.png

   Driver output from pd falling, in the run with the longest wake of each
   corner (schematic core).

.. figure:: datasheet/transimpedance.png

   Transimpedance of the core from pdin to op2-on2 with the 200 fF photodiode
   (extracted core, ``core`` testbench of ``signoff/core.toml``).

.. figure:: datasheet/noise.png

   Input-referred noise current density, the post-amplifier output noise over
   the mid-band transimpedance (schematic, ``.noise``). The integral from 1 MHz
   to 1.5 GHz gives the noise figure of the table.

.. figure:: datasheet/ber.png

   Bit error ratio against input amplitude at each corner (model).

.. figure:: core_layout.png

   The core as drawn by ``layout/core.tcl``: 55128 um2 (320 by 172 um), as
   ``signoff run signoff/core.toml`` reported it in the CI run on a clean clone
   of commit 5751eb2.

Power-down and wake-up
----------------------

While pd is high every bias gate sits at its off rail, the driver inputs are
held low and the channel draws only leakage. You gate iref off at the same
time. Hold pd high while vdd ramps up and for at least 2 us after vdd has
settled, because the channel acquires only when pd falls, and the servo's
compensation capacitor, which the ramp drags up with vdd, needs that time to
return. After a 1 us ramp from zero with pd released 2 us later, the first burst
at 45 uA gives no errors, an eye of 0.75 to 0.91 UI and a wake of 9.8 to 24.6
ns over the three corners (``powerup`` testbench on the schematic, ``signoff
sim signoff/duiker.toml powerup`` on the design of commit 882c2f9). Released
100 ns after vdd has settled, it loses 4 bits at ss_cold. When pd falls, turn
iref back on within 1 ns. The bias settles within 7.9 to 8.8 ns (``bias``
testbench on the schematic, in the CI run above), and the wake one-shot keeps
the low-pass filter in its fast mode for 32 to 35 ns while the channel acquires
the preamble (the model's runs of the wake block on the schematic, in the same
CI run).

Each burst must start with at least 100 bits of 1010 preamble at 2 Gb/s, and
the preamble must start no earlier than pd falling and at most 5 ns after it. A
preamble that starts after the one-shot has ended is acquired only by the slow
time constant, and the first payload bits are lost. The first correct bit then
comes 6.8 to 27.6 ns after pd falls, the longest at ss_cold (schematic, wake
figure of the table, same CI run).

Self-test
---------

The self-test needs no light. Hold tm high and run the tester's 1 GHz clock
into duiker_bist. The logic is held in reset while pd is high or tm is low.
When pd falls, or when tm rises while the channel is awake, duiker_bist drives
tdata with 64 bits of 1010 and then PRBS-9 (x^9 + x^5 + 1) at 1 Gb/s, and the
injector draws 30 uA from pdin for a zero and 80 uA for a one. A rising tm also
retriggers the wake one-shot, so the channel acquires the injected preamble in
fast mode.

The checker samples rxd on both clock edges in parallel, so you need not know
the channel latency. Each edge has its own checker, which locks its PRBS-9
register on a pair of ones after at least 32 toggles of the preamble, arms after
16 correct predictions and counts errors over the next 511 bits. The lower of
the two counts is reported.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Output
     - Width
     - Meaning
   * - done
     - 1
     - rises 624 clock cycles after pd falls (logic testbench in Icarus) and
       stays high until pd rises or tm falls
   * - count
     - 8
     - errors over the 511 bits, saturating at 255
   * - pass
     - 1
     - done with a count of zero

When neither edge alternates on the preamble, or neither has armed by the time
the generator sends payload bit 32 (103 cycles after pd falls), the test ends
with done high, a count of 255 and pass low. A pair of zeros never locks a
checker, so a dead channel with rxd stuck low cannot pass. On transistors the
test reports a count of 0 and pass at tt, ss_cold and ff_hot (schematic core,
``selftest`` testbench with the logic co-simulated in Icarus, in the CI run
above).
