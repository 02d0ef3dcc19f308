v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -290 0 0 {name=p1 lab=op2}
C {devices/ipin.sym} -400 0 0 0 {name=p2 lab=on2}
C {devices/ipin.sym} -400 -400 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 1700 0 0 0 {name=p4 lab=dp}
C {devices/opin.sym} 1700 800 0 0 {name=p5 lab=dn}
C {devices/opin.sym} 1900 0 0 0 {name=p6 lab=rxd}
C {devices/opin.sym} 800 1600 0 0 {name=p7 lab=vm}
C {devices/iopin.sym} -400 -440 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p9 lab=vss}
T {Levels} -400 -760 0 0 0.4 0.4 {}
T {vm 0.539 (ss_cold) < 0.600 (tt) < 0.658 V (ff_hot), the balance of the first stage with op2 = on2 = vm} -400 -720 0 0 0.3 0.3 {}
T {op2, on2 0.25 V to 0.8 V; every edge decided with the crossing -172 to +115 mV off vm (tt), -151 to +66 mV (ff_hot), up to +172 mV (ss_cold)} -400 -690 0 0 0.3 0.3 {}
T {an to dn rail to rail, delay from op2 - on2 to dp - dn 453 (ss_cold) > 283 (tt) > 213 ps (ff_hot)} -400 -660 0 0 0.3 0.3 {}
T {supply 0.65 (ss_cold) < 0.93 (tt) < 1.61 mA (ff_hot) at 2 Gb/s; power-down: dp = dn = 0, vm = 0, inputs at vdd, under 1 uA} -400 -630 0 0 0.3 0.3 {}
N -400 -290 -300 -290 {}
N -300 -290 360 -290 {}
N -300 -290 -300 800 {}
N -400 0 -340 0 {}
N -340 0 -40 0 {}
N -340 0 -340 510 {}
T {positive path: on2 to dp} -200 -380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1Hn l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l13 lab=vss}
T {always-on header, matches MP5H} -200 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=MP1n l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l16 lab=vdd}
T {5u against 3u with the series pair: threshold near 0.5 vdd, pulls an down within a bit at ss_cold} -200 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MN1n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l20 lab=vss}
T {matches MN5} -200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1Fn l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l25 lab=vdd}
T {always-on footer, matches MN5F} -200 240 0 0 0.2 0.2 {}
N 20 -170 20 -140 {}
C {devices/lab_wire.sym} 20 -155 0 1 {name=w1 lab=hn}
N 20 -80 20 0 {}
N 20 0 20 80 {}
N 20 140 20 170 {}
C {devices/lab_wire.sym} 20 155 0 1 {name=w2 lab=fn}
N -20 -110 -40 -110 {}
N -40 -110 -40 0 {}
N -40 0 -40 110 {}
N -40 110 -20 110 {}
N 20 0 120 0 {}
N 120 0 220 0 {}
C {devices/lab_wire.sym} 70 0 0 0 {name=w3 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -110 0 1 {name=MP10n l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l176 lab=vdd}
T {1:2 mirror, pulls an up as op2 rises; fingers of 2.5u like MP9n, so the ratio holds} 160 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 110 0 1 {name=MN9n l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 140 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 220 110 0 0 {name=l160 lab=vss}
T {1:2 mirror, pulls an down as op2 falls} 160 160 0 0 0.2 0.2 {}
N 220 -80 220 0 {}
N 220 0 220 80 {}
N 120 0 120 290 {}
N 120 290 160 290 {}
N 160 290 1000 290 {}
N 1000 290 1000 0 {}
N 1000 0 1060 0 {}
C {sg13g2_pr/cap_cpara.sym} 160 320 0 0 {name=C1n model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 160 350 0 1 {name=l51 lab=vss}
T {wire} 180 320 0 0 0.2 0.2 {}
T {cross legs: op2 into an} 380 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP8Hn l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l149 lab=pd}
T {half of MP5H} 440 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -110 0 0 {name=MP8n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l152 lab=vdd}
T {half of MP1n, doubled by the mirror} 440 -130 0 0 0.2 0.2 {}
N 420 -170 420 -140 {}
C {devices/lab_wire.sym} 420 -155 0 1 {name=w4 lab=gn}
N 420 -80 420 40 {}
N 420 40 420 80 {}
C {devices/lab_wire.sym} 420 0 0 1 {name=w5 lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 110 0 0 {name=MN8n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 140 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 420 110 0 1 {name=l156 lab=vss}
N 420 40 340 40 {}
N 340 40 340 110 {}
N 340 110 380 110 {}
N 340 110 260 110 {}
N 360 -290 360 -110 {}
N 360 -110 380 -110 {}
N 360 -290 700 -290 {}
N 700 -290 700 110 {}
N 700 110 660 110 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -110 0 0 {name=MP9n l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l172 lab=vdd}
N 620 -80 620 -40 {}
N 620 -40 620 80 {}
C {devices/lab_wire.sym} 620 20 0 1 {name=w6 lab=rn}
N 620 -40 540 -40 {}
N 540 -40 540 -110 {}
N 540 -110 580 -110 {}
N 540 -110 540 -250 {}
N 540 -250 300 -250 {}
N 300 -250 300 -110 {}
N 300 -110 260 -110 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 110 0 1 {name=MN10n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 0 {name=l164 lab=vss}
T {half of MN1n} 720 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 1 {name=MN10Fn l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 660 200 0 1 {name=l169 lab=pdb}
T {half of MN5F, cuts the leg in power-down} 720 190 0 0 0.2 0.2 {}
N 620 140 620 170 {}
C {devices/lab_wire.sym} 620 155 0 0 {name=w7 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -110 0 0 {name=MP2n l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -140 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1120 -110 0 1 {name=l28 lab=vdd}
T {fanout about 3} 1060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 110 0 0 {name=MN2n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l32 lab=vss}
N 1120 -80 1120 0 {}
N 1120 0 1120 80 {}
N 1080 -110 1060 -110 {}
N 1060 -110 1060 0 {}
N 1060 0 1060 110 {}
N 1060 110 1080 110 {}
N 1120 0 1200 0 {}
N 1200 0 1300 0 {}
N 1300 0 1360 0 {}
C {devices/lab_wire.sym} 1160 0 0 0 {name=w8 lab=bn}
C {sg13g2_pr/cap_cpara.sym} 1200 60 0 0 {name=C2n model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1200 90 0 1 {name=l53 lab=vss}
T {wire} 1180 120 0 0 0.2 0.2 {}
N 1200 0 1200 30 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MP3Sn l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l37 lab=pd}
T {NOR2 pd leg} 1440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -110 0 0 {name=MP3n l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -110 0 1 {name=l40 lab=vdd}
T {rise 61 ps (tt), 82 ps (ss_cold) into the switch gate} 1440 -130 0 0 0.2 0.2 {}
N 1420 -170 1420 -140 {}
C {devices/lab_wire.sym} 1420 -155 0 1 {name=w9 lab=cn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 110 0 0 {name=MN3n l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 140 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l44 lab=vss}
T {fall 55 ps (tt)} 1380 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 110 0 1 {name=MN3Sn l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1540 110 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1580 110 0 1 {name=l49 lab=pd}
T {holds the driver input low in power-down} 1500 170 0 0 0.2 0.2 {}
N 1380 -110 1360 -110 {}
N 1360 -110 1360 0 {}
N 1360 0 1360 110 {}
N 1360 110 1380 110 {}
N 1420 -80 1420 0 {}
N 1420 0 1420 80 {}
N 1420 0 1540 0 {}
N 1540 0 1540 80 {}
N 1540 0 1700 0 {}
T {rxd tap} 1780 -380 0 0 0.3 0.3 {}
N 1300 0 1300 -290 {}
N 1300 -290 1760 -290 {}
N 1760 -290 1760 -110 {}
N 1760 -110 1780 -110 {}
N 1760 -110 1760 0 {}
N 1760 0 1760 110 {}
N 1760 110 1780 110 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -110 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -140 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1820 -110 0 1 {name=l100 lab=vdd}
T {rxd buffer for 20 fF} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 110 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 140 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1820 110 0 1 {name=l104 lab=vss}
N 1820 -80 1820 0 {}
N 1820 0 1820 80 {}
N 1820 0 1900 0 {}
T {negative path: op2 to dn} -200 420 0 0 0.4 0.4 {}
N -300 800 -40 800 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1Hp l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l57 lab=vss}
T {always-on header, matches MP5H} -200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 690 0 0 {name=MP1p l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l60 lab=vdd}
T {matches MP1n} -200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 910 0 0 {name=MN1p l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 1 {name=l64 lab=vss}
T {matches MN5} -200 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN1Fp l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l69 lab=vdd}
T {always-on footer, matches MN5F} -200 1040 0 0 0.2 0.2 {}
N 20 630 20 660 {}
C {devices/lab_wire.sym} 20 645 0 1 {name=w10 lab=hp}
N 20 720 20 800 {}
N 20 800 20 880 {}
N 20 940 20 970 {}
C {devices/lab_wire.sym} 20 955 0 1 {name=w11 lab=fp}
N -20 690 -40 690 {}
N -40 690 -40 800 {}
N -40 800 -40 910 {}
N -40 910 -20 910 {}
N 20 800 120 800 {}
N 120 800 220 800 {}
C {devices/lab_wire.sym} 70 800 0 0 {name=w12 lab=ap}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 690 0 1 {name=MP10p l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 660 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 220 690 0 0 {name=l208 lab=vdd}
T {matches MP10n} 160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 910 0 1 {name=MN9p l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 940 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 220 910 0 0 {name=l192 lab=vss}
T {matches MN9n} 160 960 0 0 0.2 0.2 {}
N 220 720 220 800 {}
N 220 800 220 880 {}
N 120 800 120 1090 {}
N 120 1090 160 1090 {}
N 160 1090 1000 1090 {}
N 1000 1090 1000 800 {}
N 1000 800 1060 800 {}
C {sg13g2_pr/cap_cpara.sym} 160 1120 0 0 {name=C1p model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 160 1150 0 1 {name=l95 lab=vss}
T {wire} 180 1120 0 0 0.2 0.2 {}
T {cross legs: on2 into ap} 380 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP8Hp l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l181 lab=pd}
T {matches MP8Hn} 440 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 690 0 0 {name=MP8p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 1 {name=l184 lab=vdd}
T {matches MP8n} 440 670 0 0 0.2 0.2 {}
N 420 630 420 660 {}
C {devices/lab_wire.sym} 420 645 0 1 {name=w13 lab=gp}
N 420 720 420 840 {}
N 420 840 420 880 {}
C {devices/lab_wire.sym} 420 800 0 1 {name=w14 lab=qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 910 0 0 {name=MN8p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 940 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 420 910 0 1 {name=l188 lab=vss}
N 420 840 340 840 {}
N 340 840 340 910 {}
N 340 910 380 910 {}
N 340 910 260 910 {}
N -340 510 360 510 {}
N 360 510 360 690 {}
N 360 690 380 690 {}
N 360 510 700 510 {}
N 700 510 700 910 {}
N 700 910 660 910 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 690 0 0 {name=MP9p l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 660 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 620 690 0 1 {name=l204 lab=vdd}
N 620 720 620 760 {}
N 620 760 620 880 {}
C {devices/lab_wire.sym} 620 820 0 1 {name=w15 lab=rp}
N 620 760 540 760 {}
N 540 760 540 690 {}
N 540 690 580 690 {}
N 540 690 540 550 {}
N 540 550 300 550 {}
N 300 550 300 690 {}
N 300 690 260 690 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 910 0 1 {name=MN10p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 0 {name=l196 lab=vss}
T {matches MN10n} 720 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1000 0 1 {name=MN10Fp l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 660 1000 0 1 {name=l201 lab=pdb}
T {matches MN10Fn} 720 990 0 0 0.2 0.2 {}
N 620 940 620 970 {}
C {devices/lab_wire.sym} 620 955 0 0 {name=w16 lab=ep}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 690 0 0 {name=MP2p l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 660 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l72 lab=vdd}
T {matches MP2n} 1060 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 910 0 0 {name=MN2p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 940 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1120 910 0 1 {name=l76 lab=vss}
N 1120 720 1120 800 {}
N 1120 800 1120 880 {}
N 1080 690 1060 690 {}
N 1060 690 1060 800 {}
N 1060 800 1060 910 {}
N 1060 910 1080 910 {}
N 1120 800 1200 800 {}
N 1200 800 1300 800 {}
N 1300 800 1360 800 {}
C {devices/lab_wire.sym} 1160 800 0 0 {name=w17 lab=bp}
C {sg13g2_pr/cap_cpara.sym} 1200 860 0 0 {name=C2p model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 1200 890 0 1 {name=l97 lab=vss}
T {wire} 1180 920 0 0 0.2 0.2 {}
N 1200 800 1200 830 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MP3Sp l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l81 lab=pd}
T {NOR2 pd leg} 1440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 690 0 0 {name=MP3p l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 690 0 1 {name=l84 lab=vdd}
T {matches MP3n} 1440 670 0 0 0.2 0.2 {}
N 1420 630 1420 660 {}
C {devices/lab_wire.sym} 1420 645 0 1 {name=w18 lab=cp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 910 0 0 {name=MN3p l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 940 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 910 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 910 0 1 {name=MN3Sp l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 940 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1540 910 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1580 910 0 1 {name=l93 lab=pd}
T {holds the driver input low in power-down} 1500 970 0 0 0.2 0.2 {}
N 1380 690 1360 690 {}
N 1360 690 1360 800 {}
N 1360 800 1360 910 {}
N 1360 910 1380 910 {}
N 1420 720 1420 800 {}
N 1420 800 1420 880 {}
N 1420 800 1540 800 {}
N 1540 800 1540 880 {}
N 1540 800 1700 800 {}
T {rxd dummy} 1780 420 0 0 0.3 0.3 {}
N 1300 800 1300 510 {}
N 1300 510 1760 510 {}
N 1760 510 1760 690 {}
N 1760 690 1780 690 {}
N 1760 690 1760 800 {}
N 1760 800 1760 910 {}
N 1760 910 1780 910 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 690 0 0 {name=MP4D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 660 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1820 690 0 1 {name=l108 lab=vdd}
T {dummy, same load on bp as on bn} 1840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 910 0 0 {name=MN4D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 940 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1820 910 0 1 {name=l112 lab=vss}
N 1820 720 1820 800 {}
N 1820 800 1820 880 {}
N 1820 800 1900 800 {}
N 1900 800 1900 830 {}
C {devices/lab_wire.sym} 1860 800 0 0 {name=w19 lab=rxdummy}
C {sg13g2_pr/cap_cmim.sym} 1900 860 0 0 {name=C4D model=cap_cmim w=3.65u l=3.65u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 890 0 1 {name=l115 lab=vss}
T {20 fF, copies the rxd load} 1920 850 0 0 0.2 0.2 {}
T {local pdb} -200 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1490 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1460 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1710 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l142 lab=vss}
N 20 1520 20 1600 {}
N 20 1600 20 1680 {}
N -20 1490 -40 1490 {}
N -40 1490 -40 1600 {}
N -40 1600 -40 1710 {}
N -40 1710 -20 1710 {}
C {devices/lab_pin.sym} -40 1600 0 0 {name=l139 lab=pd}
N 20 1600 100 1600 {}
C {devices/lab_pin.sym} 100 1600 0 1 {name=l137 lab=pdb}
T {threshold replica} 300 1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MP5H l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l119 lab=pd}
T {header, off in power-down} 440 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1490 0 0 {name=MP5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l122 lab=vdd}
T {input tied to output: vm} 440 1470 0 0 0.2 0.2 {}
N 420 1430 420 1460 {}
C {devices/lab_wire.sym} 420 1445 0 1 {name=w20 lab=hr}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1710 0 0 {name=MN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN5F l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l131 lab=pdb}
T {footer, off in power-down} 440 1790 0 0 0.2 0.2 {}
N 420 1740 420 1770 {}
C {devices/lab_wire.sym} 420 1755 0 1 {name=w21 lab=fr}
N 420 1520 420 1600 {}
N 420 1600 420 1680 {}
N 380 1490 360 1490 {}
N 360 1490 360 1600 {}
N 360 1600 360 1710 {}
N 360 1710 380 1710 {}
N 360 1600 420 1600 {}
N 420 1600 620 1600 {}
N 620 1600 620 1680 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1710 0 0 {name=MN5C l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1740 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 620 1710 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 580 1710 0 0 {name=l135 lab=pd}
T {holds vm at vss in power-down} 560 1770 0 0 0.2 0.2 {}
N 620 1600 720 1600 {}
N 720 1600 720 1630 {}
C {sg13g2_pr/cap_cpara.sym} 720 1660 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 1690 0 1 {name=l145 lab=vss}
T {wire to the servo} 740 1660 0 0 0.2 0.2 {}
N 720 1600 800 1600 {}
