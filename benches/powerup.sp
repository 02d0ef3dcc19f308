duiker-link burst after power-up bench

.include spice/duiker_rx.spice

.param iavg=45u rate=2e9 ui={1/rate} tedge=50p tsig=100p
* vdd ramps from zero, pd falls thold after vdd has settled, and the
* preamble starts tlate after that
.param tramp=1u thold=2u tpd={tramp+thold} tlate=5n t0={tpd+tlate}
.param preamble=100 segment=160 tstop={t0+(preamble+segment+8)*ui}
.csparam ui={ui}
.csparam t0={t0}
.csparam vdd_bench={vdd}
.csparam preamble={preamble}
.csparam segment={segment}

* supply ramp from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* photodiode: 200 fF and the light pattern
cpd pdin 0 200f
.include benches/light_burst.inc

* pd follows vdd up through 50 ohm and falls after the hold
vpd pd_source 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd+tsig} 0)
rpd pd_source pd 50

* reference current switched on 1 ns after pd falls, with its line's
* leakage and capacitance
iref vdd iref pwl(0 0 {tpd+1n} 0 {tpd+1n+tsig} 100u)
rirefline iref 0 1meg
cirefline iref 0 50f

* test inputs low through 50 ohm
vtm tm_source 0 0
rtm tm_source tm 50
vtdata tdata_source 0 0
rtdata tdata_source tdata 50

* 100 ohm differential load with pad and line capacitance
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
crxd rxd 0 15f

xrx vdd 0 pdin iref pd tm tdata outp outn rxd duiker_rx

* The ramp and the hold need no 5 ps step: the light's breakpoints keep the
* step short through the burst.
.save v(outp) v(outn) v(pd) i(vdd) v(xrx.xcore.xpost.vsv)
.tran 5p {tstop} 0 20p uic
.meas tran vsv_at_pd find v(xrx.xcore.xpost.vsv) at={tpd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata burst.txt v(outp) v(outn) v(pd) i(vdd)
print ui t0 vdd_bench preamble segment > burst_meta.txt
rusage time
.endc
.end
