* core: preamplifier and post-amplifier, the drawn core

.subckt core pdin op2 on2 vm fast nbias pd vdd vss
xpre pdin vpre nbias pd vdd vss duiker_preamp
xpost vpre op2 on2 vm fast nbias pd vdd vss duiker_postamp

* estimated wire between preamp and stage 1, inside the 45 fF vpre budget
xwire_vpre vpre vss cparasitic C=4f
.ends core
