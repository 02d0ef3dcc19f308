duiker-link preamplifier bench

.param iavg=55u

vdd vdd 0 {vdd}
iref vdd iref dc 100u
vpd pdsrc 0 0
rpd pdsrc pd 50
vfast fastsrc 0 0
rfast fastsrc fast 50

xbias iref pd nbias vbd iwake vdd 0 duiker_bias
vwake iwake 0 0.6
xcvbd vbd 0 cparasitic C=2p

* photodiode with the average light
cpd pdin 0 200f
ilight pdin 0 dc {iavg} ac 1

xpre pdin vpre nbias pd vdd 0 duiker_preamp
xwvpre vpre 0 cparasitic C=4f
xpost vpre op2 on2 vm fast nbias pd vdd 0 duiker_postamp

* decision stage with its threshold replica, and the channel wiring
xdec op2 on2 pd dp dn rxd vm vdd 0 duiker_decision
xwop op2 0 cparasitic C=6f
xwon on2 0 cparasitic C=6f
xwvm vm 0 cparasitic C=5f
cdp dp 0 100f
cdn dn 0 100f

.control
set num_threads=1

* find the operating point
op
echo "preamp: operating point done"
let vpre_v = v(vpre)
let vpdin_v = v(pdin)
let sink_margin = @n.xpre.xms.nsg13_lv_nmos[vds] - @n.xpre.xms.nsg13_lv_nmos[vdss]
let bleed_margin = @n.xpre.xmb.nsg13_lv_pmos[vds] - @n.xpre.xmb.nsg13_lv_pmos[vdss]
let m1_margin = @n.xpre.xm1.nsg13_lv_nmos[vds] - @n.xpre.xm1.nsg13_lv_nmos[vdss]
let cascode_margin = @n.xpre.xm1c.nsg13_lv_nmos[vds] - @n.xpre.xm1c.nsg13_lv_nmos[vdss]
let sink_margin_mv = 1000*sink_margin
let bleed_margin_mv = 1000*bleed_margin
let m1_margin_mv = 1000*m1_margin
let cascode_margin_mv = 1000*cascode_margin

* sweep the transimpedance
ac dec 40 1meg 20g
echo "preamp: ac done"
let zt = mag(v(vpre))
meas ac zt_mid find zt at=100meg
let zt_limit = zt_mid/sqrt(2)
meas ac f3db when zt=zt_limit fall=last
let zt_dbohm = db(zt_mid)
let f3db_ghz = f3db/1e9

echo "zt_dbohm = $&zt_dbohm"
echo "f3db_ghz = $&f3db_ghz"
echo "vpre_v = $&op1.vpre_v"
echo "vpdin_v = $&op1.vpdin_v"
echo "sink_margin_mv = $&op1.sink_margin_mv"
echo "bleed_margin_mv = $&op1.bleed_margin_mv"
echo "m1_margin_mv = $&op1.m1_margin_mv"
echo "cascode_margin_mv = $&op1.cascode_margin_mv"
.endc
.end
