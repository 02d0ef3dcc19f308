duiker_wake testbench

* Feed the block and the iwake stand-in
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}

* Drop pd at 5 ns and raise tm at 100 ns through 50 ohm
vpdsrc pdsrc 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
rpd pdsrc pd 50
vtmsrc tmsrc 0 pwl(0 0 99.95n 0 100.05n {vdd})
rtm tmsrc tm 50

* Sink iwake through a kit mirror whose 2 uA reference starts with the bias
iref vddb ref pwl(0 0 10n 0 12n 2u)
xmr ref ref 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xmo iwake ref 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1

* Place the block
x1 pd tm iwake fast vdd 0 duiker_wake

* Load fast with the LPF switch gates and wire
xcf fast 0 cparasitic C=20f

.control
set num_threads=1
save v(pd) v(tm) v(fast) v(iwake) v(x1.retrigb) v(vdd) i(vsup)
echo "running wake-up and retrigger"
tran 10p 200n
let half = v(vdd)[0]/2
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]

* Time the one-shot from pd and from tm
meas tran tacq trig v(pd) val=$&half fall=1 targ v(fast) val=$&half fall=1
meas tran tret trig v(tm) val=$&half rise=1 targ v(fast) val=$&half fall=2
meas tran tpulse trig v(x1.retrigb) val=$&half fall=1 targ v(x1.retrigb) val=$&half rise=1
meas tran trip find v(iwake) when v(fast)=$&half fall=1
meas tran tfall trig v(fast) val=$&hi fall=1 targ v(fast) val=$&lo fall=1
meas tran fastpd min v(fast) from=0 to=5n
meas tran fastmid min v(fast) from=104n to=110n

* Average the supply current in power-down and idle
meas tran ipd avg i(vsup) from=1n to=4.5n
meas tran iidle avg i(vsup) from=160n to=200n
meas tran ramp max v(iwake) from=180n to=200n

let value = tacq*1e9
echo "tacq_ns = $&value"
let value = tret*1e9
echo "retrig_ns = $&value"
let value = tpulse*1e9
echo "pulse_ns = $&value"
echo "trip_v = $&trip"
let value = tfall*1e12
echo "tf_fast_ps = $&value"
echo "fast_pd_v = $&fastpd"
echo "fast_retrig_v = $&fastmid"
let value = -ipd*1e6
echo "idd_pd_ua = $&value"
let value = -iidle*1e6
echo "idd_idle_ua = $&value"
echo "ramp_idle_v = $&ramp"
.endc
.end
