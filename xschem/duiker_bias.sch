v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=vbd}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=iwake}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p8 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=p9 lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=sref}
C {devices/lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
T {reference diode 100 uA, 5 um fingers} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 0 0 0 {name=R1 w=0.5u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=p12 lab=sref}
C {devices/lab_pin.sym} 360 30 0 1 {name=p13 lab=vss}
T {490 ohm, 49 mV at 100 uA} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 720 0 0 0 {name=R2 w=1u l=1u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=p14 lab=iref}
C {devices/lab_pin.sym} 720 30 0 1 {name=p15 lab=nbias}
T {link to the nbias line, no DC current} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=p16 lab=vpg}
C {devices/lab_pin.sym} 1060 0 0 0 {name=p17 lab=nbias}
C {devices/lab_pin.sym} 1100 30 0 1 {name=p18 lab=scopy}
C {devices/lab_pin.sym} 1100 0 0 1 {name=p19 lab=vss}
T {copy 200 uA into the PMOS diode} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1440 0 0 0 {name=R3 w=1u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=p20 lab=scopy}
C {devices/lab_pin.sym} 1440 30 0 1 {name=p21 lab=vss}
T {R1 / 2} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p23 lab=vpg}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p24 lab=vpg}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p25 lab=vdd}
T {PMOS diode 200 uA} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M4 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=p26 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=p27 lab=vpg}
C {devices/lab_pin.sym} 20 290 0 1 {name=p28 lab=vbd}
C {devices/lab_pin.sym} 20 260 0 1 {name=p29 lab=vdd}
T {3 x M3, 600 uA into the vbd diode} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M5 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 1 {name=p30 lab=vbd}
C {devices/lab_pin.sym} 340 260 0 0 {name=p31 lab=vbd}
C {devices/lab_pin.sym} 380 290 0 1 {name=p32 lab=sdrv}
C {devices/lab_pin.sym} 380 260 0 1 {name=p33 lab=vss}
T {vbd diode 600 uA, density of M1} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 720 260 0 0 {name=R4 w=3u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 720 230 0 1 {name=p34 lab=sdrv}
C {devices/lab_pin.sym} 720 290 0 1 {name=p35 lab=vss}
T {R1 / 6} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M6 l=4.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 1 {name=p36 lab=iwake}
C {devices/lab_pin.sym} 1060 260 0 0 {name=p37 lab=nbias}
C {devices/lab_pin.sym} 1100 290 0 1 {name=p38 lab=swake}
C {devices/lab_pin.sym} 1100 260 0 1 {name=p39 lab=vss}
T {2 uA sink; long L because a 0.2 um wide copy spreads 25 % over corners} 1020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1440 260 0 0 {name=R5 w=0.5u l=1720u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 230 0 1 {name=p40 lab=swake}
C {devices/lab_pin.sym} 1440 290 0 1 {name=p41 lab=vss}
T {24.5 kohm, R1 x 50} 1380 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=p42 lab=vdd}
C {devices/lab_pin.sym} 1780 260 0 0 {name=p43 lab=pd}
C {devices/lab_pin.sym} 1820 290 0 1 {name=p44 lab=pdb}
C {devices/lab_pin.sym} 1820 260 0 1 {name=p45 lab=vdd}
T {pdb inverter} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=p46 lab=pdb}
C {devices/lab_pin.sym} -20 520 0 0 {name=p47 lab=pd}
C {devices/lab_pin.sym} 20 550 0 1 {name=p48 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=p49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 1 {name=p50 lab=iref}
C {devices/lab_pin.sym} 340 520 0 0 {name=p51 lab=pd}
C {devices/lab_pin.sym} 380 550 0 1 {name=p52 lab=vss}
C {devices/lab_pin.sym} 380 520 0 1 {name=p53 lab=vss}
T {nbias to vss in power-down} 300 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 1 {name=p54 lab=vdd}
C {devices/lab_pin.sym} 700 520 0 0 {name=p55 lab=pdb}
C {devices/lab_pin.sym} 740 550 0 1 {name=p56 lab=vpg}
C {devices/lab_pin.sym} 740 520 0 1 {name=p57 lab=vdd}
T {vpg to vdd in power-down} 660 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=p58 lab=vbd}
C {devices/lab_pin.sym} 1060 520 0 0 {name=p59 lab=pd}
C {devices/lab_pin.sym} 1100 550 0 1 {name=p60 lab=vss}
C {devices/lab_pin.sym} 1100 520 0 1 {name=p61 lab=vss}
T {vbd to vss in power-down, discharges the 2.5 pF tail gate in 1 ns} 1020 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 520 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1440 490 0 1 {name=p62 lab=vpg}
C {devices/lab_pin.sym} 1440 550 0 1 {name=p63 lab=vss}
T {wire to M4} 1380 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 520 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1800 490 0 1 {name=p64 lab=vbd}
C {devices/lab_pin.sym} 1800 550 0 1 {name=p65 lab=vss}
T {wire to M5 and the output} 1740 580 0 0 0.2 0.2 {}
T {nbias 0.43 (ff_hot) < 0.49 (tt) < 0.55 V (ss_cold)} -400 -900 0 0 0.3 0.3 {}
T {vbd 0.45 (ff_hot) < 0.50 (tt) < 0.55 V (ss_cold)} -400 -860 0 0 0.3 0.3 {}
T {vpg 0.40 (ss_cold) < 0.56 (tt) < 0.74 V (ff_hot); M2 sees this as Vds, so vbd runs 7 % low at ss_cold and 10 % high at ff_hot} -400 -820 0 0 0.3 0.3 {}
