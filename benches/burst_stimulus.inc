* Burst stimulus, loads and analysis

.param iavg=55u rate=2e9 ui={1/rate} tedge=50p tsig=100p
* pd falls at tpd, and the preamble starts tlate later
.param tpd=5n tlate=0 t0={tpd+tlate}
.param preamble=100 segment=160 tstop={t0+(preamble+segment+8)*ui}
.csparam ui={ui}
.csparam t0={t0}
.csparam vdd_bench={vdd}
.csparam preamble={preamble}
.csparam segment={segment}

* supply, with the reference current drawn from it
vdd vdd 0 {vdd}

* photodiode: 200 fF and the light pattern
cpd pdin 0 200f
.include benches/light_burst.inc

* reference current, gated on by the parent chip tref after pd falls
.param tref=0 tref_rise=1n
iref vdd iref pwl(0 0 {tpd+tref} 0 {tpd+tref+tref_rise} 100u)

* control inputs through 50 ohm with real edges
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd+tsig} 0)
rpd pd_source pd 50
vtm tm_source 0 0
rtm tm_source tm 50
vtdata tdata_source 0 0
rtdata tdata_source tdata 50

* 100 ohm differential load with pad and line capacitance
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
* self-test logic input
crxd rxd 0 15f

.save v(outp) v(outn) v(pd) i(vdd)
.tran 1p {tstop} 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata burst.txt v(outp) v(outn) v(pd) i(vdd)
print ui t0 vdd_bench preamble segment > burst_meta.txt
rusage time
.endc
