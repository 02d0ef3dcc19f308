duiker_decision testbench

.param iavg=55u
* light step that gives 50 to 95 mV of mean differential offset at op2 and on2
.param dlight=6u
* current through the 50 kohm reference resistor for about 200 mV of crossing offset
.param ioffset=4u

* supplies: the block, the driver and the rest of the chain
vdec vdec 0 {vdd}
vdrv vdrv 0 {vdd}
vdd vdd 0 {vdd}

* reference on while awake, pd raised at 146 ns through 50 ohm
iref vdd iref pwl(0 100u 146n 100u 147n 0)
vpd pd_source 0 pwl(0 0 146n 0 146.1n {vdd})
rpd pd_source pd 50
rtm tm 0 50
rtdata tdata 0 50

* Hold the LPF in fast mode for the first 10 ns, and again from 46 to 50 ns to
* clear the light step before the offset ramps
vfast fast_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 46n 0 46.1n {vdd} 50n {vdd} 50.1n 0)
rfast fast_source fast 50

* photodiode
cpd pdin 0 200f
ilight pdin 0 dc {iavg}

* Send 1010 at 2 Gb/s, 50 uA pp, from 0.5 ns to the end
ipattern pdin 0 pulse(-25u 25u 0.5n 50p 50p 450p 1n 200)
ibase pdin 0 pwl(0 25u 0.5n 25u 0.55n 0)

* Fill nine ones from 14.5 ns and nine zeros from 20 ns
iruns pdin 0 pwl(0 0 15n 0 15.05n 50u 15.5n 50u 15.55n 0 16n 0 16.05n 50u 16.5n 50u 16.55n 0
+ 17n 0 17.05n 50u 17.5n 50u 17.55n 0 18n 0 18.05n 50u 18.5n 50u 18.55n 0
+ 20.5n 0 20.55n -50u 21n -50u 21.05n 0 21.5n 0 21.55n -50u 22n -50u 22.05n 0
+ 22.5n 0 22.55n -50u 23n -50u 23.05n 0 23.5n 0 23.55n -50u 24n -50u 24.05n 0)

* Step the light by dlight from 26 to 46 ns, a differential offset that the slow LPF keeps
istep pdin 0 pwl(0 0 26n 0 26.05n {dlight} 46n {dlight} 46.05n 0)

* bias, wake and injector as in the channel
xbias iref pd nbias vbd iwake vdd 0 duiker_bias
xwake pd tm iwake fast_wake vdd 0 duiker_wake
xinjector pdin tm tdata nbias pd vdd 0 duiker_injector

* preamplifier and post-amplifier
xpre pdin vpre nbias pd vdd 0 duiker_preamp
xpost vpre op2 on2 vm_servo fast nbias pd vdd 0 duiker_postamp

* Move the crossing level of op2 and on2 off vm: a current through an rhigh
* between vm and the servo input ramps the servo reference from 0 at 52 ns to
* +200 mV at 82 ns, and through 0 at 112 ns to -200 mV at 142 ns.
xroffset vm vm_servo 0 rhigh w=0.5u l=16.8u m=1 b=0
ishift vm_servo 0 pwl(0 0 52n 0 82n {-ioffset} 142n {ioffset})

* Place the block
x1 op2 on2 pd dp dn rxd vm vdec 0 duiker_decision

* Load dp and dn with the driver, and the driver with the line
xdriver dp dn vbd outp outn vdrv 0 duiker_driver
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
crxd rxd 0 15f

* estimated wire loads of the channel
xwire_vpre vpre 0 cparasitic C=4f
xwire_nbias nbias 0 cparasitic C=30f
xwire_vbd vbd 0 cparasitic C=10f
xwire_iwake iwake 0 cparasitic C=5f
xwire_fast fast 0 cparasitic C=8f
xwire_fastw fast_wake 0 cparasitic C=8f
xwire_vm vm 0 cparasitic C=5f
xwire_op2 op2 0 cparasitic C=6f
xwire_on2 on2 0 cparasitic C=6f
xwire_dp dp 0 cparasitic C=12f
xwire_dn dn 0 cparasitic C=12f
xwire_pdin pdin 0 cparasitic C=4f
xwire_outp outp 0 cparasitic C=20f
xwire_outn outn 0 cparasitic C=20f
xwire_rxd rxd 0 cparasitic C=10f

* A second copy with both inputs on its own vm shows that vm is the balance
* point of its first stages, and gives vm without the offset current.
vcheck vcheck 0 {vdd}
xcheck vm_check vm_check 0 dp_check dn_check rxd_check vm_check vcheck 0 duiker_decision
xcheck_dp dp_check 0 cparasitic C=12f
xcheck_dn dn_check 0 cparasitic C=12f
xcheck_rxd rxd_check 0 cparasitic C=10f

.control
set num_threads=1

