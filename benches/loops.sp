duiker-link post-amplifier loops bench

.include benches/loop_setup.inc

xpre pdin vpre nbias pd vdd 0 duiker_preamp
xwvpre vpre 0 cparasitic C=4f
xpost vpre op2 on2 vm fast nbias pd vdd 0 duiker_postamp

* vm reaches the decision replica through the bench's zero-volt source
vtest vm vmr dc 0

* The offset loop is found from a test current into op1. Holding the hold
* capacitor CO at a farad opens the loop and leaves the operating point alone,
* so the loop gain is the open response over the closed one, less 1.
ioffset 0 xpost.op1 dc 0 ac 0

.control
set num_threads=1

* take the trim current at the operating point, awake and in slow mode
op
echo "loops: operating point done"
let trim_ua = 1e6*@n.xpost.xmpt.nsg13_lv_pmos[ids]
let vdd_op = v(vdd)
let hold_farad = @c.xpost.xco.c1[capacitance]

* sweep the offset loop in fast mode, closed and then opened at CO
alter ioffset acmag = 1
alter vfast dc = $&op1.vdd_op
ac dec 40 1k 10g
echo "loops: offset loop ac done"
let offset_closed = v(xpost.op1) - v(xpost.on1)
alter @c.xpost.xco.c1[capacitance] = 1
ac dec 40 1k 10g
echo "loops: offset loop open ac done"
let offset_loop = (v(xpost.op1) - v(xpost.on1))/ac1.offset_closed - 1
let offset_mag = mag(offset_loop)
let offset_phase = 180*cph(offset_loop)/pi
meas ac offset_dc find offset_mag at=1k
meas ac offset_unity when offset_mag=1
meas ac offset_phase_unity find offset_phase at=offset_unity
let offset_phase_margin_deg = 180 + offset_phase_unity
let offset_unity_mhz = offset_unity/1e6
let offset_dc_db = db(offset_dc)
alter @c.xpost.xco.c1[capacitance] = $&op1.hold_farad
alter ioffset acmag = 0

* Skew the vpre device of stage 1 as the offset copy does (9 mV at ss_cold).
* With fast low the loop holds no correction, so the first point of each
* pair gives the bare offset at op1 and the second the one the loop leaves.
alter @n.xpost.xm11.nsg13_lv_nmos[w] = 35.0528e-6
alter vfast dc = 0
op
let skew = v(xpost.op1) - v(xpost.on1)
set wide_held = $&skew
alter vfast dc = $&op1.vdd_op
op
let skew = v(xpost.op1) - v(xpost.on1)
set wide_closed = $&skew
alter @n.xpost.xm11.nsg13_lv_nmos[w] = 29.2096e-6
alter vfast dc = 0
op
let skew = v(xpost.op1) - v(xpost.on1)
set narrow_held = $&skew
alter vfast dc = $&op1.vdd_op
op
let skew = v(xpost.op1) - v(xpost.on1)
set narrow_closed = $&skew
echo "loops: skewed operating points done"
alter @n.xpost.xm11.nsg13_lv_nmos[w] = 32e-6
alter vfast dc = 0
let left_wide = abs($wide_closed/$wide_held)
let left_narrow = abs($narrow_closed/$narrow_held)
let offset_residual_mv = 9*(left_wide + left_narrow + abs(left_wide - left_narrow))/2
set offset_residual = $&offset_residual_mv

* wake from power-down with fast mode as the one-shot gives it
save v(xpost.vos) v(xpost.vor)
tran 10p 60n
echo "loops: transient done"

* take the step of the held correction as fast falls
let hold = v(xpost.vos) - v(xpost.vor)
meas tran hold_before avg hold from=25n to=27n
meas tran hold_after avg hold from=28n to=30n
let offset_hold_step_mv = 1e3*(hold_after - hold_before)

echo "trim_ua = $&op1.trim_ua"
echo "offset_phase_margin_deg = $&ac2.offset_phase_margin_deg"
echo "offset_unity_mhz = $&ac2.offset_unity_mhz"
echo "offset_dc_db = $&ac2.offset_dc_db"
echo "offset_residual_mv = $offset_residual"
echo "offset_hold_step_mv = $&offset_hold_step_mv"
.endc
.end
