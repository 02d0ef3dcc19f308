duiker-link model block runs

.param iavg=55u tpd=5n tsig=100p
.csparam light_average={iavg}

vdd vdd 0 {vdd}

* amplifier chain, awake, with fast set through 50 ohm
iref vdd iref dc 100u
vpd pdsrc 0 0
rpd pdsrc pd 50
vfast fastsrc 0 dc 0
rfast fastsrc fast 50

xbias iref pd nbias vbd iwake vdd 0 duiker_bias
vwake iwake 0 0.6
xcvbd vbd 0 cparasitic C=2p

* Photodiode with the average light. The transient ramps the light 100 uA above
* and 50 uA below the average, slowly against stage 2, to trace its limiting.
cpd pdin 0 200f
ilight pdin 0 dc {iavg} ac 1 pwl(0 {iavg} 10n {iavg} 40n {iavg+100u} 80n {iavg-50u} 95n {iavg})

xpre pdin vpre nbias pd vdd 0 duiker_preamp
xwvpre vpre 0 cparasitic C=4f
xpost vpre op2 on2 vm fast nbias pd vdd 0 duiker_postamp

* decision stage as the load and the vm reference, and the channel wiring
xdec op2 on2 pd dp dn rxd vm vdd 0 duiker_decision
xwop op2 0 cparasitic C=6f
xwon on2 0 cparasitic C=6f
xwvm vm 0 cparasitic C=5f
cdp dp 0 100f
cdn dn 0 100f

* Wake chain on its own bias, for the length of the fast window: the reference
* is gated on and pd falls through 50 ohm at tpd, as in the channel.
irefw vdd irefw dc 0 pwl(0 0 {tpd} 0 {tpd+1n} 100u)
vpdw pdwsrc 0 dc {vdd} pwl(0 {vdd} {tpd} {vdd} {tpd+tsig} 0)
rpdw pdwsrc pdw 50
vtmw tmwsrc 0 0
rtmw tmwsrc tmw 50
xbiasw irefw pdw nbiasw vbdw iwakew vdd 0 duiker_bias
xwake pdw tmw iwakew fastw vdd 0 duiker_wake
xwnbiasw nbiasw 0 cparasitic C=30f
xcvbdw vbdw 0 cparasitic C=2p
* the LPF and offset switch gates and their wire
xwfastw fastw 0 cparasitic C=20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* take the stage 1 and stage 2 pair bias for the offset estimate
op
echo "model blocks: operating point done"
let m11_gm = @n.xpost.xm11.nsg13_lv_nmos[gm]
let m11_id = @n.xpost.xm11.nsg13_lv_nmos[ids]
let m21_gm = @n.xpost.xm21.nsg13_lv_nmos[gm]
let m21_id = @n.xpost.xm21.nsg13_lv_nmos[ids]
let vsupply = v(vdd)
set vsupply = $&vsupply
let light = light_average
print light m11_gm m11_id m21_gm m21_id > model_op.txt

* sweep preamplifier, LPF and both stages with the LPF in slow mode
ac dec 40 1meg 20g
echo "model blocks: slow ac done"
let preamp = mag(v(vpre))
let stage1 = mag(v(xpost.op1) - v(xpost.on1))/mag(v(vpre))
let stage2 = mag(v(op2) - v(on2))/mag(v(xpost.op1) - v(xpost.on1))
let channel = mag(v(op2) - v(on2))
let channel_real = real(v(op2) - v(on2))
let lpf = mag(v(xpost.vlp))/mag(v(vpre))
wrdata model_ac.txt preamp stage1 stage2 channel channel_real lpf

* sweep the LPF again in fast mode
alter vfast dc = $vsupply
op
ac dec 40 1meg 20g
echo "model blocks: fast ac done"
let lpf_fast = mag(v(xpost.vlp))/mag(v(vpre))
wrdata model_ac_fast.txt lpf_fast
alter vfast dc = 0

* Take the output noise of the chain, past the band edge. The spectrum is the
* plot before the integrated one, whose number follows the earlier analyses.
op
noise v(op2, on2) ilight dec 100 1meg 2g
echo "model blocks: noise done"
setplot previous
wrdata model_noise.txt onoise_spectrum

* Widen and narrow the vpre device of stage 1 as the loops bench does. With fast
* low the offset loop holds no correction, and with fast high it corrects, so the
* two differences at op1 - on1 give the share of a stage 1 offset that it leaves.
let width = @n.xpost.xm11.nsg13_lv_nmos[w]
let wide = 1.0954*width
let narrow = 0.9128*width
set width = $&width
set wide = $&wide
set narrow = $&narrow
alter @n.xpost.xm11.nsg13_lv_nmos[w] = $wide
op
let skew = v(xpost.op1) - v(xpost.on1)
set wide_held = $&skew
alter vfast dc = $vsupply
op
let skew = v(xpost.op1) - v(xpost.on1)
set wide_closed = $&skew
alter @n.xpost.xm11.nsg13_lv_nmos[w] = $narrow
op
let skew = v(xpost.op1) - v(xpost.on1)
set narrow_closed = $&skew
alter vfast dc = 0
op
let skew = v(xpost.op1) - v(xpost.on1)
set narrow_held = $&skew
alter @n.xpost.xm11.nsg13_lv_nmos[w] = $width
echo "model blocks: skewed operating points done"
let held = ($wide_held) - ($narrow_held)
let closed = ($wide_closed) - ($narrow_closed)
print held closed > model_loop.txt

* ramp the light for the stage 2 curve and wake the second chain
save v(xpost.op1) v(xpost.on1) v(op2) v(on2) v(pdw) v(fastw)
tran 10p 100n 0 20p
echo "model blocks: transient done"
let stage1_out = v(xpost.op1) - v(xpost.on1)
let stage2_out = v(op2) - v(on2)
wrdata model_tran.txt stage1_out stage2_out v(pdw) v(fastw)
rusage time
.endc
.end
