Design review
=============

The channel plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was stated as a concrete failing
case with its numbers, and the plan was changed before any block was drawn. A
second set of cases was found later by reading the plan and the specification.
The last column names the testbench or run that shows the fix, or the part still
to come that will.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold with 65 uA of light a 2 kohm R_T carried up to 180 uA, vpre fell to
       0.7 V and left the stage 1 tail in triode, so gain moved with the light.
     - serious
     - R_T cut to 1.6 kohm, bleed raised to 230 uA and taken from the sink's own
       mirror chain, and every tail, load and bleed device kept 50 mV above its
       saturation voltage.
     - ``levels`` row at every corner for 20 and 90 uA; ``burst`` at ss_cold, 65 uA
   * - R2
     - The servo's self-biased replica inverter drew about 50 uA in power-down at
       ff_hot, five times the standby limit.
     - serious
     - The replica has a PMOS header and an NMOS footer cut by pd, and each first
       decision inverter carries matching always-on series devices.
     - ``standby`` at ff_hot; ``servo`` phase margin; ``postamp`` crossing error
   * - R3
     - With op2 and on2 pulled high in power-down both driver switches were on, and
       the wide tail leaked 3 to 6 uA at ff_hot.
     - serious
     - Each decision path ends in a NOR with pd, so both driver inputs are low and
       two off devices are stacked.
     - ``standby`` at ff_hot
   * - R4
     - A checker sampling rxd one fixed clock after launch cannot fit clock-to-Q,
       the channel delay and setup in 1 ns at the slow corner.
     - serious
     - The checker samples on both edges and keeps the edge that alternates cleanly
       on the preamble, then locks and arms.
     - ``logic`` bench, channel delay swept from 0.3 to 2.5 cycles in steps of
       0.05 cycle; ``selftest`` at tt, ss_cold and ff_hot
   * - R5
     - The self-test transient, not the burst, is the longest run, and CI had no
       margin on its 30-minute aim.
     - serious
     - The burst bench limits its step to 5 ps and interpolates crossings, saves only
       measured nodes, and CI prints each run's CPU time.
     - one typical burst at 1 ps and 5 ps steps (design notes); CI's time listing
   * - R6
     - Baseline wander was budgeted with typical passives; at ff_hot the slow tau
       falls to about 30 ns and wander reaches 23% of the half swing.
     - minor
     - The slow tau is at least 50 ns at every corner and the eye budget carries
       wander over the segment.
     - ``eye_width`` at ff_hot over every mismatch sample
   * - R7
     - The checker's compare and a 10-bit counter have no slack at 1 GHz at the
       slow Liberty corner with a 5% derate.
     - minor
     - The predicted bit is registered a cycle early, the generator counts the
       window, and the error counter is split 4 plus 4.
     - ``flow`` bench (``flow_slack``); the logic is pipelined further, see
       the design notes
   * - R8
     - With tm raised while awake, the injector's step was tracked only by the slow
       tau, and a late pd fall let fast mode run into the pattern.
     - minor
     - The logic is held in reset while pd is high, and tm rising retriggers the
       wake one-shot.
     - ``wake`` testbench (retrigger); ``logic`` bench case with pd rising in
       mid-test; ``selftest_tm_awake`` and ``selftest_pd_late`` rows at ss_cold
   * - R9
     - A 2 kohm R_T with 55 to 70 fF on vpre gave 1.0 to 1.25 GHz.
     - minor
     - R_T about 1.6 kohm and at most 45 fF on vpre.
     - ``preamp`` testbench at every corner
   * - R10
     - The rppd corner moved stage 1's drop enough that stage 2 sat at its
       threshold at ff and its tail in triode at ss.
     - minor
     - The servo replica's gate follows the midpoint of op1 and on1, and the first
       decision inverter's threshold is raised to 0.55 vdd.
     - ``levels`` row; ``postamp`` crossing error; ``servo``
   * - R11
     - The driver tail's 2 to 3 pF gate, charged by 0.2 mA, takes longer than 5 ns.
     - minor
     - A stiff 600 uA branch drives the driver tail gate, and 10 ns is budgeted for
       bias settling.
     - ``bias`` testbench settling; ``wake`` row at every corner

