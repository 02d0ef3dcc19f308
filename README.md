# duiker-link

duiker-link is one receive channel of a parallel optical link in IHP SG13G2. It
takes the current of a photodiode and delivers a 2 Gb/s low-swing differential
signal into 100 ohm, from one 1.2 V supply and sg13_lv MOS devices only. The
channel is built for burst-mode links that power channels down between bursts,
and it carries a self-test mode that a production tester runs without light.

A common-gate preamplifier turns the photocurrent into a voltage (vpre). A
single-input differential-output (SIDO) post-amplifier compares vpre with a
low-pass copy of itself (vlp), which removes the average photocurrent and the
preamplifier offset without trim. The LPF runs with a fast time constant for 31
to 40 ns after pd falls, while the 1010 preamble arrives, and with a slow one
(at least 50 ns) during the payload. The fast path opens in two halves about
half a preamble period apart, so that the ripple of the preamble that vlp keeps
does not depend on where in the preamble the window ends. In the same window an
offset loop measures the stage 1 offset and then holds its correction through
the payload. Stage 2 of the post-amplifier limits. A servo senses the common
mode of its outputs and trims its tail so that they cross at vm, the threshold
of a replica of the first decision inverter, and a level loop sets the stage 1
tail so that stage 2 keeps its headroom at every corner. Two tapered inverter
pairs, whose first inverters each also take the opposite output so that both
follow the difference, make rail-to-rail data, and a 5.5 mA current-mode driver
with 50 ohm back-termination drives the line. An rsil-degenerated current
mirror, fed from a 100 uA reference that the parent chip gates off in
power-down, biases every block. The approach follows the SIDO amplifier and
offset control of *Design and Implementation of High-Speed Transmitters and
Receivers for Optical Interconnects in CMOS Technology* (Chuah, sections 3.4.2
and 3.4.3).

