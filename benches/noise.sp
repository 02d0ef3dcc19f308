duiker-link noise bench

.include spice/duiker_rx.spice

.param iavg=55u

vdd vdd 0 {vdd}

* photodiode with the average light; the AC input of the noise analysis
cpd pdin 0 200f
ilight pdin 0 dc {iavg} ac 1

iref vdd iref dc 100u
vpd pd_source 0 0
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the mid-band transimpedance at 100 MHz
ac lin 1 100meg 100meg
let zt = mag(v(xrx.op2) - v(xrx.on2))
print zt > noise_zt.txt

* take the output noise density of the post-amplifier, past the band edge
noise v(xrx.op2, xrx.on2) ilight dec 100 1meg 2g
setplot noise1
wrdata noise.txt onoise_spectrum
rusage time
.endc
.end