* Compare the balance point with vm
op
echo "decision: operating point done"
let vm_v = v(vm_check)
let vm_frac = v(vm_check)/v(vdd)
let match_n = 1000*(v(xcheck.an) - v(vm_check))
let match_p = 1000*(v(xcheck.ap) - v(vm_check))
let vm_match_mv = match_n
if abs(match_p) > abs(match_n)
  let vm_match_mv = match_p
end
echo "vm_v = $&vm_v"
echo "vm_frac = $&vm_frac"
echo "vm_match_mv = $&vm_match_mv"

* Run the pattern
save v(op2) v(on2) v(vm) v(vm_check) v(dp) v(dn) v(outp) v(outn) v(rxd) v(vdd) i(vdec)
tran 1p 164n 0 5p
echo "decision: transient done"
let half = v(vdd)[0]/2
let vd = v(op2) - v(on2)
let vo = v(dp) - v(dn)
let vout = v(outp) - v(outn)
let vm_ref = v(vm_check)[0]

* Time five rising and five falling edges at nominal level and with the light step
compose window_start values 12e-9 32e-9
compose window_stop values 26e-9 46e-9
let delay_w = vector(2)
let dcd_w = vector(2)
let skew_w = vector(2)
let offset_w = vector(2)
let level_w = vector(2)
let swing_w = vector(2)
let peak_w = vector(2)
let spread = 0
let w = 0
while w < 2
  let ta = window_start[w]
  let tb = window_stop[w]
  let rise_sum = 0
  let fall_sum = 0
  let skew_worst = 0
  let level_sum = 0
  let dmin = 1
  let dmax = 0
  let k = 1
  while k <= 5
    meas tran tin_r when vd=0 rise=$&k td=$&ta
    meas tran tin_f when vd=0 fall=$&k td=$&ta
    meas tran tout_r when vo=0 rise=1 td=$&tin_r
    meas tran tout_f when vo=0 fall=1 td=$&tin_f
    meas tran tdp_r when v(dp)=$&half rise=1 td=$&tin_r
    meas tran tdn_f when v(dn)=$&half fall=1 td=$&tin_r
    meas tran tdp_f when v(dp)=$&half fall=1 td=$&tin_f
    meas tran tdn_r when v(dn)=$&half rise=1 td=$&tin_f
    meas tran cross_r find v(op2) at=$&tin_r
    meas tran cross_f find v(op2) at=$&tin_f
    let rise_delay = tout_r - tin_r
    let fall_delay = tout_f - tin_f
    let rise_sum = rise_sum + rise_delay
    let fall_sum = fall_sum + fall_delay
    let dmin = min(dmin, min(rise_delay, fall_delay))
    let dmax = max(dmax, max(rise_delay, fall_delay))
    let skew_edge = max(abs(tdp_r - tdn_f), abs(tdp_f - tdn_r))
    let skew_worst = max(skew_worst, skew_edge)
    let level_sum = level_sum + cross_r + cross_f
    let k = k + 1
  end
  meas tran vd_mean avg vd from=$&ta to=$&tb
  meas tran dp_min min v(dp) from=$&ta to=$&tb
  meas tran dp_max max v(dp) from=$&ta to=$&tb
  meas tran dn_min min v(dn) from=$&ta to=$&tb
  meas tran dn_max max v(dn) from=$&ta to=$&tb
  meas tran out_max max vout from=$&ta to=$&tb
  meas tran out_min min vout from=$&ta to=$&tb
  let peak_w[w] = 1000*min(out_max, -out_min)
  let delay_w[w] = 1e12*(rise_sum + fall_sum)/10
  let dcd_w[w] = 1e12*(fall_sum - rise_sum)/5
  let skew_w[w] = 1e12*skew_worst
  let offset_w[w] = 1000*vd_mean
  let level_w[w] = 1000*(level_sum/10 - vm_ref)
  let swing_w[w] = min(dp_max - dp_min, dn_max - dn_min)/v(vdd)[0]
  if w = 0
    let spread = 1e12*(dmax - dmin)
  end
  let w = w + 1
end
echo "decision: edge windows done"

