duiker-link burst bench with the drawn core

* The core comes from its extracted layout, every other block from its schematic.
.include build/xschem/duiker_bias.spice
.include build/xschem/duiker_wake.spice
.include build/xschem/duiker_decision.spice
.include build/xschem/duiker_driver.spice
.include build/xschem/duiker_injector.spice
.include spice/duiker_rx.spice
.include benches/burst_stimulus.inc

* leakage and capacitance of the reference line
rirefline iref 0 1meg
cirefline iref 0 50f

xrx vdd 0 pdin iref pd tm tdata outp outn rxd duiker_rx
.end
