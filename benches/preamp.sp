duiker-link preamplifier bench

.param iavg=55u tpd=5n tsig=100p

vdd vdd 0 {vdd}

* Sources take their dc value in the operating point and the sweep, and their
* waveform in the transient: the reference is gated on and pd falls through 50 ohm
* at tpd, while fast stays high as it does through the acquisition window.
iref vdd iref dc 100u pwl(0 0 {tpd} 0 {tpd+1n} 100u)
vpd pdsrc 0 dc 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tsig} 0)
rpd pdsrc pd 50
vfast fastsrc 0 dc 0 pwl(0 {vdd} 1u {vdd})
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
let cascode_ua = 1e6*@n.xpre.xm1c.nsg13_lv_nmos[ids]

* sweep the transimpedance
save v(vpre) v(pd)
ac dec 40 1meg 20g
echo "preamp: ac done"
let zt = mag(v(vpre))
meas ac zt_mid find zt at=100meg
let zt_limit = zt_mid/sqrt(2)
meas ac f3db when zt=zt_limit fall=last
let zt_dbohm = db(zt_mid)
let f3db_ghz = f3db/1e9

* wake up from power-down with the LPF in fast mode
tran 5p 60n 0 20p
echo "preamp: wake-up with fast high done"
meas tran pd_high find v(pd) at=1n
let half = pd_high/2
meas tran t_pd when v(pd)=$&half fall=1
let t_check = t_pd + 10n
meas tran vpre_check find v(vpre) at=$&t_check
meas tran vpre_final avg v(vpre) from=40n to=60n
let settle_fast = 1000*abs(vpre_check - vpre_final)
let error_fast = abs(v(vpre) - vpre_final)
meas tran t_exit when error_fast=2m cross=last from=$&t_pd to=60n
let wake_fast = (t_exit - t_pd)*1e9

* repeat with the LPF in slow mode, which takes its capacitor off vpre
alter @vfast[pwl] = [ 0 0 1u 0 ]
tran 5p 60n 0 20p
echo "preamp: wake-up with fast low done"
meas tran pd_high find v(pd) at=1n
let half = pd_high/2
meas tran t_pd when v(pd)=$&half fall=1
let t_check = t_pd + 10n
meas tran vpre_check find v(vpre) at=$&t_check
meas tran vpre_final avg v(vpre) from=40n to=60n
let settle_slow = 1000*abs(vpre_check - vpre_final)
let error_slow = abs(v(vpre) - vpre_final)
meas tran t_exit when error_slow=2m cross=last from=$&t_pd to=60n
let wake_slow = (t_exit - t_pd)*1e9

echo "zt_dbohm = $&ac1.zt_dbohm"
echo "f3db_ghz = $&ac1.f3db_ghz"
echo "vpre_v = $&op1.vpre_v"
echo "vpdin_v = $&op1.vpdin_v"
echo "cascode_ua = $&op1.cascode_ua"
echo "sink_margin_mv = $&op1.sink_margin_mv"
echo "bleed_margin_mv = $&op1.bleed_margin_mv"
echo "m1_margin_mv = $&op1.m1_margin_mv"
echo "cascode_margin_mv = $&op1.cascode_margin_mv"
echo "vpre_settle_mv = $&tran1.settle_fast"
echo "vpre_wake_ns = $&tran1.wake_fast"
echo "vpre_settle_slow_mv = $&tran2.settle_slow"
echo "vpre_wake_slow_ns = $&tran2.wake_slow"
.endc
.end
