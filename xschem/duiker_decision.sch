v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1400 -300 0 0 {name=p1 lab=op2}
C {devices/ipin.sym} -1400 -280 0 0 {name=p2 lab=on2}
C {devices/ipin.sym} -1400 -260 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -1400 -240 0 0 {name=p4 lab=dp}
C {devices/opin.sym} -1400 -220 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -1400 -200 0 0 {name=p6 lab=rxd}
C {devices/opin.sym} -1400 -180 0 0 {name=p7 lab=vm}
C {devices/iopin.sym} -1400 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -1400 -140 0 0 {name=p9 lab=vss}
T {positive path: on2 to dp} -60 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1Hn l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=hn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l13 lab=vss}
T {always-on header, matches MP5H} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MP1n l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l14 lab=hn}
C {devices/lab_pin.sym} 440 30 0 1 {name=l15 lab=an}
C {devices/lab_pin.sym} 440 0 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 400 0 0 0 {name=l17 lab=on2}
T {5u against 3u with the series pair: pulls its output down within a bit at ss_cold} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l18 lab=an}
C {devices/lab_pin.sym} 860 30 0 1 {name=l19 lab=fn}
C {devices/lab_pin.sym} 860 0 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l21 lab=on2}
T {matches MN5} 780 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN1Fn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l22 lab=fn}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l25 lab=vdd}
T {always-on footer, matches MN5F} 1200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP2n l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l27 lab=bn}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l29 lab=an}
T {fanout about 3} 1620 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l30 lab=bn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l33 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP3Sn l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l35 lab=cn}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l37 lab=pd}
T {NOR2 pd leg} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MP3n l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l38 lab=cn}
C {devices/lab_pin.sym} 440 290 0 1 {name=l39 lab=dp}
C {devices/lab_pin.sym} 440 260 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 400 260 0 0 {name=l41 lab=bn}
T {rise 61 ps (tt), 82 ps (ss_cold) into the switch gate} 360 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MN3n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 230 0 1 {name=l42 lab=dp}
C {devices/lab_pin.sym} 860 290 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 860 260 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 820 260 0 0 {name=l45 lab=bn}
T {fall 55 ps (tt)} 780 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=MN3Sn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l46 lab=dp}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l49 lab=pd}
T {holds the driver input low in power-down} 1200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 260 0 0 {name=C1n model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 230 0 0 {name=l50 lab=an}
C {devices/lab_pin.sym} 1680 290 0 0 {name=l51 lab=vss}
T {wire} 1620 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=C2n model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l52 lab=bn}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l53 lab=vss}
T {wire} 2040 310 0 0 0.2 0.2 {}
T {negative path: op2 to dn} -60 410 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP1Hp l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l55 lab=hp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l57 lab=vss}
T {always-on header, matches MP5H} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MP1p l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l58 lab=hp}
C {devices/lab_pin.sym} 440 550 0 1 {name=l59 lab=ap}
C {devices/lab_pin.sym} 440 520 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 400 520 0 0 {name=l61 lab=op2}
T {5u against 3u with the series pair: pulls its output down within a bit at ss_cold} 360 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MN1p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 490 0 1 {name=l62 lab=ap}
C {devices/lab_pin.sym} 860 550 0 1 {name=l63 lab=fp}
C {devices/lab_pin.sym} 860 520 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 820 520 0 0 {name=l65 lab=op2}
T {matches MN5} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MN1Fp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l66 lab=fp}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l69 lab=vdd}
T {always-on footer, matches MN5F} 1200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MP2p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l71 lab=bp}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l73 lab=ap}
T {fanout about 3} 1620 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MN2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l74 lab=bp}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l77 lab=ap}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP3Sp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l79 lab=cp}
C {devices/lab_pin.sym} 20 780 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l81 lab=pd}
T {NOR2 pd leg} -60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MP3p l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 1 {name=l82 lab=cp}
C {devices/lab_pin.sym} 440 810 0 1 {name=l83 lab=dn}
C {devices/lab_pin.sym} 440 780 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 400 780 0 0 {name=l85 lab=bp}
T {rise 61 ps (tt), 82 ps (ss_cold) into the switch gate} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MN3p l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 750 0 1 {name=l86 lab=dn}
C {devices/lab_pin.sym} 860 810 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 860 780 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 820 780 0 0 {name=l89 lab=bp}
T {fall 55 ps (tt)} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MN3Sp l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l90 lab=dn}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l93 lab=pd}
T {holds the driver input low in power-down} 1200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 780 0 0 {name=C1p model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1680 750 0 0 {name=l94 lab=ap}
C {devices/lab_pin.sym} 1680 810 0 0 {name=l95 lab=vss}
T {wire} 1620 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=C2p model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l96 lab=bp}
C {devices/lab_pin.sym} 2100 810 0 0 {name=l97 lab=vss}
T {wire} 2040 830 0 0 0.2 0.2 {}
T {rxd tap and dummy} -60 930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l99 lab=rxd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l101 lab=bn}
T {rxd buffer for 20 fF} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l102 lab=rxd}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l105 lab=bn}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MP4D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l107 lab=rxdummy}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l109 lab=bp}
T {dummy, same load on bp as on bn} 780 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MN4D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l110 lab=rxdummy}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l113 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 1680 1040 0 0 {name=C4D model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1010 0 0 {name=l114 lab=rxdummy}
C {devices/lab_pin.sym} 1680 1070 0 0 {name=l115 lab=vss}
T {20 fF, copies the rxd load} 1620 1090 0 0 0.2 0.2 {}
T {threshold replica} -60 1190 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP5H l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l117 lab=hr}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l119 lab=pd}
T {header, off in power-down} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=MP5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l120 lab=hr}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l121 lab=vm}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l123 lab=vm}
T {input tied to output: vm} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MN5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1270 0 1 {name=l124 lab=vm}
C {devices/lab_pin.sym} 860 1330 0 1 {name=l125 lab=fr}
C {devices/lab_pin.sym} 860 1300 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 820 1300 0 0 {name=l127 lab=vm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MN5F l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1270 0 1 {name=l128 lab=fr}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1280 1300 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1240 1300 0 0 {name=l131 lab=pdb}
T {footer, off in power-down} 1200 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MN5C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1270 0 1 {name=l132 lab=vm}
C {devices/lab_pin.sym} 1700 1330 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1700 1300 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1660 1300 0 0 {name=l135 lab=pd}
T {holds vm at vss in power-down} 1620 1350 0 0 0.2 0.2 {}
T {local pdb} -60 1450 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l137 lab=pdb}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l139 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l140 lab=pdb}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l143 lab=pd}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l144 lab=vm}
C {devices/lab_pin.sym} 840 1590 0 0 {name=l145 lab=vss}
T {wire to the servo} 780 1610 0 0 0.2 0.2 {}
T {Levels} -1400 -120 0 0 0.4 0.4 {}
T {vm 0.53 (ss_cold) < 0.59 (tt) < 0.65 V (ff_hot)} -1400 -90 0 0 0.3 0.3 {}
T {replica current rises from ss_cold to ff_hot; none in power-down} -1400 -60 0 0 0.3 0.3 {}
T {op2, on2 from 0.3 V to vdd, crossing at vm} -1400 -30 0 0 0.3 0.3 {}
T {an to dn rail to rail, path delay 225 ps (tt)} -1400 0 0 0 0.3 0.3 {}
T {supply 0.51 mA at 2 Gb/s (tt)} -1400 30 0 0 0.3 0.3 {}
T {power-down: dp = dn = 0, vm = 0, inputs at vdd, under 0.2 uA} -1400 60 0 0 0.3 0.3 {}
