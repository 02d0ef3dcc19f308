duiker-link post-amplifier bench

.param iavg=55u

vdd vdd 0 {vdd}
iref vdd iref dc 100u
vpd pdsrc 0 0
rpd pdsrc pd 50
* slow LPF for the sweep; fast mode for the first 20 ns of the transient
vfast fastsrc 0 pulse(0 {vdd} 0 100p 100p 20n 1)
rfast fastsrc fast 50

xbias iref pd nbias vbd iwake vdd 0 duiker_bias
vwake iwake 0 0.6
xcvbd vbd 0 cparasitic C=2p

* photodiode: 1010 at 2 Gb/s, 50 uA pp around iavg, 50 ps edges
cpd pdin 0 200f
ilight pdin 0 dc {iavg} ac 1 pulse({iavg-25u} {iavg+25u} 0 50p 50p 450p 1n)

* long run of ones from 45 ns to 50 ns
ifill pdin 0 pwl(0 0 45.5n 0 45.55n 50u 46n 50u 46.05n 0 46.5n 0 46.55n 50u 47n 50u 47.05n 0
+ 47.5n 0 47.55n 50u 48n 50u 48.05n 0 48.5n 0 48.55n 50u 49n 50u 49.05n 0 49.5n 0 49.55n 50u 50n 50u 50.05n 0)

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

* take the tail, load and helper headroom
op
echo "postamp: operating point done"
let tail1_margin_mv = 1000*(@n.xpost.xmt1.nsg13_lv_nmos[vds] - @n.xpost.xmt1.nsg13_lv_nmos[vdss])
let tail2_margin_mv = 1000*(@n.xpost.xmt2.nsg13_lv_nmos[vds] - @n.xpost.xmt2.nsg13_lv_nmos[vdss])
let stage2_margin_mv = 1000*(@n.xpost.xm21.nsg13_lv_nmos[vds] - @n.xpost.xm21.nsg13_lv_nmos[vdss])
let helper_margin_mv = 1000*(@n.xpost.xmh1.nsg13_lv_pmos[vds] - @n.xpost.xmh1.nsg13_lv_pmos[vdss])
let trim_margin_mv = 1000*(@n.xpost.xmpt.nsg13_lv_pmos[vds] - @n.xpost.xmpt.nsg13_lv_pmos[vdss])
let amp_tail_margin_mv = 1000*(@n.xpost.xmte.nsg13_lv_nmos[vds] - @n.xpost.xmte.nsg13_lv_nmos[vdss])
let trim_ua = 1e6*@n.xpost.xmpt.nsg13_lv_pmos[ids]
let tail1_v = v(xpost.t1)
let op1_v = v(xpost.op1)
let stage1_out_mv = 1000*(v(xpost.op1) - v(xpost.on1))
let supply_ma = -1000*i(vdd)

* sweep each stage at the operating point with the average light
ac dec 40 1meg 20g
echo "postamp: ac done"
let s1 = mag(v(xpost.op1) - v(xpost.on1))/mag(v(vpre))
let s2 = mag(v(op2) - v(on2))/mag(v(xpost.op1) - v(xpost.on1))
let total = mag(v(op2) - v(on2))/mag(v(vpre))
meas ac s1_mid find s1 at=100meg
meas ac s2_mid find s2 at=100meg
meas ac total_mid find total at=100meg
let s1_limit = s1_mid/sqrt(2)
let s2_limit = s2_mid/sqrt(2)
meas ac f3db1 when s1=s1_limit fall=last
meas ac f3db2 when s2=s2_limit fall=last
let gain_db = db(total_mid)
let stage1_db = db(s1_mid)
let stage2_db = db(s2_mid)
let f3db1_ghz = f3db1/1e9
let f3db2_ghz = f3db2/1e9

* run the 1010 pattern and the long run
save v(op2) v(on2) v(vm) v(vpre) v(xpost.vlp) v(xpost.vsv) v(xpost.vcm)
tran 5p 60n
echo "postamp: transient done"

* take the crossing level of op2 and on2 after the servo settles
let diff = v(op2) - v(on2)
let level = 0
let count = 0
let k = 1
while k <= 20
  meas tran tcross when diff=0 cross=k from=30n
  meas tran vcross find v(op2) at=tcross
  let level = level + vcross
  let count = count + 1
  let k = k + 1
end
meas tran vm_avg avg v(vm) from=30n to=44n
let cross_err_mv = 1000*(level/count - vm_avg)

* take the LPF error and the settled servo output
meas tran vpre_avg avg v(vpre) from=34n to=44n
meas tran vlp_avg avg v(xpost.vlp) from=34n to=44n
let lpf_err_mv = 1000*(vlp_avg - vpre_avg)
meas tran op2_max max v(op2) from=30n to=44n
meas tran op2_min min v(op2) from=30n to=44n
let swing2_mvpp = 2000*(op2_max - op2_min)

echo "tail1_margin_mv = $&op1.tail1_margin_mv"
echo "tail2_margin_mv = $&op1.tail2_margin_mv"
echo "stage2_margin_mv = $&op1.stage2_margin_mv"
echo "helper_margin_mv = $&op1.helper_margin_mv"
echo "trim_margin_mv = $&op1.trim_margin_mv"
echo "amp_tail_margin_mv = $&op1.amp_tail_margin_mv"
echo "trim_ua = $&op1.trim_ua"
echo "tail1_v = $&op1.tail1_v"
echo "op1_v = $&op1.op1_v"
echo "supply_ma = $&op1.supply_ma"
let offset_mv = op1.stage1_out_mv/ac1.s1_mid
echo "offset_mv = $&offset_mv"
echo "gain_db = $&ac1.gain_db"
echo "stage1_db = $&ac1.stage1_db"
echo "stage2_db = $&ac1.stage2_db"
echo "f3db1_ghz = $&ac1.f3db1_ghz"
echo "f3db2_ghz = $&ac1.f3db2_ghz"
echo "cross_err_mv = $&cross_err_mv"
echo "lpf_err_mv = $&lpf_err_mv"
echo "swing2_mvpp = $&swing2_mvpp"
.endc
.end
