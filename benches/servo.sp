duiker-link crossing-level servo loop bench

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
ilight pdin 0 dc {iavg}

xpre pdin vpre nbias pd vdd 0 duiker_preamp
xwvpre vpre 0 cparasitic C=4f
xpost vpre op2 on2 vm fast nbias pd vdd 0 duiker_postamp

* decision stage with its threshold replica, and the channel wiring
xdec op2 on2 pd dp dn rxd vmr vdd 0 duiker_decision
xwop op2 0 cparasitic C=6f
xwon on2 0 cparasitic C=6f
xwvm vm 0 cparasitic C=5f
cdp dp 0 100f
cdn dn 0 100f

* The loop has no port of the cell inside it, so the test signal enters at the
* reference input vm. The sensed common mode vcm of op2 and on2 follows vm with
* H = L/(1+L), so the loop gain is L = H/(1-H) exactly when the amplifier's
* common-mode gain is small.
vtest vm vmr dc 0 ac 1

.control
set num_threads=1

* sweep the reference input
ac dec 40 1k 10g
echo "servo: ac done"
let follow = v(xpost.vcm)/v(vm)
let loop = follow/(1 - follow)
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_dc find loop_mag at=1k
meas ac unity when loop_mag=1
meas ac phase_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity/1e6
let loop_dc_db = db(loop_dc)

echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_mhz = $&unity_mhz"
echo "loop_dc_db = $&loop_dc_db"
.endc
.end