Cases found later
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With rxd stuck low the checker can lock on an all-zero register and pass a
       dead channel, or never arm and never report.
     - serious
     - The test must end with done high, a count of 255 and pass low when no edge
       alternates or the checker has not armed by a fixed bit, and the all-zero
       register is rejected.
     - ``logic`` bench cases with rxd stuck low, stuck high, an inverted payload
       and a random payload, each ending with a count of 255 and pass low
   * - S2
     - A burst whose preamble starts after the one-shot has ended is acquired only
       by the slow tau, so about 60 payload bits are lost.
     - serious
     - The port table now allows the preamble to start at most 5 ns after pd
       falls, and the preamble lasts 100 bits (50 ns), past the longest t_acq.
     - ``late_preamble`` row, the burst with the preamble 5 ns late, at every
       corner
   * - S3
     - Both clock edges can alternate cleanly on the preamble, and a checker that
       prefers one may keep the edge beside the transitions.
     - serious
     - Check PRBS-9 on both edges in parallel and report the lower count, with a
       channel model that shifts edges with the pattern.
     - ``logic`` bench, fine delay sweep with and without edges shifted 0.3
       cycle after long runs
   * - S4
     - Offset shifts rising and falling crossings in opposite directions, so a
       3-sigma stage 1 offset of 15 mV costs about 0.17 UI, not 0.08 UI.
     - serious
     - Budget offset as the full crossing shift and set stage 1 sigma near 3 mV
       together with the vpre capacitance.
     - ``eye_width`` over mismatch; a burst with a 3-sigma offset (still open,
       listed)

Findings on the first channel
-----------------------------

