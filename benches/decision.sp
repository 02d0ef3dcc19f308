duiker_decision testbench

* Feed the block and the stage 2 stand-in
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}

* Drive 1010, nine ones, 0101, nine zeros, 10101 at 2 Gb/s
vpat pat 0 pwl(0 1 2.45n 1 2.55n -1 2.95n -1 3.05n 1 3.45n 1 3.55n -1 3.95n -1 4.05n 1 4.45n 1 4.55n -1 4.95n -1 5.05n 1
+ 5.45n 1 5.55n -1 5.95n -1 6.05n 1 10.45n 1 10.55n -1 10.95n -1 11.05n 1 11.45n 1 11.55n -1 11.95n -1 12.05n 1
+ 12.45n 1 12.55n -1 16.95n -1 17.05n 1 17.45n 1 17.55n -1 17.95n -1 18.05n 1 18.45n 1 18.55n -1 18.95n -1 19.05n 1)
vsweep sweep 0 dc 0
esp srcp 0 vol='0.9 + 0.2*v(pat) + v(sweep)'
esn srcn 0 vol='0.9 - 0.2*v(pat) - v(sweep)'
rsp srcp inp 50
rsn srcn inn 50

* Raise pd at 22 ns through 50 ohm
vpdsrc pdsrc 0 pwl(0 0 22n 0 22.1n {vdd})
rpd pdsrc pd 50

* Model stage 2 as an NMOS pair with rppd loads
xrp vddb op2 0 rppd w=1u l=4.75u b=0 m=1
xrn vddb on2 0 rppd w=1u l=4.75u b=0 m=1
xm1 on2 inp tail 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xm2 op2 inn tail 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xcwp op2 0 cparasitic C=8f
xcwn on2 0 cparasitic C=8f

* Set the tail so that the pair crosses at vm, off in power-down
* The bench current stands in for the servo: 2 (vdd - vm) / R, with R read from a replica rppd.
xrref vddb rref 0 rppd w=1u l=4.75u b=0 m=1
iref rref 0 100u
btail vddb tailg i='max(0, 1 - v(pd)/0.6) * 2*(v(vddb) - v(vm)) * 100u / (v(vddb) - v(rref))'
xmtd tailg tailg 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1
xmt tail tailg 0 0 sg13_lv_nmos w=20u l=0.5u ng=4 m=1

* Place the block
x1 op2 on2 pd dp dn rxd vm vdd 0 duiker_decision

* Load dp and dn with the driver switches, rxd with the self-test input
xsp outp dp tn 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
xsn outn dn tn 0 sg13_lv_nmos w=40u l=0.13u ng=8 m=1
voutp outp 0 1.1
voutn outn 0 1.1
vtn tn 0 0.4
xcdp dp 0 cparasitic C=10f
xcdn dn 0 cparasitic C=10f
xcrx rxd 0 cparasitic C=20f

.control
set num_threads=1
save v(op2) v(on2) v(dp) v(dn) v(rxd) v(vm) v(vdd) v(x1.an) v(x1.ap) i(vsup)

* Compare each first inverter's threshold with vm
echo "sweeping the input pair"
dc vsweep -0.5 0.1 0.5m
meas dc thn find v(on2) when v(x1.an)=v(on2)
meas dc thp find v(op2) when v(x1.ap)=v(op2)
let errn = (thn - v(vm)[0])*1e3
let errp = (thp - v(vm)[0])*1e3
let err = errn
if abs(errp) > abs(errn)
  let err = errp
end
echo "vm_pd_err_mv = $&err"

* Run the pattern, then power down
echo "running the pattern"
tran 2p 40n
let half = v(vdd)[0]/2
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let vd = v(op2) - v(on2)
meas tran vmav avg v(vm) from=3n to=20n

* Measure the path delays at two edge pairs
meas tran dpr1 trig vd val=0 rise=2 targ v(dp) val=$&half rise=2
meas tran dpf1 trig vd val=0 fall=2 targ v(dp) val=$&half fall=2
meas tran dnf1 trig vd val=0 rise=2 targ v(dn) val=$&half fall=2
meas tran dnr1 trig vd val=0 fall=2 targ v(dn) val=$&half rise=2
meas tran dpr2 trig vd val=0 rise=6 targ v(dp) val=$&half rise=6
meas tran dpf2 trig vd val=0 fall=6 targ v(dp) val=$&half fall=6
meas tran dnf2 trig vd val=0 rise=6 targ v(dn) val=$&half fall=6
meas tran dnr2 trig vd val=0 fall=6 targ v(dn) val=$&half rise=6
let skew = ((dpr1 + dpf1 + dpr2 + dpf2) - (dnr1 + dnf1 + dnr2 + dnf2))/4*1e12
let delay = (dpr1 + dpf1 + dpr2 + dpf2 + dnr1 + dnf1 + dnr2 + dnf2)/8*1e12

* Find the spread of the output crossing over the pattern
let vo = v(dp) - v(dn)
let dmin = 1
let dmax = 0
let k = 1
while k < 9
  meas tran dr trig vd val=0 rise=$&k targ vo val=0 rise=$&k
  meas tran df trig vd val=0 fall=$&k targ vo val=0 fall=$&k
  let dmin = min(dmin, min(dr, df))
  let dmax = max(dmax, max(dr, df))
  let k = k + 1
end
let spread = (dmax - dmin)*1e12

* Measure the edges at the switch gates
meas tran trdp trig v(dp) val=$&lo rise=3 targ v(dp) val=$&hi rise=3
meas tran tfdp trig v(dp) val=$&hi fall=3 targ v(dp) val=$&lo fall=3
meas tran trdn trig v(dn) val=$&lo rise=3 targ v(dn) val=$&hi rise=3
meas tran tfdn trig v(dn) val=$&hi fall=3 targ v(dn) val=$&lo fall=3

* Average the supply current awake and in power-down
meas tran iact avg i(vsup) from=2.5n to=6.5n
meas tran ipd avg i(vsup) from=30n to=40n
meas tran dppd max v(dp) from=30n to=40n
meas tran dnpd max v(dn) from=30n to=40n
meas tran vmpd max v(vm) from=30n to=40n

echo "vm_v = $&vmav"
echo "skew_ps = $&skew"
echo "delay_ps = $&delay"
echo "spread_ps = $&spread"
let value = trdp*1e12
echo "tr_dp_ps = $&value"
let value = tfdp*1e12
echo "tf_dp_ps = $&value"
let value = trdn*1e12
echo "tr_dn_ps = $&value"
let value = tfdn*1e12
echo "tf_dn_ps = $&value"
let value = -iact*1e3
echo "idd_ma = $&value"
let value = -ipd*1e6
echo "idd_pd_ua = $&value"
echo "dp_pd_v = $&dppd"
echo "dn_pd_v = $&dnpd"
echo "vm_pd_v = $&vmpd"
.endc
.end
