* duiker_rx: one receive channel

.include core.spice

.subckt duiker_rx vdd vss pdin iref pd tm tdata outp outn rxd
xbias iref pd nbias vbd iwake vdd vss duiker_bias
xcore pdin op2 on2 vm fast nbias pd vdd vss core
xwake pd tm iwake fast vdd vss duiker_wake
xdecision op2 on2 pd dp dn rxd vm vdd vss duiker_decision
xdriver dp dn vbd outp outn vdd vss duiker_driver
xinjector pdin tm tdata nbias pd vdd vss duiker_injector

* estimated wire loads
* nbias runs the length of the channel to every mirror
xwire_nbias nbias vss cparasitic C=30f
xwire_vbd vbd vss cparasitic C=10f
xwire_iwake iwake vss cparasitic C=5f
xwire_fast fast vss cparasitic C=8f
xwire_vm vm vss cparasitic C=5f
xwire_op2 op2 vss cparasitic C=6f
xwire_on2 on2 vss cparasitic C=6f
xwire_dp dp vss cparasitic C=12f
xwire_dn dn vss cparasitic C=12f
xwire_pdin pdin vss cparasitic C=4f
xwire_outp outp vss cparasitic C=20f
xwire_outn outn vss cparasitic C=20f
xwire_rxd rxd vss cparasitic C=10f
.ends duiker_rx
