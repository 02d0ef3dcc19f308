duiker-link burst bench, stage 1 offset

* The channel copy widens the stage 1 input device on vpre by offset_scale.
.include build/offset/duiker_rx_offset.spice
.include benches/burst_stimulus.inc

.param offset_scale=1
xrx vdd 0 pdin iref pd tm tdata outp outn rxd duiker_rx_offset
.end
