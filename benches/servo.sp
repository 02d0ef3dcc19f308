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
xpost vpre op2 on2 vm fast nbias pd vdd 0 duiker_postamp

* threshold replica of the first decision inverter
xvp1 vma vmr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvp2 vmr vmr vma vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvn1 vmr vmr vmb 0 sg13_lv_nmos w=1u l=0.13u ng=1
xvn2 vmb vmr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* The loop has no port of the cell inside it, so the test signal enters at the
* reference input vm. The replica output vrep follows vm with H = L/(1+L), so the
* loop gain is L = H/(1-H) exactly when the amplifier's common-mode gain is small.
vtest vm vmr dc 0 ac 1

* first decision inverters with their wiring
xpp1 opa op2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpp2 opy op2 opa vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpn1 opy op2 opb 0 sg13_lv_nmos w=1u l=0.13u ng=1
xpn2 opb op2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xnp1 ona on2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnp2 ony on2 ona vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnn1 ony on2 onb 0 sg13_lv_nmos w=1u l=0.13u ng=1
xnn2 onb on2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xcop op2 0 cparasitic C=10f
xcon on2 0 cparasitic C=10f

.control
set num_threads=1

* sweep the reference input
ac dec 40 1k 10g
echo "servo: ac done"
let follow = v(xpost.vrep)/v(vm)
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
