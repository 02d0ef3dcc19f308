duiker-link crossing-level servo loop bench

.include benches/loop_setup.inc

* a copy of the schematic core whose MPT and MT1T gates are on nets of their own
.include build/loops/core_loops.spice
xcore pdin op2 on2 vm fast nbias pd vdd 0 core_loops

* vm reaches the decision replica through the bench's zero-volt source
vtest vm vmr dc 0

* Each loop is broken at the gate that every one of its paths passes: the servo
* at the trim gate of MPT, the level loop at the tail gate of MT1T. A series
* voltage and a shunt current are injected there in turn (Middlebrook), which
* counts the loading of the gate and of its driver, so T = (Tv Ti - 1)/(Tv + Ti + 2).
vsinj xcore.xpost.vsg xcore.xpost.vsv dc 0 ac 0
isinj 0 xcore.xpost.vsg dc 0 ac 0
vlinj xcore.xpost.vt1t xcore.xpost.vt1g dc 0 ac 0
ilinj 0 xcore.xpost.vt1t dc 0 ac 0

.control
set num_threads=1

* take the trim gate at the operating point, awake and in slow mode
op
echo "servo: operating point done"
let vsv_op = v(xcore.xpost.vsv)

* inject into the servo loop, voltage and then current
alter vsinj acmag = 1
ac dec 40 1k 10g
echo "servo: voltage injection done"
let tv = -v(xcore.xpost.vsv)/v(xcore.xpost.vsg)
alter vsinj acmag = 0
alter isinj acmag = 1
ac dec 40 1k 10g
echo "servo: current injection done"
let ti = i(vsinj)/(1 - i(vsinj))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180*cph(loop)/pi
meas ac loop_dc find loop_mag at=1k
meas ac unity when loop_mag=1
meas ac phase_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity/1e6
let loop_dc_db = db(loop_dc)
alter isinj acmag = 0

* inject into the level loop the same way
alter vlinj acmag = 1
ac dec 40 1k 10g
echo "servo: level loop voltage injection done"
let level_tv = -v(xcore.xpost.vt1g)/v(xcore.xpost.vt1t)
alter vlinj acmag = 0
alter ilinj acmag = 1
ac dec 40 1k 10g
echo "servo: level loop current injection done"
let level_ti = i(vlinj)/(1 - i(vlinj))
let level_loop = (ac3.level_tv*level_ti - 1)/(ac3.level_tv + level_ti + 2)
let level_mag = mag(level_loop)
let level_phase = 180*cph(level_loop)/pi
meas ac level_dc find level_mag at=1k
meas ac level_unity when level_mag=1
meas ac level_phase_unity find level_phase at=level_unity
let level_phase_margin_deg = 180 + level_phase_unity
let level_unity_mhz = level_unity/1e6
let level_dc_db = db(level_dc)
alter ilinj acmag = 0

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

echo "phase_margin_deg = $&ac2.phase_margin_deg"
echo "unity_mhz = $&ac2.unity_mhz"
echo "loop_dc_db = $&ac2.loop_dc_db"
echo "level_phase_margin_deg = $&ac4.level_phase_margin_deg"
echo "level_unity_mhz = $&ac4.level_unity_mhz"
echo "level_dc_db = $&ac4.level_dc_db"
echo "settle_ns = $&settle_ns"
let cross_final_mv = 1e3*cross_final
echo "cross_final_mv = $&cross_final_mv"
echo "level_settle_ns = $&level_settle_ns"
echo "vsv_start_mv = $&vsv_start_mv"
echo "inject_mv = $&inject_mv"
.endc
.end
