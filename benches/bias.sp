* duiker_bias wake-up and power-down bench

* supplies: bias, driver load, reference
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vref vref 0 {vdd}

* power-down through 50 ohm, falls at 5 ns and rises again at 40 ns
vpd pdsrc 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 40n 0 40.1n {vdd})
rpd pdsrc pd 50

* reference current, switched with 1 ns edges beside pd
iref vref iref pwl(0 0 5n 0 6n 100u 40n 100u 41n 0)

xbias iref pd nbias vbd iwake vdd 0 duiker_bias

* nbias line: gates of the mirrors in the other blocks
xcnb nbias 0 cparasitic C=600f

* timing capacitor node of the wake block
vwake iwake 0 0.6

* driver tail on vbd, one switch held on
vdp dpsrc 0 {vdd}
rdp dpsrc dp 50
vdn dnsrc 0 0
rdn dnsrc dn 50
xdrv dp dn vbd outp outn vdrv 0 duiker_driver
rload outp outn 100
xcp outp 0 cparasitic C=100f
xcn outn 0 cparasitic C=100f

.control
set num_threads=1
save v(pd) v(nbias) v(vbd) i(vdd) i(vdrv) i(vwake)
tran 10p 60n
echo "bias: transient done"

* final values
meas tran nbias_final avg v(nbias) from=36n to=38n
meas tran vbd_final avg v(vbd) from=36n to=38n
meas tran pd_high find v(pd) at=1n
let half = pd_high/2
meas tran t_pd when v(pd)=$&half fall=1

* last exit from the 1 % band
let err_nbias = abs(v(nbias)/nbias_final - 1)
let err_vbd = abs(v(vbd)/vbd_final - 1)
meas tran t_nbias when err_nbias=0.01 cross=last from=5n to=38n
meas tran t_vbd when err_vbd=0.01 cross=last from=5n to=38n
let settle = (max(t_nbias, t_vbd) - t_pd)*1e9

* currents
meas tran idrv avg i(vdrv) from=30n to=38n
meas tran iwk avg i(vwake) from=30n to=38n
meas tran ipd avg i(vdd) from=55n to=60n
let itail = -idrv*1e3
let iwake = -iwk*1e6
let idd_pd = -ipd*1e6

echo "nbias_v = $&nbias_final"
echo "vbd_v = $&vbd_final"
echo "settle_ns = $&settle"
echo "itail_ma = $&itail"
echo "iwake_ua = $&iwake"
echo "idd_pd_ua = $&idd_pd"
.endc
.end
