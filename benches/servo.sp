duiker-link crossing-level servo loop bench

.include benches/loop_setup.inc

* the core, drawn and extracted where the configuration gives its layout
.include spice/core.spice
xcore pdin op2 on2 vm fast nbias pd vdd 0 core

* The loops have no port of the cell inside them, so the test signal enters at
* the reference input vm. The sensed common mode vcm of op2 and on2 follows vm
* with H = L/(1+L), so the loop gain is L = H/(1-H) exactly when the amplifier's
* common-mode gain is small.
vtest vm vmr dc 0 ac 1

* The level loop holds t2 at vref, a fixed fraction of vm. A test current into
* vref moves that reference alone, so the loop is found the same way from t2
* against vref in a second sweep.
itest 0 xcore.xpost.vref dc 0 ac 0

.control
set num_threads=1

* take the trim gate at the operating point, awake and in slow mode
op
echo "servo: operating point done"
let vsv_op = v(xcore.xpost.vsv)

* sweep the reference input
ac dec 40 1k 10g
echo "servo: ac done"
let follow = v(xcore.xpost.vcm)/v(vm)
let loop = follow/(1 - follow)
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_dc find loop_mag at=1k
meas ac unity when loop_mag=1
meas ac phase_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity/1e6
let loop_dc_db = db(loop_dc)

* sweep the level loop's reference
alter vtest acmag = 0
alter itest acmag = 1u
ac dec 40 1k 10g
echo "servo: level loop ac done"
let level_follow = v(xcore.xpost.t2)/v(xcore.xpost.vref)
let level_loop = level_follow/(1 - level_follow)
let level_mag = mag(level_loop)
let level_phase = 180*cph(level_loop)/pi
meas ac level_dc find level_mag at=1k
meas ac level_unity when level_mag=1
meas ac level_phase_unity find level_phase at=level_unity
let level_phase_margin_deg = 180 + level_phase_unity
let level_unity_mhz = level_unity/1e6
let level_dc_db = db(level_dc)

* wake from power-down with fast mode as the one-shot gives it
save v(vm) v(xcore.vpre) v(xcore.xpost.vcm) v(xcore.xpost.vsv) v(xcore.xpost.t2) v(xcore.xpost.vref) v(xcore.xpost.vlp)
tran 10p 60n
echo "servo: transient done"

* take the time after pd falls when each loop stays within 5 mV
let cross_offset = v(xcore.xpost.vcm) - v(vm)
let level_offset = v(xcore.xpost.t2) - v(xcore.xpost.vref)
meas tran cross_final avg cross_offset from=50n to=60n
meas tran level_final avg level_offset from=50n to=60n
let cross_error = abs(cross_offset - cross_final)
let level_error = abs(level_offset - level_final)
meas tran cross_last when cross_error=5m fall=last
meas tran level_last when level_error=5m fall=last
let settle_ns = 1e9*(cross_last - 2n)
let level_settle_ns = 1e9*(level_last - 2n)

* compare the trim gate's power-down start with its operating value
meas tran vsv_start find v(xcore.xpost.vsv) at=1.9n
let vsv_start_mv = 1e3*(vsv_start - op1.vsv_op)

* Take the charge the switch leaves on vlp as fast falls, with DC light. Any
* drift of vpre between the two windows is counted too.
let lpf_error = v(xcore.xpost.vlp) - v(xcore.vpre)
meas tran lpf_before avg lpf_error from=25n to=27n
meas tran lpf_after avg lpf_error from=28n to=30n
let inject_mv = 1e3*(lpf_after - lpf_before)

echo "phase_margin_deg = $&ac1.phase_margin_deg"
echo "unity_mhz = $&ac1.unity_mhz"
echo "loop_dc_db = $&ac1.loop_dc_db"
echo "level_phase_margin_deg = $&ac2.level_phase_margin_deg"
echo "level_unity_mhz = $&ac2.level_unity_mhz"
echo "level_dc_db = $&ac2.level_dc_db"
echo "settle_ns = $&settle_ns"
let cross_final_mv = 1e3*cross_final
echo "cross_final_mv = $&cross_final_mv"
echo "level_settle_ns = $&level_settle_ns"
echo "vsv_start_mv = $&vsv_start_mv"
echo "inject_mv = $&inject_mv"
.endc
.end
