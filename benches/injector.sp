* duiker_injector levels, edges and pdin loading

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* control inputs through 50 ohm with 100 ps edges
vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 60n 0 60.1n {vdd})
rpd pdsrc pd 50
vtm tmsrc 0 pwl(0 {vdd} 45n {vdd} 45.1n 0 57n 0 57.1n {vdd})
rtm tmsrc tm 50
vtdata tdatasrc 0 pulse(0 {vdd} 0.2n 100p 100p 0.9n 2n)
rtdata tdatasrc tdata 50

* reference and bias
iref vref iref pwl(0 0 5n 0 6n 100u 60n 100u 61n 0)
xbias iref pd nbias vbd iwake vdd 0 duiker_bias
xcnb nbias 0 cparasitic C=600f
vwake iwake 0 0.6

* preamplifier input held at 0.25 V, its current is the injected current
vpdin pdin 0 0.25
xinj pdin tm tdata nbias pd vdd 0 duiker_injector

* small-signal copies, one in normal mode (tm low) and one in test mode with tdata high
irefac vref iac 100u
xbiasac iac 0 nbiasac vbdac iwakeac vdd 0 duiker_bias
vwakeac iwakeac 0 0.6
vpdacoff pdinacoff 0 dc 0.25 ac 1
vpdac1 pdinac1 0 dc 0.25 ac 1
xinjacoff pdinacoff 0 0 nbiasac 0 vdd 0 duiker_injector
xinjac1 pdinac1 vdd vdd nbiasac 0 vdd 0 duiker_injector

.control
set num_threads=1
save i(vpdin) v(tdata) i(vpdac1) i(vpdacoff)
tran 2p 70n
echo "injector: transient done"
let iinj = -i(vpdin)*1e6

* levels at the ends of a high and a low bit
meas tran i_high avg iinj from=30.95n to=31.2n
meas tran i_low avg iinj from=31.95n to=32.2n

* rising edge of the injected current after tdata rises at 32.25 ns
let level20 = i_low + 0.2*(i_high - i_low)
let level80 = i_low + 0.8*(i_high - i_low)
meas tran t20 when iinj=$&level20 rise=1 from=32.1n to=33n
meas tran t80 when iinj=$&level80 rise=1 from=32.1n to=33n
let edge = (t80 - t20)*1e12
meas tran i_max max iinj from=30n to=40n
meas tran i_min min iinj from=30n to=40n
let overshoot = i_max - i_high
let undershoot = i_low - i_min

* off states
meas tran i_tm avg iinj from=50n to=55n
meas tran i_pd avg iinj from=65n to=70n

echo "i_low_ua = $&i_low"
echo "i_high_ua = $&i_high"
echo "edge_ps = $&edge"
echo "overshoot_ua = $&overshoot"
echo "undershoot_ua = $&undershoot"
echo "i_tm_low_ua = $&i_tm"
echo "i_pd_ua = $&i_pd"

* capacitance added to pdin at 1 GHz
ac lin 1 1g 1g
let c_pdin = -imag(i(vpdacoff))/(2*pi*1e9)*1e15
let c_pdin_test = -imag(i(vpdac1))/(2*pi*1e9)*1e15
echo "c_pdin_ff = $&c_pdin"
echo "c_pdin_test_ff = $&c_pdin_test"
.endc
.end
