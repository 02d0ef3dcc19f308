v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pdin 0.2 < 0.25 V < 0.3 V, held by the preamplifier} -100 -560 0 0 0.3 0.3 {}
T {steer 0.2 V while data is high, 0.45 V while data is low (tt)} -100 -530 0 0 0.3 0.3 {}
T {gsink equals nbias while tm is high and pd is low, otherwise vss} -100 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 1920 -150 0 0 {name=p1 lab=pdin}
C {devices/ipin.sym} -100 -220 0 0 {name=p2 lab=tm}
C {devices/ipin.sym} 700 0 0 0 {name=p3 lab=tdata}
C {devices/ipin.sym} 1960 -60 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -100 -180 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -100 -300 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -100 300 0 0 {name=p7 lab=vss}
N -100 -300 2240 -300 {}
N -100 300 2240 300 {}
T {pdb inverter} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=p43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 1 {name=p47 lab=vss}
N 20 -300 20 -130 {}
N 20 -70 20 0 {}
N 20 0 20 70 {}
N 20 130 20 300 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 0 {}
N -40 0 -40 100 {}
N -40 100 -20 100 {}
C {devices/lab_pin.sym} -40 0 0 0 {name=p41 lab=pd}
N 20 0 100 0 {}
C {devices/lab_pin.sym} 100 0 0 1 {name=p42 lab=pdb}
T {enb = not (tm and pdb)} 220 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -100 0 1 {name=p51 lab=vdd}
C {devices/lab_pin.sym} 230 -100 0 0 {name=p49 lab=tm}
C {sg13g2_pr/sg13_lv_pmos.sym} 390 -100 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 370 -100 0 0 {name=p55 lab=vdd}
C {devices/lab_pin.sym} 410 -100 0 1 {name=p53 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 60 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 60 0 1 {name=p59 lab=vss}
C {devices/lab_pin.sym} 230 60 0 0 {name=p57 lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 140 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 140 0 1 {name=p63 lab=vss}
C {devices/lab_pin.sym} 230 140 0 0 {name=p61 lab=pdb}
N 270 -300 270 -130 {}
N 370 -300 370 -130 {}
N 270 -70 270 -40 {}
N 270 -40 370 -40 {}
N 370 -40 370 -70 {}
N 270 -40 270 30 {}
N 270 90 270 110 {}
C {devices/lab_wire.sym} 270 100 0 1 {name=w1 lab=nand1}
N 270 170 270 300 {}
N 370 -40 450 -40 {}
C {devices/lab_pin.sym} 450 -40 0 1 {name=p50 lab=enb}
T {en inverter} 520 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -100 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -100 0 1 {name=p67 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 100 0 1 {name=p71 lab=vss}
N 570 -300 570 -130 {}
N 570 -70 570 0 {}
N 570 0 570 70 {}
N 570 130 570 300 {}
N 530 -100 510 -100 {}
N 510 -100 510 0 {}
N 510 0 510 100 {}
N 510 100 530 100 {}
C {devices/lab_pin.sym} 510 0 0 0 {name=p65 lab=enb}
N 570 0 650 0 {}
C {devices/lab_pin.sym} 650 0 0 1 {name=p66 lab=en}
T {datab = not (tdata and en)} 770 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -100 0 1 {name=p75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -100 0 1 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -100 0 0 {name=p79 lab=vdd}
C {devices/lab_pin.sym} 960 -100 0 1 {name=p77 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 60 0 1 {name=p83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 140 0 1 {name=p87 lab=vss}
C {devices/lab_pin.sym} 780 140 0 0 {name=p85 lab=en}
N 700 0 760 0 {}
N 760 -100 760 0 {}
N 760 0 760 60 {}
N 760 -100 780 -100 {}
N 760 60 780 60 {}
N 820 -300 820 -130 {}
N 920 -300 920 -130 {}
N 820 -70 820 -40 {}
N 820 -40 920 -40 {}
N 920 -40 920 -70 {}
N 820 -40 820 30 {}
N 820 90 820 110 {}
C {devices/lab_wire.sym} 820 100 0 1 {name=w2 lab=nand2}
N 820 170 820 300 {}
N 920 -40 1040 -40 {}
N 1040 -40 1040 0 {}
N 1040 0 1060 0 {}
N 1040 -40 1040 -200 {}
N 1040 -200 1660 -200 {}
N 1660 -200 1660 0 {}
N 1660 0 1620 0 {}
C {devices/lab_wire.sym} 1300 -200 0 0 {name=w3 lab=datab}
T {data inverter, kept small for 30 ps edges and little feedthrough} 1000 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=p91 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 100 0 1 {name=p95 lab=vss}
N 1120 -300 1120 -130 {}
N 1120 -70 1120 0 {}
N 1120 0 1120 70 {}
N 1120 130 1120 300 {}
N 1080 -100 1060 -100 {}
N 1060 -100 1060 0 {}
N 1060 0 1060 100 {}
N 1060 100 1080 100 {}
N 1120 0 1380 0 {}
C {devices/lab_wire.sym} 1250 0 0 0 {name=w4 lab=data}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 0 0 1 {name=p23 lab=vss}
T {steers 50 uA into pdin, 50 mV drop at ss_cold} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 1 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p27 lab=vss}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=p24 lab=vdd}
T {dump side, holds steer near 0.45 V so that M3 turns on without a reverse spike} 1600 -110 0 0 0.2 0.2 {}
N 1420 -30 1420 -150 {}
N 1420 -150 1800 -150 {}
N 1800 -150 1860 -150 {}
N 1860 -150 1920 -150 {}
N 1800 -150 1800 30 {}
N 1420 30 1420 80 {}
N 1580 30 1580 80 {}
N 1420 80 1500 80 {}
N 1500 80 1540 80 {}
N 1540 80 1580 80 {}
C {devices/lab_wire.sym} 1460 80 0 0 {name=w5 lab=steer}
C {sg13g2_pr/cap_cpara.sym} 1860 -90 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1860 -60 0 1 {name=p97 lab=vss}
T {wire to the preamplifier input} 1880 -110 0 0 0.2 0.2 {}
N 1860 -150 1860 -120 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 140 0 0 {name=M2 l=0.5u w=5.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 140 0 1 {name=p17 lab=vss}
C {devices/lab_pin.sym} 1460 140 0 0 {name=p15 lab=gsink}
T {50 uA sink, same density as M1} 1300 180 0 0 0.2 0.2 {}
N 1500 80 1500 110 {}
N 1500 170 1500 200 {}
C {devices/lab_wire.sym} 1500 185 0 1 {name=w6 lab=s50}
C {sg13g2_pr/rsil.sym} 1500 230 0 0 {name=R2 w=0.5u l=61u model=rsil body=vss spiceprefix=X b=0 m=1}
T {0.87 kohm} 1520 220 0 0 0.2 0.2 {}
N 1500 260 1500 300 {}
C {sg13g2_pr/cap_cpara.sym} 1540 140 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1540 170 0 1 {name=p99 lab=vss}
T {wire between M2, M3, M4} 1560 110 0 0 0.2 0.2 {}
N 1540 80 1540 110 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 60 0 0 {name=M1 l=0.5u w=3.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 60 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 1760 60 0 0 {name=p9 lab=gsink}
T {30 uA sink, 14 % above the nbias density because it runs at Vds 0.2 V} 1700 250 0 0 0.2 0.2 {}
N 1800 90 1800 120 {}
C {devices/lab_wire.sym} 1800 105 0 1 {name=w7 lab=s30}
C {sg13g2_pr/rsil.sym} 1800 150 0 0 {name=R1 w=0.5u l=100.9u model=rsil body=vss spiceprefix=X b=0 m=1}
T {1.44 kohm} 1820 140 0 0 0.2 0.2 {}
N 1800 180 1800 300 {}
T {sink gate switch} 1960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 0 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 1980 0 0 0 {name=p29 lab=en}
T {passes nbias to the sink gates while enabled} 1960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 0 0 1 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 0 0 0 {name=p35 lab=vdd}
C {devices/lab_pin.sym} 2160 0 0 1 {name=p33 lab=enb}
T {PMOS half of the pass gate, M5 alone is near its threshold at ss_cold} 2060 -190 0 0 0.2 0.2 {}
N 1960 -60 2020 -60 {}
N 2020 -60 2120 -60 {}
N 2020 -60 2020 -30 {}
N 2120 -60 2120 -30 {}
N 2020 30 2020 60 {}
N 2020 60 2120 60 {}
N 2120 30 2120 60 {}
N 2120 60 2200 60 {}
N 2200 60 2260 60 {}
N 2120 60 2120 110 {}
C {devices/lab_pin.sym} 2260 60 0 1 {name=p30 lab=gsink}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 140 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 140 0 1 {name=p39 lab=vss}
C {devices/lab_pin.sym} 2080 140 0 0 {name=p37 lab=enb}
T {sink gates to vss when off} 2140 170 0 0 0.2 0.2 {}
N 2120 170 2120 300 {}
C {sg13g2_pr/cap_cpara.sym} 2200 90 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2200 120 0 1 {name=p101 lab=vss}
T {wire to the sink gates} 2220 100 0 0 0.2 0.2 {}
