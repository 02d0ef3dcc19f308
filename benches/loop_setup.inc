* Servo and loops testbench set-up

.param iavg=55u tpd=2n tfast=27n

vdd vdd 0 {vdd}
* reference current gated on as pd falls, as in the channel
iref vdd iref dc 100u pwl(0 0 {tpd} 0 {tpd+1n} 100u)
vpd pdsrc 0 dc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+100p} 0)
rpd pdsrc pd 50
vfast fastsrc 0 dc 0 pwl(0 {vdd} {tfast} {vdd} {tfast+100p} 0)
rfast fastsrc fast 50

xbias iref pd nbias vbd iwake vdd 0 duiker_bias
vwake iwake 0 0.6
xcvbd vbd 0 cparasitic C=2p

* photodiode with the average light
cpd pdin 0 200f
ilight pdin 0 dc {iavg}

* decision stage with its threshold replica, and the channel wiring
xdec op2 on2 pd dp dn rxd vmr vdd 0 duiker_decision
xwop op2 0 cparasitic C=6f
xwon on2 0 cparasitic C=6f
xwvm vm 0 cparasitic C=5f
cdp dp 0 100f
cdn dn 0 100f