The first channel was reviewed from its burst waveforms at tt and in the failing
ss_cold samples, with the post-amplifier, servo and decision nodes saved, and from
its netlists device by device. Figures below are from the schematic, from the
runs that the last column names (``signoff sim signoff/duiker.toml BENCH``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With fast high the LPF capacitor loaded vpre through its switch and halved
       the preamble at stage 1 (op1-on1 81 mVpp in the window against 165 mVpp
       after it, tt, 45 uA), so the first correct bit came only when the window
       ended.
     - serious
     - The fast path is a PMOS switch in series with 7.8 kohm of rppd and 3.9 kohm
       of rsil, so it no longer loads vpre at 1 GHz. Stage 1 swing with fast high
       is 0.92 to 0.95 of the swing with fast low, and wake is 9.9 to 13.4 ns at
       tt and 23.6 to 27.6 ns at ss_cold.
     - fixed: ``fast_swing`` row (``postamp``) and ``wake`` at every corner
   * - D2
     - vpre still moved about 20 ns after pd fell, and op2-on2 carried a mean of
       +170 to +340 mV while the preamble arrived.
     - serious
     - The cascode gate reference has a 200 uA replica, M1S holds the sink
       mirror's drain, and the bias capacitors return to the local pdb so that pd
       falling lifts them toward their operating values. vpre is within 0.7 and
       0.8 mV of its final value 10 ns after pd falls at tt and ff_hot, but 4.0 mV
       at ss_cold, where the M1 gate settles at 12 to 15 ns and the LPF capacitor
       still pulls vpre through the fast path.
     - open at ss_cold: ``vpre_settle`` row (``preamp``), listed in the pending
       list after three attempts; wake at ss_cold is met with 22 ns to spare
   * - D3
     - The two decision chains decided each output on its own, so a differential
       offset left one chain stuck (ss_cold 45 uA sample 5). With the present
       post-amplifier the chains still add 0.14 to 0.19 UI of duty-cycle
       distortion at ss_cold, and drop every second edge with a 9 mV stage 1
       offset.
     - serious
     - Each first inverter also takes the opposite stage 2 output through two
       half-size legs and 1:2 mirrors into its own output, so a common-mode move
       of op2 and on2 against vm cancels at the first stage and both paths follow
       op2 - on2. The ss_cold burst gives no errors and an eye of 0.60 to 0.82 UI
       in every mismatch sample. In the decision testbench a light step that
       leaves a mean differential offset at op2/on2 is still decided at tt and
       ff_hot (76 and 55 mV, driver peaks of 157 and 183 mV), but at ss_cold,
       with 94 mV, one path sticks (17.7 mV peak), and the low crossing ramp
       misses edges there.
     - fixed for the burst: ``errors`` and ``eye_width`` over every ss_cold
       sample. The ss_cold step case of the decision testbench is open and has
       no row yet
   * - D4
     - The servo's trim gate started at vdd in power-down and settled at about
       45 ns at ss_cold.
     - serious
     - A diode-connected replica holds the trim gate at its operating value in
       power-down. At the end of power-down it lies within -41 to +42 mV of its
       operating value at the three corners.
     - fixed: ``trim_start`` row (``servo``); ``wake`` at every corner
   * - D5
     - Stage 1 had a gain of about 2, and a stage 1 offset near 3 mV sigma took a
       large share of the swing at ss_cold (eye 0.456 UI in 65 uA sample 1).
     - serious
     - The stage 1 gain stays near 2.6 (8.0 to 8.3 dB). An offset loop cancels
       the offset instead: an OTA senses the filtered op1 - on1 while fast is
       high and charges a 55 fF hold capacitor, and a correction pair steers up to
       50 to 82 uA between op1 and on1. When fast falls the correction is held.
       The second input of stage 1 stays vlp. Of a 9 mV skew the loop leaves 1.6
       to 2.0 mV, and with 9 mV of either sign the offset burst at ss_cold gives
       no errors, with the rising and falling crossings of op2 - on2 at most
       0.053 UI apart (0.22 UI without the loop).
     - fixed: ``offset_3sigma`` row; ``offset_residual`` and
       ``offset_loop_stability`` rows (``servo``)
   * - D6
     - Stage 2 had no DC window over the corners: its pair sat in triode at
       ff_hot and its tail had 59 mV at ss_cold.
     - serious
     - A level loop trims the stage 1 tail so that the stage 2 tail node sits at
       0.28 vm plus 0.38 of a servo-pair Vgs below vm, which follows the corner.
       The stage 2 pair keeps 99 to 160 mV above saturation and its tail 82 to
       155 mV; the new loop has 55 to 64 degrees of phase margin over corners and
       samples.
     - fixed: ``levels`` row extended to M11, M12, M21 and M22;
       ``level_loop_stability`` row (``servo``)
   * - D7
     - The fixed stage 2 tail left the PMOS trim 29.7 uA at ss_cold, and about one
       sample in seven needed a negative trim.
     - serious
     - The stage 2 tail is cut so that the trim carries 116 to 172 uA at the three
       corners and 99 to 214 uA over the mismatch samples.
     - fixed: ``trim_current`` row (``servo``, five samples)
   * - D8
     - The end of the fast window froze a ripple of up to 19% of the preamble on
       vlp (tau_fast 0.83 ns at ff_hot).
     - minor
     - The fast path resistance sets tau_fast to 2.6 to 3.9 ns, and the step on
       vlp when the window ends is 1.2 to 1.4 mV.
     - fixed: ``fast_tau`` and ``slow_tau`` rows (``postamp``)
   * - D9
     - The preamplifier cascode carried only 21 uA more than the light at
       ss_cold.
     - minor
     - The sink reference MN3 has its drain held at the pdin level by M1S, so the
       sink tracks its reference at every corner and sink less bleed is 57 to
       91 uA (was 21 to 90 uA). M1C carries 112 to 148 uA at 55 uA of light.
     - fixed: ``levels`` row at 20 and 90 uA, which includes M1C
   * - D10
     - The latency came from the last preamble bits alone, so a segment that came
       back correct but late read 160 errors.
     - serious
     - The measurement takes the phase from every crossing of the segment and the
       whole-bit latency that best aligns it; wake carries a late acquisition.
     - fixed: measurement tests of a late-acquiring output (``pytest``)

Changes to the architecture
---------------------------

The first channel simulations changed the post-amplifier's servo and stage 2
(see the design notes). The changed plan was reviewed in the same way, by a
reviewer who had only the requirements, the plan and the changes (C1 and C2).
The repairs of D1 to D5 changed the LPF, added the stage 1 level loop, the trim
preset and the preamplifier wake-up scheme, and made the decision stage
differential. A second reviewer, again with only the specification, the plan
and a description of these changes with the netlists before and after, made
estimates without simulation (C3 to C9). Where a later run measured the case,
the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_cold, when stage 2 limits on a long run, its tail node falls by about
       50 mV, which leaves the stage 2 tail and the helper sources near triode. The
       sum of op2 and on2 is then no longer constant, and the sensed common mode can
       move the crossing level by more than 20 mV over long runs.
     - minor
     - Not yet fixed. Widening the stage 2 tail and the helper sources, or raising
       stage 1's output common mode, restores the headroom.
     - ``eye_width`` at ss_cold over mismatch; a transient headroom row (still
       open)
   * - C2
     - The common-mode sense (2 x 50 kohm) and the error amplifier's input
       capacitance make a pole near 40 to 55 MHz that a hand estimate puts below
       the compensation zero, with 30 to 50 degrees of phase margin.
     - minor
     - The old servo testbench's H/(1 - H) from vm read 67 to 70 degrees; broken
       at the MPT gate the loop had 39. CC raised to 1.35 pF and RZ cut to 3.1
       kohm: 60.0 to 62.5 degrees on the schematic, 53.7 to 56.7 extracted.
     - ``servo_stability`` at every corner, loop broken at the MPT gate
   * - C3
     - In slow mode vlp is held by 150 fF and wiring alone, while XM12 couples it
       to t1 through Cgs and to on1 through Cgd. The reviewer's charge balance
       gives vlp/vpre of 0.15 to 0.24 above a few MHz, so about a fifth of the
       input is lost at stage 1 at every corner and a stage 1 offset is judged
       against less swing. The fast-against-slow swing ratio cannot show it.
     - serious
     - Open. About 0.5 pF on vlp with a lower fast-path and slow-path resistance
       keeps both time constants and brings the ratio near 0.08.
     - post-amplifier AC of vlp/vpre with fast low (not built yet); listed
   * - C4
     - When fast falls, vlp keeps the instantaneous ripple of the fast filter, the
       switch charge and the residual of the wake-up transient. The reviewer
       estimates 4 to 9 mV at ss_cold before any mismatch. The ss_cold mismatch
       sample 2 burst (stage 1 offset -6 mV) showed vpre - vlp at +4 mV for the
       rest of the preamble after a 32 ns window, and op2 - on2 with a mean of
       -57 to -66 mV.
     - serious
     - Fixed. The wake window is a quarter longer (31 to 40 ns), so the LPF and
       the offset loop settle before they are held. A preamble starting 0.5 ns
       late still cost ss_cold sample 2 a bit, so the fast path now opens in two
       halves half a preamble period apart, which cancels the held ripple.
     - ``half_bit_preamble`` rows (preamble 0.5 ns after pd falls, every corner
       and sample); ``make phase-sweep`` over one preamble period at ss_cold
   * - C5
     - vref takes its Vgs term from te, which settles only with the crossing servo,
       so the level loop can still move when the window ends. In the ss_cold
       sample 2 burst t2 fell from 241 to 228 mV between 36 and 60 ns, after fast
       had fallen at 37 ns.
     - serious
     - Open. Take the Vgs term from a diode copy of the servo pair hanging from
       vm, and preset vt1g in power-down.
     - ss_cold burst with t2 and vt1g recorded; listed
   * - C6
     - The servo tail XMTE sets the Vgs term of t2's target and has an estimated
       20 to 40 mV above saturation at ss_cold.
     - minor
     - Open. A wider XMTE on its own leg, or the replica of C5.
     - ``levels`` row with XMTE, which it lists; the row holds at 50 mV or more
       on the schematic
   * - C7
     - XCSNK and XCGK return to pdb, which is vdd while awake, so the input sink
       follows the supply above about 200 MHz (an estimated 0.8 to 0.95 uA of
       input current per mV of vdd).
     - serious
     - Open. Return both capacitors to vss and lift vsn and vcg at wake-up with
       extra current legs for a few ns instead.
     - AC from the supply to the post-amplifier output (not built yet); listed
   * - C8
     - XM11 and XM12 at 32 um by 0.13 um put an estimated 60 to 75 fF on vpre
       against the 45 fF budget, which costs preamplifier bandwidth (1.07 to
       1.11 GHz in the preamp testbench).
     - serious
     - Open. Budget the vpre load again, for example 24 um by 0.18 um with its
       tail headroom checked.
     - ``preamp`` testbench f3dB at every corner; listed with the core layout
   * - C9
     - The crossing servo's phase margin after the change and the ss_cold
       mismatch runs were not given in the change.
     - minor
     - Measured with the loop broken at the MPT gate: 60.0 to 62.5 degrees over
       the corners on the schematic (``servo_stability``), 53.7 to 56.7 with the
       extracted core in the same deck, and ss_cold over mismatch in the
       ``errors`` and ``eye_width`` rows.
     - ``servo_stability`` at every corner; ss_cold mismatch bursts
   * - C10
     - In the drawn core fastb coupled 2.8 fF into vlp, closing the extracted
       channel's eye to 0.54 UI at tt.
     - serious
     - Fixed. The delay chain is drawn apart and the LPF nets routed clear.
     - ``extracted`` rows of ``make extracted``
   * - C11
     - pd released 100 ns after a 1 us vdd ramp leaves vsv 0.38 V high at
       ss_cold, and the first burst loses 4 bits (schematic).
     - serious
     - The datasheet asks for pd high 2 us after vdd has settled.
     - ``powerup`` rows at every corner
