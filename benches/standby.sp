duiker-link standby bench

.include spice/duiker_rx.spice

vdd vdd 0 {vdd}

* dark photodiode, reference gated off
cpd pdin 0 200f
iref vdd iref dc 0

* power-down asserted, test inputs low
vpd pd_source 0 {vdd}
rpd pd_source pd 50
vtm tm_source 0 0
rtm tm_source tm 50
vtdata tdata_source 0 0
rtdata tdata_source tdata 50

xrx vdd 0 pdin iref pd tm tdata outp outn rxd duiker_rx

rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
crxd rxd 0 15f

.save i(vdd)
.tran 10p 100n 0 100p

.control
set num_threads=1
run
* average the supply current over the last 20 ns, taken from a transient
meas tran idd_avg avg i(vdd) from=80n to=100n
let idd_ua = -1e6 * idd_avg
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
