duiker-link post-amplifier bench

.param iavg=55u

vdd vdd 0 {vdd}
iref vdd iref dc 100u
vpd pdsrc 0 0
rpd pdsrc pd 50
* slow LPF for the sweeps; fast mode for the first 20 ns of the transient
vfast fastsrc 0 pulse(0 {vdd} 0 100p 100p 20n 1)
rfast fastsrc fast 50

xbias iref pd nbias vbd iwake vdd 0 duiker_bias
vwake iwake 0 0.6
xcvbd vbd 0 cparasitic C=2p

* photodiode: 1010 at 2 Gb/s, 50 uA pp around iavg, 50 ps edges
cpd pdin 0 200f
ilight pdin 0 dc {iavg} ac 1 pulse({iavg-25u} {iavg+25u} 0 50p 50p 450p 1n)

* ten ones from 45 ns, then ten zeros from 52 ns
ifill pdin 0 pwl(0 0 45.5n 0 45.55n 50u 46n 50u 46.05n 0 46.5n 0 46.55n 50u 47n 50u 47.05n 0
+ 47.5n 0 47.55n 50u 48n 50u 48.05n 0 48.5n 0 48.55n 50u 49n 50u 49.05n 0 49.5n 0 49.55n 50u 50n 50u 50.05n 0
+ 52n 0 52.05n -50u 52.45n -50u 52.5n 0 53n 0 53.05n -50u 53.45n -50u 53.5n 0
+ 54n 0 54.05n -50u 54.45n -50u 54.5n 0 55n 0 55.05n -50u 55.45n -50u 55.5n 0
+ 56n 0 56.05n -50u 56.45n -50u 56.5n 0)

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

* take the headroom of every pair, tail, helper and trim
op
echo "postamp: operating point done"
let m11 = @n.xpost.xm11.nsg13_lv_nmos[vds] - @n.xpost.xm11.nsg13_lv_nmos[vdss]
let m12 = @n.xpost.xm12.nsg13_lv_nmos[vds] - @n.xpost.xm12.nsg13_lv_nmos[vdss]
let m21 = @n.xpost.xm21.nsg13_lv_nmos[vds] - @n.xpost.xm21.nsg13_lv_nmos[vdss]
let m22 = @n.xpost.xm22.nsg13_lv_nmos[vds] - @n.xpost.xm22.nsg13_lv_nmos[vdss]
let mt1 = @n.xpost.xmt1.nsg13_lv_nmos[vds] - @n.xpost.xmt1.nsg13_lv_nmos[vdss]
let mt1t = @n.xpost.xmt1t.nsg13_lv_nmos[vds] - @n.xpost.xmt1t.nsg13_lv_nmos[vdss]
let mh1 = @n.xpost.xmh1.nsg13_lv_pmos[vds] - @n.xpost.xmh1.nsg13_lv_pmos[vdss]
let mh2 = @n.xpost.xmh2.nsg13_lv_pmos[vds] - @n.xpost.xmh2.nsg13_lv_pmos[vdss]
let pair1_margin_mv = 500*(m11 + m12 - abs(m11 - m12))
let pair2_margin_mv = 500*(m21 + m22 - abs(m21 - m22))
let tail1_margin_mv = 500*(mt1 + mt1t - abs(mt1 - mt1t))
let tail2_margin_mv = 1e3*(@n.xpost.xmt2.nsg13_lv_nmos[vds] - @n.xpost.xmt2.nsg13_lv_nmos[vdss])
let helper_margin_mv = 500*(mh1 + mh2 - abs(mh1 - mh2))
let trim_margin_mv = 1e3*(@n.xpost.xmpt.nsg13_lv_pmos[vds] - @n.xpost.xmpt.nsg13_lv_pmos[vdss])
let amp_tail_margin_mv = 1e3*(@n.xpost.xmte.nsg13_lv_nmos[vds] - @n.xpost.xmte.nsg13_lv_nmos[vdss])
let margin_mv = pair1_margin_mv
foreach name pair2_margin_mv tail1_margin_mv tail2_margin_mv helper_margin_mv trim_margin_mv amp_tail_margin_mv
  if $name < margin_mv
    let margin_mv = $name
  end
end
let trim_ua = 1e6*@n.xpost.xmpt.nsg13_lv_pmos[ids]
let tail1_ua = 1e6*(@n.xpost.xmt1.nsg13_lv_nmos[ids] + @n.xpost.xmt1t.nsg13_lv_nmos[ids])
let tail2_vdss = @n.xpost.xmt2.nsg13_lv_nmos[vdss]
let helper_vdss = @n.xpost.xmh1.nsg13_lv_pmos[vdss]
let stage1_cm_v = (v(xpost.op1) + v(xpost.on1))/2
let tail2_v = v(xpost.t2)
let stage1_out_mv = 1e3*(v(xpost.op1) - v(xpost.on1))
let supply_ma = -1e3*i(vdd)
let vsupply = v(vdd)

* sweep each stage at the operating point, LPF in slow mode
ac dec 40 100k 20g
echo "postamp: ac done"
let s1 = mag(v(xpost.op1) - v(xpost.on1))/mag(v(vpre))
let s2 = mag(v(op2) - v(on2))/mag(v(xpost.op1) - v(xpost.on1))
let total = mag(v(op2) - v(on2))/mag(v(vpre))
let lpf = mag(v(xpost.vlp))/mag(v(vpre))
meas ac s1_mid find s1 at=100meg
meas ac s2_mid find s2 at=100meg
meas ac total_mid find total at=100meg
let s1_light = mag(v(xpost.op1) - v(xpost.on1))
meas ac s1_1g find s1_light at=1g
let s1_limit = s1_mid/sqrt(2)
let s2_limit = s2_mid/sqrt(2)
meas ac f3db1 when s1=s1_limit fall=last
meas ac f3db2 when s2=s2_limit fall=last
meas ac flpf when lpf=0.70711 fall=1
let gain_db = db(total_mid)
let stage1_db = db(s1_mid)
let stage2_db = db(s2_mid)
let f3db1_ghz = f3db1/1e9
let f3db2_ghz = f3db2/1e9
let tau_slow_ns = 1e9/(2*pi*flpf)

