* duiker_driver output swing, edges and power-down leakage

* supplies: driver alone, bias and bench inverters, reference
vdrv vdrv 0 {vdd}
vdd vdd 0 {vdd}
vref vref 0 {vdd}

* active copy: bias awake, reference on from 5 ns
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
iref vref iref pwl(0 0 5n 0 6n 100u)
xbias iref pd nbias vbd iwake vdd 0 duiker_bias
xcnb nbias 0 cparasitic C=600f
vwake iwake 0 0.6

* 1010 at 2 Gb/s through 50 ohm into the last decision inverters
vdata datasrc 0 pulse(0 {vdd} 0.2n 100p 100p 400p 1n)
vdatab databsrc 0 pulse({vdd} 0 0.2n 100p 100p 400p 1n)
rdata datasrc data 50
rdatab databsrc datab 50
xinvp_p dp data vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xinvp_n dp data 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xinvn_p dn datab vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xinvn_n dn datab 0 0 sg13_lv_nmos w=8u l=0.13u ng=2

xdrv dp dn vbd outp outn vdrv 0 duiker_driver
rload outp outn 100
xcp outp 0 cparasitic C=100f
xcn outn 0 cparasitic C=100f

* power-down copy: pd high, no reference, both inputs held low
vdrvpd vdrvpd 0 {vdd}
xbiaspd 0 vdd nbiaspd vbdpd iwakepd vdd 0 duiker_bias
rinpd vdd inpd 50
xpd_p dppd inpd vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xpd_n dppd inpd 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xdrvpd dppd dppd vbdpd outppd outnpd vdrvpd 0 duiker_driver
rloadpd outppd outnpd 100
vwakepd iwakepd 0 0.6

.control
set num_threads=1
save v(outp) v(outn) v(dp) v(dn) i(vdrv) i(vdrvpd)
tran 2p 32n
echo "driver: transient done"

* settled levels at the ends of bits after the bias has settled
let vdiff = v(outp) - v(outn)
meas tran high avg vdiff from=25.10n to=25.15n
meas tran low avg vdiff from=25.60n to=25.65n
let swing = (high - low)*1e3

* 20 to 80 % rise after the input fall at 25.7 ns
let level20 = low + 0.2*(high - low)
let level80 = low + 0.8*(high - low)
meas tran t20 when vdiff=$&level20 rise=1 from=25.65n to=26.1n
meas tran t80 when vdiff=$&level80 rise=1 from=25.65n to=26.1n
let rise = (t80 - t20)*1e12

* supply currents over whole periods
meas tran idrv avg i(vdrv) from=22n to=30n
meas tran ipd avg i(vdrvpd) from=22n to=30n
let idd = -idrv*1e3
let idd_pd = -ipd*1e6

echo "swing_mvpp = $&swing"
echo "rise_ps = $&rise"
echo "idd_ma = $&idd"
echo "idd_pd_ua = $&idd_pd"
.endc
.end