* Follow every edge along both offset ramps. An edge counts as decided when
* vo, dp and dn each switch within 125 ps of their nominal delay.
let delay_nominal = delay_w[0]*1e-12
let tolerance = 125e-12
compose ramp_start values 52e-9 112e-9
compose ramp_stop values 82e-9 142e-9
let cm_limit = vector(2)
let cm_reach = vector(2)
let cm_failed = vector(2)
let cm_peak = vector(2)
let r = 0
while r < 2
  let ta = ramp_start[r]
  let tb = ramp_stop[r]
  let first_fail = tb
  let limit = 0
  let reach = 0
  let failed = 0
  let pass = 0
  while pass < 2
    let k = 1
    while k <= 29
      let tin = 1
      let tvo = 1
      let tdp = 1
      let tdn = 1
      if pass = 0
        meas tran tin when vd=0 rise=$&k td=$&ta
        meas tran tvo when vo=0 rise=1 td=$&tin
        meas tran tdp when v(dp)=$&half rise=1 td=$&tin
        meas tran tdn when v(dn)=$&half fall=1 td=$&tin
      else
        meas tran tin when vd=0 fall=$&k td=$&ta
        meas tran tvo when vo=0 fall=1 td=$&tin
        meas tran tdp when v(dp)=$&half fall=1 td=$&tin
        meas tran tdn when v(dn)=$&half rise=1 td=$&tin
      end
      if tin < tb
        meas tran level find v(op2) at=$&tin
        let offset = 1000*(level - vm_ref)
        let late = max(abs(tvo - tin - delay_nominal), max(abs(tdp - tin - delay_nominal), abs(tdn - tin - delay_nominal)))
        if late > tolerance
          let failed = failed + 1
          let first_fail = min(first_fail, tin)
        end
        if abs(offset) > abs(reach)
          let reach = offset
        end
      end
      let k = k + 1
    end
    let pass = pass + 1
  end

  * take the largest offset reached before the first missed edge
  let pass = 0
  while pass < 2
    let k = 1
    while k <= 29
      if pass = 0
        meas tran tin when vd=0 rise=$&k td=$&ta
      else
        meas tran tin when vd=0 fall=$&k td=$&ta
      end
      if tin < first_fail
        meas tran level find v(op2) at=$&tin
        let offset = 1000*(level - vm_ref)
        if abs(offset) > abs(limit)
          let limit = offset
        end
      end
      let k = k + 1
    end
    let pass = pass + 1
  end
  let cm_limit[r] = limit
  let cm_reach[r] = reach
  let cm_failed[r] = failed
  meas tran out_max max vout from=$&ta to=$&tb
  meas tran out_min min vout from=$&ta to=$&tb
  let cm_peak[r] = 1000*min(out_max, -out_min)
  let r = r + 1
end
echo "decision: offset ramps done"

* Duty cycle of the output over eight 1010 periods with the light step
meas tran tduty_a when vo=0 rise=1 td=32n
meas tran tduty_b when vo=0 fall=1 td=$&tduty_a
meas tran tduty_c when vo=0 rise=9 td=32n
let duty_out = 100*(tduty_b - tduty_a)/((tduty_c - tduty_a)/8)
meas tran tin_a when vd=0 rise=1 td=32n
meas tran tin_b when vd=0 fall=1 td=$&tin_a
meas tran tin_c when vd=0 rise=9 td=32n
let duty_in = 100*(tin_b - tin_a)/((tin_c - tin_a)/8)

* Check rxd on the nominal window
meas tran rxd_min min v(rxd) from=12n to=26n
meas tran rxd_max max v(rxd) from=12n to=26n
let rxd_swing = (rxd_max - rxd_min)/v(vdd)[0]

* Take the supply current awake on 1010 and in power-down
meas tran iact avg i(vdec) from=2n to=12n
meas tran ipd avg i(vdec) from=154n to=164n
meas tran dp_pd max v(dp) from=154n to=164n
meas tran dn_pd max v(dn) from=154n to=164n
meas tran vm_pd max v(vm) from=154n to=164n
let idd_ma = -1000*iact
let idd_pd_ua = -1e6*ipd

* Print the figures
let value = level_w[0]
echo "cross_nominal_mv = $&value"
let value = delay_w[0]
echo "delay_ps = $&value"
let value = dcd_w[0]
echo "dcd_ps = $&value"
let value = skew_w[0]
echo "skew_ps = $&value"
echo "spread_ps = $&spread"
let value = swing_w[0]
echo "swing_frac = $&value"
let value = peak_w[0]
echo "out_peak_mv = $&value"
let value = cm_limit[0]
echo "cm_high_mv = $&value"
let value = cm_reach[0]
echo "cm_high_reach_mv = $&value"
let value = cm_failed[0]
echo "cm_high_missed = $&value"
let value = cm_peak[0]
echo "cm_high_out_peak_mv = $&value"
let value = cm_limit[1]
echo "cm_low_mv = $&value"
let value = cm_reach[1]
echo "cm_low_reach_mv = $&value"
let value = cm_failed[1]
echo "cm_low_missed = $&value"
let value = cm_peak[1]
echo "cm_low_out_peak_mv = $&value"
let value = min(cm_limit[0], -cm_limit[1])
echo "cm_offset_mv = $&value"
let value = offset_w[1]
echo "step_mean_mv = $&value"
let value = level_w[1]
echo "step_cross_mv = $&value"
let value = delay_w[1]
echo "step_delay_ps = $&value"
let value = dcd_w[1]
echo "step_dcd_ps = $&value"
let value = swing_w[1]
echo "step_swing_frac = $&value"
let value = peak_w[1]
echo "step_out_peak_mv = $&value"
echo "duty_in_pct = $&duty_in"
echo "duty_out_pct = $&duty_out"
echo "rxd_swing_frac = $&rxd_swing"
echo "idd_ma = $&idd_ma"
echo "idd_pd_ua = $&idd_pd_ua"
echo "dp_pd_v = $&dp_pd"
echo "dn_pd_v = $&dn_pd"
echo "vm_pd_v = $&vm_pd"
.endc
.end
