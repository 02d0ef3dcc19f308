duiker-link model burst

.include spice/duiker_rx.spice
.include benches/burst_stimulus.inc

xrx vdd 0 pdin iref pd tm tdata outp outn rxd duiker_rx

.csparam light_average={iavg}
.save v(xrx.op2) v(xrx.on2)

.control
wrdata model_burst.txt v(xrx.op2) v(xrx.on2)
print light_average > model_burst_light.txt
.endc
.end
