v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -300 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -1400 -280 0 0 {name=p2 lab=tm}
C {devices/iopin.sym} -1400 -260 0 0 {name=p3 lab=iwake}
C {devices/opin.sym} -1400 -240 0 0 {name=p4 lab=fast}
C {devices/iopin.sym} -1400 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -1400 -200 0 0 {name=p6 lab=vss}
T {timing capacitor, reset and iwake discharge} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=iwake}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=pdb}
T {holds the ramp at vdd in power-down} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 440 30 0 1 {name=l12 lab=iwake}
C {devices/lab_pin.sym} 440 0 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l14 lab=retrigb}
T {recharges the ramp within the tm pulse} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l15 lab=iwake}
C {devices/lab_pin.sym} 840 30 0 0 {name=l16 lab=vss}
T {67 fF: 2 uA ramps it to the trip in 23 ns (tt)} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=iwake}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 lab=vss}
T {wire to the bias block} 1200 50 0 0 0.2 0.2 {}
T {Schmitt trigger and output inverter} -60 150 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l20 lab=sp}
C {devices/lab_pin.sym} 20 260 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l22 lab=iwake}
T {PMOS-heavy: falling trip near 0.47 vdd} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l23 lab=sp}
C {devices/lab_pin.sym} 440 290 0 1 {name=l24 lab=fastb}
C {devices/lab_pin.sym} 440 260 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l26 lab=iwake}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l27 lab=fastb}
C {devices/lab_pin.sym} 860 290 0 1 {name=l28 lab=sn}
C {devices/lab_pin.sym} 860 260 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 820 260 0 0 {name=l30 lab=iwake}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l31 lab=sn}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l34 lab=iwake}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MP5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l36 lab=sp}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l38 lab=fastb}
T {hysteresis, weak to keep the trip near vdd/2} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l39 lab=sn}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l42 lab=fastb}
T {hysteresis} 2040 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l44 lab=fast}
C {devices/lab_pin.sym} 20 520 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l46 lab=fastb}
T {drives the LPF switch gates} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l47 lab=fast}
C {devices/lab_pin.sym} 440 550 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 440 520 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 400 520 0 0 {name=l50 lab=fastb}
C {sg13g2_pr/cap_cpara.sym} 840 520 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 840 490 0 0 {name=l51 lab=fast}
C {devices/lab_pin.sym} 840 550 0 0 {name=l52 lab=vss}
T {tm rising-edge detector} -60 670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP7 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l54 lab=tm1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=tm}
T {slow stage, long NMOS} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MN7 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 1 {name=l57 lab=tm1}
C {devices/lab_pin.sym} 440 810 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 440 780 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 400 780 0 0 {name=l60 lab=tm}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=C4 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 750 0 0 {name=l61 lab=tm1}
C {devices/lab_pin.sym} 840 810 0 0 {name=l62 lab=vss}
T {54 fF: pulse 1.2 ns (tt), 1.0 ns (ff_hot)} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l64 lab=tm2}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l66 lab=tm1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l67 lab=tm2}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l70 lab=tm1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l72 lab=tm3}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l74 lab=tm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l75 lab=tm3}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l78 lab=tm2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l80 lab=retrigb}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l82 lab=tm}
T {NAND2, low for one delay after tm rises} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l84 lab=retrigb}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l86 lab=tm3}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l87 lab=retrigb}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l88 lab=nx}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l90 lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l91 lab=nx}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l94 lab=tm3}
T {local pdb} -60 1450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l96 lab=pdb}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l98 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=MN12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l99 lab=pdb}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l102 lab=pd}
T {Levels} -1400 -120 0 0 0.4 0.4 {}
T {iwake node: vdd while pd is high, then a ramp to vss at 2 uA} -1400 -90 0 0 0.3 0.3 {}
T {falling trip 0.42 (ss_cold) < 0.57 (tt) < 0.69 V (ff_hot)} -1400 -60 0 0 0.3 0.3 {}
T {t_acq 34.5 (ss_cold) > 29.7 (tt) > 26.9 ns (ff_hot), bias start-up 7 ns included} -1400 -30 0 0 0.3 0.3 {}
T {the ramp ends at vss and tm at a rail: no static current} -1400 0 0 0 0.3 0.3 {}
