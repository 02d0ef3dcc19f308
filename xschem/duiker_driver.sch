v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=vbd}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=550u ng=110 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p8 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=p9 lab=vbd}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=stail}
C {devices/lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
T {tail 5.5 mA, 55 x the reference density; gate about 2.3 pF} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 0 0 0 {name=R1 w=27.5u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=p12 lab=stail}
C {devices/lab_pin.sym} 360 30 0 1 {name=p13 lab=vss}
T {9.1 ohm, 50 mV at 5.5 mA} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=p14 lab=outn}
C {devices/lab_pin.sym} 700 0 0 0 {name=p15 lab=dp}
C {devices/lab_pin.sym} 740 30 0 1 {name=p16 lab=tail}
C {devices/lab_pin.sym} 740 0 0 1 {name=p17 lab=vss}
T {switch, dp high pulls outn down; Vgs 0.78 V at ss_cold leaves the tail 0.1 V above Vdsat; gate about 0.15 pF} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=p18 lab=outp}
C {devices/lab_pin.sym} 1060 0 0 0 {name=p19 lab=dn}
C {devices/lab_pin.sym} 1100 30 0 1 {name=p20 lab=tail}
C {devices/lab_pin.sym} 1100 0 0 1 {name=p21 lab=vss}
T {switch, matches M2} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1440 0 0 0 {name=R2 w=2u l=13.07u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1440 -30 0 1 {name=p22 lab=vdd}
C {devices/lab_pin.sym} 1440 30 0 1 {name=p23 lab=outp}
T {50 ohm back-termination} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1800 0 0 0 {name=R3 w=2u l=13.07u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=p24 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 1 {name=p25 lab=outn}
T {50 ohm back-termination} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=p26 lab=tail}
C {devices/lab_pin.sym} 0 290 0 1 {name=p27 lab=vss}
T {tail node wiring across the switch pair} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 260 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 360 230 0 1 {name=p28 lab=outp}
C {devices/lab_pin.sym} 360 290 0 1 {name=p29 lab=vss}
T {wire to the pad} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 260 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=p30 lab=outn}
C {devices/lab_pin.sym} 720 290 0 1 {name=p31 lab=vss}
T {wire to the pad} 660 320 0 0 0.2 0.2 {}
T {outp, outn high 1.02 (ss_cold) < 1.13 (tt) < 1.24 V (ff_hot), low 0.12 to 0.16 V below high} -400 -900 0 0 0.3 0.3 {}
T {tail 0.31 (ss_cold) < 0.46 (tt) < 0.61 V (ff_hot), tail current 4.7 < 5.5 < 6.3 mA} -400 -860 0 0 0.3 0.3 {}
T {dp and dn are rail to rail; both low in power-down with vbd at vss} -400 -820 0 0 0.3 0.3 {}