* sweep again with the LPF in fast mode
alter vfast dc = $&op1.vsupply
op
ac dec 40 1meg 20g
echo "postamp: fast ac done"
let s1_light = mag(v(xpost.op1) - v(xpost.on1))
let lpf = mag(v(xpost.vlp))/mag(v(vpre))
meas ac s1_1g_fast find s1_light at=1g
meas ac flpf_fast when lpf=0.70711 fall=1
let tau_fast_ns = 1e9/(2*pi*flpf_fast)
alter vfast dc = 0

* run the 1010 pattern and both long runs
save v(vdd) v(op2) v(on2) v(vm) v(vpre) v(xpost.vlp) v(xpost.op1) v(xpost.on1) v(xpost.t2) v(xpost.st2)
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
let cross_err_mv = 1e3*(level/count - vm_avg)

* take the LPF error and the stage 2 swing
meas tran vpre_avg avg v(vpre) from=34n to=44n
meas tran vlp_avg avg v(xpost.vlp) from=34n to=44n
let lpf_err_mv = 1e3*(vlp_avg - vpre_avg)
meas tran op2_max max v(op2) from=30n to=44n
meas tran op2_min min v(op2) from=30n to=44n
let swing2_mvpp = 2e3*(op2_max - op2_min)

* compare the stage 1 swing with the LPF in fast and in slow mode
let stage1 = v(xpost.op1) - v(xpost.on1)
meas tran s1_fast_max max stage1 from=12n to=20n
meas tran s1_fast_min min stage1 from=12n to=20n
meas tran s1_slow_max max stage1 from=32n to=40n
meas tran s1_slow_min min stage1 from=32n to=40n
let fast_swing_ratio = (s1_fast_max - s1_fast_min)/(s1_slow_max - s1_slow_min)
let stage1_mvpp = 1e3*(s1_slow_max - s1_slow_min)

* Take the step on vlp when fast falls, averaged over whole periods. It holds
* the switch charge and the ripple that the fast path leaves frozen on vlp.
meas tran vlp_before avg v(xpost.vlp) from=15n to=20n
meas tran vlp_after avg v(xpost.vlp) from=21n to=26n
meas tran vpre_before avg v(vpre) from=15n to=20n
meas tran vpre_after avg v(vpre) from=21n to=26n
let vlp_step_mv = 1e3*((vlp_after - vlp_before) - (vpre_after - vpre_before))

* Take the stage 2 tail and helper headroom over the long runs from the
* smallest drain voltage against the saturation voltage of the operating point.
let tail2_vds = v(xpost.t2) - v(xpost.st2)
let helper_vsd = v(vdd) - (v(op2) + v(on2) + abs(v(op2) - v(on2)))/2
meas tran tail2_vds_min min tail2_vds from=44n to=60n
meas tran helper_vsd_min min helper_vsd from=44n to=60n
let tail2_run_margin_mv = 1e3*(tail2_vds_min - op1.tail2_vdss)
let helper_run_margin_mv = 1e3*(helper_vsd_min - op1.helper_vdss)
let run_margin_mv = 500*(tail2_run_margin_mv + helper_run_margin_mv - abs(tail2_run_margin_mv - helper_run_margin_mv))/1e3

echo "pair1_margin_mv = $&op1.pair1_margin_mv"
echo "pair2_margin_mv = $&op1.pair2_margin_mv"
echo "tail1_margin_mv = $&op1.tail1_margin_mv"
echo "tail2_margin_mv = $&op1.tail2_margin_mv"
echo "helper_margin_mv = $&op1.helper_margin_mv"
echo "trim_margin_mv = $&op1.trim_margin_mv"
echo "amp_tail_margin_mv = $&op1.amp_tail_margin_mv"
echo "margin_mv = $&op1.margin_mv"
echo "trim_ua = $&op1.trim_ua"
echo "tail1_ua = $&op1.tail1_ua"
echo "stage1_cm_v = $&op1.stage1_cm_v"
echo "tail2_v = $&op1.tail2_v"
echo "supply_ma = $&op1.supply_ma"
let offset_mv = op1.stage1_out_mv/ac1.s1_mid
echo "offset_mv = $&offset_mv"
echo "gain_db = $&ac1.gain_db"
echo "stage1_db = $&ac1.stage1_db"
echo "stage2_db = $&ac1.stage2_db"
echo "f3db1_ghz = $&ac1.f3db1_ghz"
echo "f3db2_ghz = $&ac1.f3db2_ghz"
echo "tau_slow_ns = $&ac1.tau_slow_ns"
echo "tau_fast_ns = $&ac2.tau_fast_ns"
let fast_ac_ratio = ac2.s1_1g_fast/ac1.s1_1g
echo "fast_ac_ratio = $&fast_ac_ratio"
echo "fast_swing_ratio = $&fast_swing_ratio"
echo "stage1_mvpp = $&stage1_mvpp"
echo "vlp_step_mv = $&vlp_step_mv"
echo "cross_err_mv = $&cross_err_mv"
echo "lpf_err_mv = $&lpf_err_mv"
echo "swing2_mvpp = $&swing2_mvpp"
echo "tail2_run_margin_mv = $&tail2_run_margin_mv"
echo "helper_run_margin_mv = $&helper_run_margin_mv"
echo "run_margin_mv = $&run_margin_mv"
.endc
.end
