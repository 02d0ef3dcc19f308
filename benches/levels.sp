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

.control
set num_threads=1
op

* margin above saturation of every tail, sink and bleed device
let margin_mv = 1e6
let worst = 0
let index = 0
foreach device xrx.xcore.xpre.xms xrx.xcore.xpre.xm1 xrx.xcore.xpre.xm1c xrx.xcore.xpost.xmt1 xrx.xcore.xpost.xmt2 xrx.xcore.xpost.xmt2r xrx.xdriver.xm1
  let index = index + 1
  let margin = 1e3 * (abs(@n.{$device}.nsg13_lv_nmos[vds]) - abs(@n.{$device}.nsg13_lv_nmos[vdss]))
  echo "margin of $device: $&margin mV"
  if margin < margin_mv
    let margin_mv = margin
  end
end
foreach device xrx.xcore.xpre.xmb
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
