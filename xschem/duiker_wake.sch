v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Levels} -100 -560 0 0 0.4 0.4 {}
T {iwake node: vdd while pd is high, then a ramp to vss at 2 uA} -100 -520 0 0 0.3 0.3 {}
T {falling trip 0.42 (ss_cold) < 0.57 (tt) < 0.69 V (ff_hot)} -100 -490 0 0 0.3 0.3 {}
T {t_acq 34.5 (ss_cold) > 29.7 (tt) > 26.9 ns (ff_hot), bias start-up 7 ns included} -100 -460 0 0 0.3 0.3 {}
T {the ramp ends at vss and tm at a rail: no static current} -100 -430 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -200 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -100 -160 0 0 {name=p2 lab=tm}
C {devices/iopin.sym} 1420 200 0 0 {name=p3 lab=iwake}
C {devices/opin.sym} 2120 0 0 0 {name=p4 lab=fast}
C {devices/iopin.sym} -100 -300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 300 0 0 {name=p6 lab=vss}
N -100 -300 2100 -300 {}
N -100 300 2100 300 {}
T {local pdb} -60 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l97 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=l101 lab=vss}
N 20 -300 20 -130 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 130 20 300 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 0 {}
N -40 0 -40 100 {}
N -40 100 -20 100 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=l98 lab=pd}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 100 0 0 1 {name=l96 lab=pdb}
T {tm rising-edge detector} 240 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP7 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l55 lab=vdd}
T {slow stage, long NMOS} 200 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 1 {name=l59 lab=vss}
N 320 -300 320 -130 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 320 130 320 300 {}
N 280 -100 260 -100 {}
N 260 -100 260 0 {}
N 260 0 260 100 {}
N 260 100 280 100 {}
C {devices/lab_pin.sym} 260 0 0 0 {name=l56 lab=tm}
N 320 0 380 0 {}
N 380 0 460 0 {}
C {devices/lab_wire.sym} 350 0 0 0 {name=w1 lab=tm1}
C {sg13g2_pr/cap_cmim.sym} 380 60 0 0 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 90 0 1 {name=l62 lab=vss}
T {54 fF: pulse 1.2 ns (tt), 1.0 ns (ff_hot)} 340 140 0 0 0.2 0.2 {}
N 380 0 380 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 100 0 1 {name=l69 lab=vss}
N 520 -300 520 -130 {}
N 520 -70 520 0 {}
N 520 0 520 70 {}
N 520 130 520 300 {}
N 480 -100 460 -100 {}
N 460 -100 460 0 {}
N 460 0 460 100 {}
N 460 100 480 100 {}
N 520 0 660 0 {}
C {devices/lab_wire.sym} 590 0 0 0 {name=w2 lab=tm2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l73 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 100 0 1 {name=l77 lab=vss}
N 720 -300 720 -130 {}
N 720 -70 720 0 {}
N 720 0 720 70 {}
N 720 130 720 300 {}
N 680 -100 660 -100 {}
N 660 -100 660 0 {}
N 660 0 660 100 {}
N 660 100 680 100 {}
N 720 0 850 0 {}
C {devices/lab_wire.sym} 780 0 0 0 {name=w3 lab=tm3}
T {NAND2, low for one delay after tm rises} 880 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -100 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 -100 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l82 lab=tm}
C {sg13g2_pr/sg13_lv_pmos.sym} 1090 -100 0 1 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -100 0 0 {name=l85 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 60 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 970 60 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 930 60 0 0 {name=l90 lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 140 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 970 140 0 1 {name=l93 lab=vss}
N 970 -300 970 -130 {}
N 1070 -300 1070 -130 {}
N 970 -70 970 -40 {}
N 970 -40 1070 -40 {}
N 1070 -40 1070 -70 {}
N 970 -40 970 30 {}
N 970 90 970 110 {}
C {devices/lab_wire.sym} 970 100 0 1 {name=w4 lab=nx}
N 970 170 970 300 {}
N 850 0 850 140 {}
N 850 140 930 140 {}
N 850 140 850 230 {}
N 850 230 1150 230 {}
N 1150 230 1150 -100 {}
N 1150 -100 1110 -100 {}
N 1070 -40 1200 -40 {}
N 1200 -40 1200 -100 {}
N 1200 -100 1230 -100 {}
C {devices/lab_wire.sym} 1180 -40 0 0 {name=w5 lab=retrigb}
T {timing capacitor, reset and iwake discharge} 1220 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -100 0 1 {name=l13 lab=vdd}
T {recharges the ramp within the tm pulse} 1180 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l10 lab=pdb}
T {holds the ramp at vdd in power-down} 1340 -160 0 0 0.2 0.2 {}
N 1270 -300 1270 -130 {}
N 1420 -300 1420 -130 {}
N 1270 -70 1270 0 {}
N 1420 -70 1420 0 {}
N 1270 0 1420 0 {}
N 1420 0 1500 0 {}
N 1500 0 1560 0 {}
N 1560 0 1660 0 {}
N 1420 0 1420 200 {}
C {devices/lab_wire.sym} 1340 0 0 0 {name=w6 lab=iwake}
C {sg13g2_pr/cap_cmim.sym} 1500 60 0 0 {name=C1 model=cap_cmim w=7.5u l=7.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 90 0 0 {name=l16 lab=vss}
T {67 fF: 2 uA ramps it to the trip in 23 ns (tt)} 1440 130 0 0 0.2 0.2 {}
N 1500 0 1500 30 {}
C {sg13g2_pr/cap_cpara.sym} 1560 60 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1560 90 0 1 {name=l18 lab=vss}
T {wire to the bias block} 1480 160 0 0 0.2 0.2 {}
N 1560 0 1560 30 {}
T {Schmitt trigger and output inverter} 1620 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -180 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l21 lab=vdd}
T {PMOS-heavy: falling trip near 0.47 vdd} 1520 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l33 lab=vss}
N 1660 -180 1660 -100 {}
N 1660 -100 1660 0 {}
N 1660 0 1660 100 {}
N 1660 100 1660 180 {}
N 1660 -180 1680 -180 {}
N 1660 -100 1680 -100 {}
N 1660 100 1680 100 {}
N 1660 180 1680 180 {}
N 1720 -300 1720 -210 {}
N 1720 -150 1720 -140 {}
N 1720 -140 1720 -130 {}
N 1720 -70 1720 0 {}
N 1720 0 1720 70 {}
N 1720 130 1720 140 {}
N 1720 140 1720 150 {}
N 1720 210 1720 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -170 0 1 {name=MP5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1800 -170 0 0 {name=l37 lab=vdd}
T {hysteresis, weak to keep the trip near vdd/2} 1860 -220 0 0 0.2 0.2 {}
N 1720 -140 1800 -140 {}
C {devices/lab_wire.sym} 1760 -140 0 0 {name=w7 lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 170 0 1 {name=MN5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 200 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l41 lab=vss}
T {hysteresis} 1860 200 0 0 0.2 0.2 {}
N 1720 140 1800 140 {}
C {devices/lab_wire.sym} 1760 140 0 0 {name=w8 lab=sn}
N 1720 0 1880 0 {}
N 1880 0 1920 0 {}
N 1880 -170 1880 0 {}
N 1880 0 1880 170 {}
N 1880 -170 1840 -170 {}
N 1880 170 1840 170 {}
C {devices/lab_wire.sym} 1800 0 0 0 {name=w9 lab=fastb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -100 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l45 lab=vdd}
T {drives the LPF switch gates} 1940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 100 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l49 lab=vss}
N 1980 -300 1980 -130 {}
N 1980 -70 1980 0 {}
N 1980 0 1980 70 {}
N 1980 130 1980 300 {}
N 1940 -100 1920 -100 {}
N 1920 -100 1920 0 {}
N 1920 0 1920 100 {}
N 1920 100 1940 100 {}
N 1980 0 2040 0 {}
N 2040 0 2120 0 {}
C {sg13g2_pr/cap_cpara.sym} 2040 60 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2040 90 0 1 {name=l52 lab=vss}
N 2040 0 2040 30 {}
