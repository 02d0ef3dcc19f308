duiker-link levels bench

.include spice/duiker_rx.spice

.param iavg=55u

vdd vdd 0 {vdd}
cpd pdin 0 200f
ilight pdin 0 dc {iavg}
iref vdd iref dc 100u
vpd pd_source 0 0
rpd pd_source pd 50
vtm tm_source 0 0
rtm tm_source tm 50
vtdata tdata_source 0 0
rtdata tdata_source tdata 50

xrx vdd 0 pdin iref pd tm tdata outp outn rxd duiker_rx

rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
crxd rxd 0 15f

* driver held in one state by its own bias copy
* At the DC point of the channel the decision stage sits at its threshold and both
* driver switches are half on, which is no operating state, so the driver tail is
* checked here with dp high and dn low instead.
iref_driver vdd iref_driver dc 100u
xbias_driver iref_driver 0 nbias_driver vbd_driver iwake_driver vdd 0 duiker_bias
riwake_driver vdd iwake_driver 100k
xdriver vdd 0 vbd_driver outp_driver outn_driver vdd 0 duiker_driver
rload_driver outp_driver outn_driver 100

.control
set num_threads=1
op

* margin above saturation of every tail, sink, bleed, helper and input-pair device
let margin_mv = 1e6
foreach device xrx.xcore.xpre.xms xrx.xcore.xpre.xm1 xrx.xcore.xpre.xm1c xrx.xcore.xpost.xm11 xrx.xcore.xpost.xm12 xrx.xcore.xpost.xm21 xrx.xcore.xpost.xm22 xrx.xcore.xpost.xmo1 xrx.xcore.xpost.xmo2 xrx.xcore.xpost.xmot xrx.xcore.xpost.xmc1 xrx.xcore.xpost.xmc2 xrx.xcore.xpost.xmct xrx.xcore.xpost.xmon xrx.xcore.xpost.xmt1 xrx.xcore.xpost.xmt2 xrx.xcore.xpost.xmte xdriver.xm1
  let margin = 1e3 * (abs(@n.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$device}.nsg13_lv_nmos[vdss]))
  echo "margin of $device: $&margin mV"
  if margin < margin_mv
    let margin_mv = margin
  end
end
foreach device xrx.xcore.xpre.xmb xrx.xcore.xpost.xmh1 xrx.xcore.xpost.xmh2 xrx.xcore.xpost.xmop1 xrx.xcore.xpost.xmop2 xrx.xcore.xpost.xmor
  let margin = 1e3 * (abs(@n.{$device}.nsg13_lv_pmos[vds]) - abs(@n.{$device}.nsg13_lv_pmos[vdss]))
  echo "margin of $device: $&margin mV"
  if margin < margin_mv
    let margin_mv = margin
  end
end
echo "margin_mv = $&margin_mv"
rusage time
.endc
.end
