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
xpost vpre op2 on2 vm fast nbias pd vdd 0 duiker_postamp

* threshold replica of the first decision inverter
xvp1 vma vm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvp2 vm vm vma vdd sg13_lv_pmos w=2u l=0.13u ng=1
xvn1 vm vm vmb 0 sg13_lv_nmos w=1u l=0.13u ng=1
xvn2 vmb vm 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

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
