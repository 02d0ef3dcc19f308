duiker-link burst bench

.include spice/duiker_rx.spice
.include benches/burst_stimulus.inc

xrx vdd 0 pdin iref pd tm tdata outp outn rxd duiker_rx
.end
