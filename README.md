# duiker-link

duiker-link is one receive channel of a parallel optical link in IHP SG13G2. It
takes the current of a photodiode and delivers a 2 Gb/s low-swing differential
signal into 100 ohm, from one 1.2 V supply and sg13_lv MOS devices only. The
channel is built for burst-mode links that power channels down between bursts,
and it carries a self-test mode that a production tester runs without light.

A common-gate preamplifier turns the photocurrent into a voltage (vpre). A
single-input differential-output (SIDO) post-amplifier compares vpre with a
low-pass copy of itself (vlp), which removes the average photocurrent and the
preamplifier offset without trim. The LPF runs with a fast time constant for
about 30 ns after power-up, while the 1010 preamble arrives, and with a slow one
(at least 50 ns) during the payload. Stage 2 of the post-amplifier limits, and a
replica servo holds its crossing level at the threshold of the decision stage.
Two tapered inverter pairs make rail-to-rail data, and a 5.5 mA current-mode
driver with 50 ohm back-termination drives the line. An rsil-degenerated
current mirror, fed from a 100 uA reference that the parent chip gates off in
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
preamble must start within 5 ns of pd falling. A preamble that starts after the
wake one-shot has ended is acquired only by the slow time constant, and the
first payload bits are lost.

## Results

RESULTS_TABLE

## Using it

You need ngspice 45, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
with the packages in `requirements.txt`, and the sign-off command `signoff`,
which judges every figure against the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`.

| Command | What it does |
|---|---|
| `make netlist` | netlists the xschem leaf cells into `build/xschem/` |
| `make typ` | runs the burst at typical for 45 and 65 uA and prints the recovered segment beside the sent one |
| `make test` | the test command: pytest on the measurement code, then `signoff run` on each configuration in `signoff/` |
| `.ci/run` | installs what the tests use, runs `make test`, and prints the open items and each simulation's CPU time |

`signoff sim signoff/duiker.toml BENCH --corner tt` runs one testbench at one
corner while you work.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, preamp, postamp, wake, decision, driver, injector |
| `spice/` | the core (preamp and postamp) and the channel `duiker_rx`, in SPICE above the leaf cells |
| `benches/` | ngspice testbenches, one per figure or block |
| `duiker/` | burst and noise measurements, PRBS patterns, and the burst light source generator |
| `tests/` | pytest tests of the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review table and the design notes |
