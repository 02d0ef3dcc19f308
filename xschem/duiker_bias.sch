v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nbias 0.43 (ff_hot) < 0.49 (tt) < 0.55 V (ss_cold)} -40 -620 0 0 0.3 0.3 {}
T {vbd 0.45 (ff_hot) < 0.50 (tt) < 0.55 V (ss_cold)} -40 -580 0 0 0.3 0.3 {}
T {vpg 0.40 (ss_cold) < 0.56 (tt) < 0.74 V (ff_hot); M2 sees this as Vds, so vbd runs 7 % low at ss_cold and 10 % high at ff_hot} -40 -540 0 0 0.3 0.3 {}
N -40 -420 2400 -420 {}
N -40 200 2400 200 {}
N -40 -200 610 -200 {}
N 100 -30 100 -200 {}
N 60 0 40 0 {}
N 40 0 40 -100 {}
N 40 -100 100 -100 {}
N 100 30 100 60 {}
N 100 120 100 200 {}
N 480 -30 480 -200 {}
N 480 30 480 200 {}
N 670 -200 720 -200 {}
N 720 -200 720 0 {}
N 720 0 780 0 {}
N 720 0 720 80 {}
N 820 30 820 60 {}
N 820 120 820 200 {}
N 820 -30 820 -310 {}
N 820 -370 820 -420 {}
N 660 -370 660 -420 {}
N 660 -310 660 -280 {}
N 660 -280 820 -280 {}
N 860 -340 980 -340 {}
N 820 -250 960 -250 {}
N 960 -250 960 -340 {}
N 820 -200 880 -200 {}
N 1020 -370 1020 -420 {}
N 1020 -310 1020 -30 {}
N 1060 0 1080 0 {}
N 1080 0 1080 -80 {}
N 1080 -80 1020 -80 {}
N 1020 30 1020 60 {}
N 1020 120 1020 200 {}
N 1020 -120 1360 -120 {}
N 1360 -120 1480 -120 {}
N 1480 -120 1560 -120 {}
N 1360 -30 1360 -120 {}
N 1360 30 1360 200 {}
N 1880 -30 1880 -120 {}
N 1880 -120 1960 -120 {}
N 1880 30 1880 60 {}
N 1880 120 1880 200 {}
N 2400 -370 2400 -420 {}
N 2400 -310 2400 -250 {}
N 2400 -280 2480 -280 {}
N 2360 -340 2340 -340 {}
N 2340 -340 2340 -220 {}
N 2340 -220 2360 -220 {}
N 2280 -280 2340 -280 {}
N 2400 -190 2400 200 {}
C {devices/ipin.sym} -40 -200 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 2280 -280 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 720 80 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} 1560 -120 0 0 {name=p4 lab=vbd}
C {devices/opin.sym} 1960 -120 0 0 {name=p5 lab=iwake}
C {devices/iopin.sym} -40 -420 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -40 200 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=M1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 0 0 1 {name=p11 lab=vss}
C {devices/lab_wire.sym} 100 50 0 0 {name=p10 lab=sref}
T {reference diode 100 uA, 5 um fingers} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 90 0 0 {name=R1 w=0.5u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
T {490 ohm, 49 mV at 100 uA} 130 85 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 640 -200 3 0 {name=R2 w=1u l=1u model=rsil body=vss spiceprefix=X b=0 m=1}
T {link to the nbias line, no DC current} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 0 0 1 {name=p19 lab=vss}
C {devices/lab_wire.sym} 820 50 0 0 {name=p18 lab=scopy}
T {copy 200 uA into the PMOS diode} 835 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 820 90 0 0 {name=R3 w=1u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
T {R1 / 2} 850 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -340 0 1 {name=M3 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -340 0 0 {name=p25 lab=vdd}
C {devices/lab_wire.sym} 820 -140 0 0 {name=p24 lab=vpg}
T {PMOS diode 200 uA} 830 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -340 0 0 {name=M4 l=0.5u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -340 0 1 {name=p29 lab=vdd}
T {3 x M3, 600 uA into the vbd diode} 1060 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 1 {name=M5 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=p33 lab=vss}
C {devices/lab_wire.sym} 1020 50 0 0 {name=p32 lab=sdrv}
T {vbd diode 600 uA, density of M1} 1100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1020 90 0 0 {name=R4 w=3u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
T {R1 / 6} 1050 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 0 0 0 {name=M6 l=4.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 0 0 0 {name=p37 lab=nbias}
C {devices/lab_pin.sym} 1880 0 0 1 {name=p39 lab=vss}
C {devices/lab_wire.sym} 1880 50 0 0 {name=p38 lab=swake}
T {2 uA sink; long L because a 0.2 um wide copy spreads 25 % over corners} 1920 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1880 90 0 0 {name=R5 w=0.5u l=1720u model=rsil body=vss spiceprefix=X b=0 m=1}
T {24.5 kohm, R1 x 50} 1910 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -340 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -340 0 1 {name=p45 lab=vdd}
T {pdb inverter} 2440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -220 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 2480 -280 0 1 {name=p46 lab=pdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 0 0 0 {name=p51 lab=pd}
C {devices/lab_pin.sym} 480 0 0 1 {name=p53 lab=vss}
T {nbias to vss in power-down} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -340 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -340 0 0 {name=p55 lab=pdb}
C {devices/lab_pin.sym} 660 -340 0 1 {name=p57 lab=vdd}
T {vpg to vdd in power-down} 460 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 0 0 0 {name=p59 lab=pd}
C {devices/lab_pin.sym} 1360 0 0 1 {name=p61 lab=vss}
T {vbd to vss in power-down, discharges the 2.5 pF tail gate in 1 ns} 1400 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -170 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 -140 0 1 {name=p63 lab=vss}
T {wire to M4} 900 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 -90 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=p65 lab=vss}
T {wire to M5 and the output} 1500 -100 0 0 0.2 0.2 {}