```
        iref (100 uA)                          pd
          |                                     |
     +----v-----+  nbias, vbd, iwake to every block
     |   bias   |---------------------------------------------------+
     +----------+                                                   |
pdin    +--------+ vpre  +----------------------+ op2/on2 +----------+ dp/dn +--------+ outp
 --+--->| preamp |--+--->| stage 1 --> stage 2   |-------->| decision |------>| driver |----->
   |    +--------+  |    |   ^ vlp      ^ tail   |         | 2 tapered|       +--------+ outn
   |                +--->| LPF (slow    | servo  |<--vm----| inverter |--> rxd
 +----------+            |  or fast)    | to vm  |         |  pairs   |
 | injector |<-- tm      +----^-----------------+         +----------+
 +----------+<-- tdata        | fast
                          +---+--+
                          | wake |<-- pd, tm
                          +------+
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for every block |
| pdin | analog in | about 0.25 V | photodiode cathode; light draws current out of this node |
| iref | analog in | about 0.5 V | 100 uA reference into the bias block, gated off by the parent chip in power-down |
| pd | digital in | CMOS | power-down, active high |
| tm | digital in | CMOS | test mode, enables the injector |
| tdata | digital in | CMOS | injector pattern bit from the self-test logic |
| outp, outn | analog out | about vdd - 0.14 V | current-mode output into 100 ohm differential |
| rxd | digital out | CMOS | recovered data for the self-test checker |

A burst must open with at least 100 bits of 1010 preamble at 2 Gb/s, and the
preamble must start no earlier than pd falling and at most 5 ns after it. A
preamble that starts after the wake one-shot has ended is acquired only by the
slow time constant, and the first payload bits are lost.

### Self-test logic

The self-test logic `duiker_bist` (`logic/duiker_bist.sv`) sends a pattern into
the injector, checks what comes back on rxd and reports the error count. rxd has
no fixed phase to clk, so the logic samples it on both clock edges, and two
checkers, one for each edge, count errors in parallel. The lower of the two
counts is reported, which is the count of the edge that sits in the middle of
the bit.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 1 GHz tester clock, one bit per cycle |
| pd | in | 1 | power-down, holds the logic in reset while high |
| tm | in | 1 | test mode, holds the logic in reset while low |
| rxd | in | 1 | recovered data from the channel, sampled on both edges of clk |
| tdata | out | 1 | injector pattern bit |
| count | out | 8 | errors of the better edge over the window, 255 for 255 or more and when the test ends without arming |
| done | out | 1 | high once count and pass hold the result |
| pass | out | 1 | high when the result is zero errors |

A test runs as follows. Payload bits are numbered from the first PRBS bit, and
the cycle counts are those of the logic bench (`make logic-bench`), counted from
pd falling with tm high.

| Step | What happens |
|---|---|
| Reset | pd high or tm low clears tdata, count, done and pass at once. The reset is released on the third rising edge of clk after both are inactive. |
| Preamble | tdata sends 64 bits of 1010, starting with a one. |
| Payload | tdata sends PRBS-9 (x^9 + x^5 + 1) from the all-ones state, lap after lap of 511 bits. |
| Lock | A checker locks on a pair of ones that follows at least 32 toggles in a row. On a clean channel this is payload bits 0 and 1. A pair of zeros never locks, so rxd stuck low cannot pass. |
| Arm | The checker predicts the next 16 bits (payload bits 2 to 17). A miss unlocks it, and 16 correct bits arm it. |
| Count | An armed checker counts misses over the 511 bits from payload bit 18 to bit 528. |
| Deadline | If neither checker has armed when the generator sends payload bit 32 of its first lap, done rises with count 255 and pass low, 103 cycles after pd falls. This is how rxd stuck at either level, an inverted payload and a random payload end. |
| Result | When the generator sends payload bit 42 of its second lap, done rises with the lower count in count, and pass is high if that count is zero. This is 624 cycles after pd falls. |

Every register of the logic takes at most two gates of logic from the
registers before it, so that it meets the 1 ns cycle at the kit's slow corner
(see Flow). The falling-edge sample is held by a latch that is open while clk is
high, so the registers after it get a whole cycle.

## Results

Every figure below comes from the `signoff run` of each configuration that
`.ci/run` made on a clean clone of commit 1136ea9
(`build/signoff/*/spec/table.md`). The channel's figures come from the schematic
(leaf cells as xschem netlists with estimated wire loads; the channel does not
simulate the drawn core yet), the model's from the model on schematic block
runs, and the core's own row from the extracted core. The corners are tt (1.2 V,
27 C), ss_cold (ss, 1.08 V, -20 C, slow passives) and ff_hot (ff, 1.32 V, 85 C,
fast passives), for 45 and 65 uA average light, with 5 fixed-seed mismatch
samples at each corner where the row asks for them. The two phase margins of the
servo testbench are the exception: they come from `signoff sim
signoff/duiker.toml servo --corner C` at commit 4b23678, which breaks each loop
at a gate. With the extracted core in the same deck, run outside the
configuration, the servo gives 53.7 to 56.7 degrees. The datasheet
(`doc/datasheet.rst`) has the same figures as minimum, typical and maximum, with
its curves.

| Figure | Limit | Result | Status |
|---|---|---|---|
| errors over the 160-bit segment at 2 Gb/s, tt | 0 | 0 at 45 and 65 uA | met |
| errors, every corner and mismatch sample | 0 | 0 in all 36 runs | met |
| eye width at the driver output | at least 0.55 UI | 0.66 to 0.92 UI, the narrowest at ss_cold | met |
| driver swing, differential | at least 200 mVpp | 228 to 326 mVpp | met |
| wake-up to the first correct bit | at most 50 ns | 6.8 to 27.6 ns, the longest at ss_cold | met |
| input-referred noise to 1.5 GHz | at most 1.5 uA rms | 0.36 to 0.43 uA rms | met |
| active power at tt | at most 17 mW | 11.6 mW | met |
| power-down current, ff_hot | at most 10 uA | 3.1 uA | met |
| servo phase margin, loop broken at the MPT gate | at least 45 degrees | 60.0 to 62.5 degrees | met |
| errors with the preamble 5 ns after pd falls (project row) | 0 | 0 at every corner | met |
| errors, eye width and wake with the preamble 0.5 ns after pd falls, every sample (project rows) | 0, at least 0.55 UI, at most 50 ns | ss_cold: 0, 0.69 to 0.81 UI, 22.1 to 27.1 ns | met at ss_cold; tt and ff_hot in CI |
| headroom of tails, sink, bleed, helpers, cascode, input pairs and offset loop (project row) | at least 50 mV | 58.6 mV (ff_hot, 20 uA) | met |
| stage 1 swing, fast against slow LPF (project row) | 0.9 to 1.1 | 0.92 to 0.95 | met |
| LPF time constants (project rows) | fast 2.5 to 4 ns, slow at least 50 ns | fast 2.64 to 3.82 ns, slow 56 to 132 ns | met |
| stage 2 tail and helper headroom while stage 2 limits (project row) | at least 50 mV | 64 mV (ss_cold) | met |
| servo trim current (project row) | at least 50 uA | 89 to 262 uA over corners and samples | met |
| trim gate at the end of power-down (project row) | within 50 mV of its operating value | -41 to +42 mV | met |
| level loop phase margin, loop broken at the MT1T gate (project row) | at least 45 degrees | 60.5 to 71.5 degrees | met |
| offset loop phase margin (project row) | at least 45 degrees | 62 to 82 degrees | met |
| offset left of a 9 mV stage 1 skew (project row) | at most 2.5 mV | 1.6 to 2.0 mV | met |
| errors and eye with a 9 mV stage 1 offset, ss_cold (project rows) | 0, at least 0.55 UI | 0, 0.63 to 0.84 UI | met |
| bias settling after pd falls (project row) | at most 10 ns | 7.9 to 8.8 ns | met |
| vpre 10 ns after pd falls, fast high (project row) | within 2 mV | 0.7 mV at tt, 0.8 mV at ff_hot, 4.0 mV at ss_cold | open |
| errors at 2.5 Gb/s, tt (stretch) | 0 | 0 | met |
| self-test error count and pass flag, every corner | 0 and 1 | 0 and 1 | met |
| self-test with tm rising while awake, and with pd falling late, ss_cold (project rows) | 0 and 1 | 0 and 1 | met |
| model against transistors, eye height at op2 - on2, tt | at most 15% | 5.9% | met |
| modelled eye height at op2 - on2 (project row) | at least 350 mV | 474 to 736 mV | met |
| modelled BER at 20 uA peak to peak, tt (stretch) | below 1e-12 | 1.4e-22 | met |
| logic bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 (83 cases) | met |
| flow violations (routing, antenna, KLayout DRC) | 0 | 0 | met |
| flow worst setup or hold slack, slow and fast corners, 5% derate | at least 0 ns | +0.137 ns | met |

The core (preamplifier and post-amplifier) is drawn by `layout/core.tcl` as one
Magic cell of 55128 um2 (320 by 172 um), with the stage 1, stage 2, servo,
level-loop and offset-loop pairs common-centroid between dummies and a substrate
guard ring. `signoff/core.toml` checks it with the kit's DRC deck, LVS against
the schematics and a capacitance-only extraction, and holds one row on the
extracted core alone (`core` testbench). In the CI run on a clean clone of
commit 5751eb2 that testbench gave a transimpedance from pdin to
op2-on2 of 87.3, 88.6 and 85.1 dBohm at tt, ss_cold and ff_hot (at least 80
dBohm), and a bandwidth of 0.472, 0.524 and 0.501 GHz, which misses the 0.6 GHz
stretch row. The same deck on the core's LVS schematic, which has no wire loads
(`signoff sim signoff/core.toml core --corner C --schematic` at commit 287a529),
gave 0.638, 0.766 and 0.644 GHz.

`make extracted` runs the burst with the extracted core in the channel
(`extracted/duiker_extracted.toml`, outside CI), with iref stepping on 1 ns
after pd falls and the preamble starting as pd falls or 5 ns after it. Run on
the layout of commit 882c2f9, which 5751eb2 keeps, its rows at tt and ff_hot
hold: no errors, an eye of 0.770 to 0.787 UI and a wake
of 16.3 to 20.4 ns at 45 and 65 uA (nominal devices). At ss_cold the drawn
core still loses 16 bits at 45 and 65 uA and gives its first correct bit 128
to 133 ns after pd falls, so the channel's rows above run the schematic core
(see the design notes and the open item core-in-channel). `doc/core_layout.png` shows the layout.

![core layout](doc/core_layout.png)

### Self-test on transistors

The `selftest` testbench runs the channel with its self-test logic at 1 Gb/s and
no light. The logic (`logic/duiker_bist.sv`) is compiled by `make cosim` and runs
in Icarus inside ngspice through d_cosim. The 1 GHz clock, pd and tm reach it and
the channel through 50 ohm with 100 ps edges, and tdata leaves it through a
bridge with 100 ps edges and 50 ohm into the injector. The channel's core is the
schematic one. Each run prints the logic's own `errors` and `pass` when done
rises, and the run fails when done never rises.

| Case | Corners | done rises at | errors | pass |
|---|---|---|---|---|
| tm high, pd falls at 5 ns | tt, ss_cold, ff_hot | 627.7 ns | 0 | 1 |
| pd falls at 5 ns, tm rises at 100 ns | ss_cold | 722.7 ns | 0 | 1 |
| tm high, pd falls at 40 ns | ss_cold | 662.7 ns | 0 | 1 |

These figures come from the same CI run (commit 1136ea9), on the schematic. The
tm and pd cases at ss_cold are project rows (`selftest_tm_awake`,
`selftest_pd_late`). In that run, with eight simulations sharing 8 cores, each
self-test run took 7.5 to 12.3 minutes of CPU, so the testbench allows 30
minutes.

### Model

`duiker/model.py` predicts the eye height at the post-amplifier output
(op2 - on2) and the BER against the input amplitude, and the `model` testbench
runs it at every corner. Its block deck (`benches/model_blocks.sp`) measures the
blocks on the schematic at the corner under test: the preamplifier's
transimpedance and bandwidth, the gain and bandwidth of each post-amplifier
stage, stage 2's limiting level from a light ramp, the slow and fast LPF time
constants, the length of the fast window from the wake block, the input-referred
noise from `.noise` (1 MHz to 1.5 GHz), and the share of a stage 1 skew that the
offset loop leaves. Each block becomes a single pole at its 3 dB frequency, the
LPF a first-order high-pass and stage 2 a limiter L tanh(A2 x / L) ahead of its
pole. The model superposes the pulse response over the burst testbench's pattern
(100 bits of 1010, then the 160-bit PRBS-9 segment, 50 uA peak to peak around
55 uA). The eye height is the lowest sampled one less the highest sampled zero
over the segment, at the sampling delay (the same for every bit) that gives the
largest height. The BER is Gaussian noise against the half-opening of the eye
without limiting, less three standard deviations of the offset, all referred to
the input. The curve from 10 to 60 uA peak to peak is written to
`model_ber.txt` in the run folder. At tt the testbench also runs one transistor
burst of the whole channel (`benches/model_burst.sp`, the burst stimulus at
55 uA), takes the eye at op2 - on2 by the same rule and prints the difference.

You should read the BER with its limits in mind. The random offset is an
estimate, the Pelgrom spread of the stage 1 and stage 2 input pairs from their
drawn sizes and the kit's mismatch parameters, without the load resistors. The
offset loop counts only by the share of a skew that it leaves at its operating
point. The servo, the level loop, the decision stage, the driver, supply noise,
stage 1's compression and the preamplifier's wake-up are left out, and the fast
window counts only by what it leaves of the step of the average light.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier transimpedance (dBohm) and bandwidth (GHz) | 63.5, 1.11 | 64.3, 1.11 | 62.6, 1.14 |
| stage 1 gain from vpre and bandwidth (GHz) | 2.59, 2.96 | 2.49, 2.63 | 2.51, 3.45 |
| stage 2 gain and bandwidth (GHz) | 6.01, 1.12 | 6.61, 1.30 | 5.32, 1.02 |
| stage 2 limiting level, differential (mV) | 553 | 573 | 515 |
| LPF time constant, slow and fast (ns) | 90.2, 3.14 | 132.2, 3.83 | 55.7, 2.64 |
| fast window (ns) | 32.7 | 34.4 | 32.5 |
| input-referred noise (uA rms) | 0.383 | 0.358 | 0.431 |
| share of a stage 1 skew left by the offset loop | 0.167 | 0.145 | 0.202 |
| offset, one standard deviation at the stage 1 input, estimate (mV) | 1.28 | 1.26 | 1.43 |
| modelled eye height at op2 - on2 (mV) | 618 | 736 | 474 |
| modelled Q and BER at 20 uA peak to peak | 9.71, 1.4e-22 | 12.5, 4.6e-36 | 6.32, 1.3e-10 |
| modelled Q and BER at 50 uA peak to peak | 34.4, 1.9e-259 | 40.9, below 1e-300 | 26.9, 1.4e-159 |
| eye height at op2 - on2, transistor burst (mV) | 657 | not run | not run |

The block figures come from the schematic, the eye heights, Q and BER from the
model, and the transistor eye from a schematic burst of the whole channel. All of
them come from `signoff sim signoff/duiker.toml model --corner C` at commit
eecac0a. The run takes about 40 s of CPU at ss_cold and ff_hot and 2 min 43 s at
tt with the transistor burst.

| Row | Limit | Result | Status |
|---|---|---|---|
| model against transistors, eye height at tt (`model_agreement`) | at most 15% | 5.9% (618 against 657 mV) | met |
| modelled BER at 20 uA peak to peak at tt (`ber_20ua`, stretch) | below 1e-12 | 1.4e-22 | met |
| modelled eye height at every corner (`model_eye`, project row) | at least 350 mV | 474 to 736 mV | met |

The modelled BER at 20 uA peak to peak is 1.3e-10 at ff_hot, above 1e-12, but
the stretch row holds it at tt only. The limit of `model_eye` is about three
quarters of its lowest figure (474 mV at ff_hot), so a loss of a quarter of the
eye at any corner fails it. The planted circuit fault `rt_double_width` draws
R_T in the preamplifier 2 um wide instead of 1 um. Through the same command at
ff_hot on the patched netlist, the preamplifier's transimpedance fell to
56.6 dBohm and the modelled eye to 271 mV, which fails the row.

Every open item, with its measured figure, is listed in `signoff/pending`.

## Flow

The self-test logic goes through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2). `make flow` runs
`flow/run_flow.py`, which empties `build/flow`, runs the flow's stages from
synthesis to the filled GDS there, times the routed layout in OpenSTA with one
Liberty corner loaded at a time, and runs the kit's KLayout DRC on
`6_final.gds`. It prints two figures: `violations`, the sum of the detailed
router's DRC violations, the nets that break the antenna rule and the KLayout
DRC markers, and `worst_slack_ns`, the worst setup or hold slack over both
corners. The `flow` bench of `signoff/duiker.toml` runs the same command. Set
`NUM_CORES` to change the two cores that it uses. A run takes 4 to 5 minutes on
2 cores, about 2 of them in the KLayout DRC.

| Setting | Value |
|---|---|
| Clock | 1 ns on clk, 30 ps setup uncertainty for the tester's jitter, none on hold |
| Corners | `CORNERS = slow fast`, with the kit's sg13g2_stdcell Liberty at 1.08 V and 125 C, and at 1.32 V and -40 C |
| Derate | the specification's 5%, early and late, on cells and wires (`set_timing_derate`) |
| Outputs | 0.3 ns output delay on tdata, count, done and pass, so tdata settles within 0.7 ns of its edge |
| rxd | at most 0.5 ns from the port to both samplers (`set_max_delay`), no hold check, because rxd has no fixed phase to clk |
| pd, tm | at most 1 ns to the reset registers, no hold check, because they only assert the reset at once |
| Port budgets | counted from the mean clock arrival at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`), read again after the tree (`SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL`) |
| Clock tree | `CTS_CLUSTER_SIZE = 8` for the Liberty fanout limit of 8, `CTS_BUF_DISTANCE = 100` |
| Repair | `SETUP_SLACK_MARGIN` and `HOLD_SLACK_MARGIN` of 0.15 ns, delay cells kept out of hold repair |
| Routing | tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| Fill | `FILL_CELLS` of sg13g2_fill_1 and sg13g2_fill_2, without decap cells, and metal fill (`USE_FILL`) |
| Floorplan | `CORE_UTILIZATION = 40` with `CORE_MARGIN = 21` for the power ring |
| Seed | `OR_SEED = 1821` |

The `flow` bench (`signoff sim signoff/duiker.toml flow --corner tt`) at commit
0d8802f gave these figures on a clean build, from the routed layout and the flow's
own RC extraction (`6_final.spef`).

| Figure | Slow corner | Fast corner |
|---|---|---|
| worst setup slack | 0.152 ns | 0.375 ns |
| worst hold slack | 0.326 ns | 0.137 ns |

It found 0 violations (0 routing DRC, 0 antenna, 0 KLayout DRC), so it printed
`violations = 0` and `worst_slack_ns = 0.137`. The layout holds 877 cells
(295 flip-flops and one latch, fill cells aside) with 21499 um2 of cell area in
a die of 249 by 249 um.

The bench's KLayout DRC leaves out the density rules, which judge a whole die,
and the deck's extra rules (`--no_density --disable_extra_rules`), to keep within
2 minutes. The whole deck (`run_drc.py` without those options, 3.7 minutes on
one core) on the same `6_final.gds` found 7 markers, all of them density rules
that fail on this block alone (M1.j to M5.j, AFil.g and GFil.g). Both corners
use the flow's nominal extraction, without RC corners. There is no LVS of the
block, because the flow's `make lvs` fails as installed.

## Using it

You need ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
with the packages in `requirements.txt`, and the sign-off command `signoff`,
which judges every figure against the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make netlist` | netlists the xschem leaf cells into `build/xschem/` |
| `make cosim` | compiles the self-test logic for the `selftest` testbench into `build/cosim/` (part of `make test`) |
| `make layout` | draws the core into `build/layout/core.gds` (part of `make test`) |
| `make check-layout` | checks that the core's matched pairs are common-centroid between dummies (part of `make test`) |
| `make typ` | runs the two nominal bursts at typical (45 and 65 uA, no mismatch samples) and prints the sent and received segments with their figures |
| `make test` | the test command: pytest on the measurement code, then `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs each block's shortest testbench and the burst at the crossings of the ranges, outside CI (`crossings/duiker_crossings.toml`) |
| `make extracted` | runs the burst with the extracted core in the channel, judges it at tt and ff_hot and prints it at ss_cold, outside CI (`extracted/duiker_extracted.toml`) |
| `make logic-bench` | runs the self-test logic's testbench in Icarus |
| `make flow` | takes the self-test logic through the OpenROAD flow into `build/flow` and prints its violations and worst slack |
| `make datasheet DATASHEET_LABEL="..."` | draws the datasheet's curves and characteristics table into `doc/datasheet/` from the run folders of one CI run (`DATASHEET_RUNS`, `build/signoff` by default), and names that run in them |
| `.ci/run` | installs what the tests use, runs `make test`, and prints the open items and each simulation's CPU time |

On a fresh clone `make typ` and `make test` are the whole set-up: both install the
Python packages of `requirements.txt` first. `signoff sim signoff/duiker.toml
BENCH --corner tt` runs one testbench at one corner while you work.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, preamp, postamp, wake, decision, driver, injector |
| `spice/` | the core (preamp and postamp) and the channel `duiker_rx`, in SPICE above the leaf cells |
| `benches/` | ngspice testbenches, one per figure or block |
| `duiker/` | burst and noise measurements, the eye height and BER model, PRBS patterns, and the burst light source generator |
| `tests/` | pytest tests of the measurements, the model, the flow's report reading and the datasheet script, and the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `extracted/` | the configuration of the channel with the extracted core, run outside CI |
| `layout/` | the core layout script (Magic Tcl) and the GDS step that adds the resistor layers Magic leaves out |
| `scripts/` | the centroid check of the drawn core, the script that renders its PNG, and the datasheet's curves and table |
| `logic/` | the self-test logic, its Icarus testbench and the behavioural channel that the testbench uses |
| `flow/` | the flow script, the ORFS configuration and constraints of the self-test logic, and its OpenSTA step |
| `doc/` | the datasheet with its curves, the design review table, the design notes and the core layout picture |
