v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outp, outn high 1.02 (ss_cold) < 1.13 (tt) < 1.24 V (ff_hot), low 0.12 to 0.16 V below high} -160 -480 0 0 0.3 0.3 {}
T {tail 0.31 (ss_cold) < 0.46 (tt) < 0.61 V (ff_hot), tail current 4.7 < 5.5 < 6.3 mA} -160 -450 0 0 0.3 0.3 {}
T {dp and dn are rail to rail; both low in power-down with vbd at vss} -160 -420 0 0 0.3 0.3 {}
N -120 -200 480 -200 {}
N -120 300 480 300 {}
C {devices/ipin.sym} 60 0 0 0 {name=p1 lab=dp}
C {devices/ipin.sym} 60 50 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 60 140 0 0 {name=p3 lab=vbd}
C {devices/opin.sym} 760 -45 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 760 -65 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -120 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -120 300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rsil.sym} 220 -110 0 0 {name=R3 w=2u l=13.07u model=rsil body=vss spiceprefix=X b=0 m=1}
T {50 ohm back-termination} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 -110 0 1 {name=R2 w=2u l=13.07u model=rsil body=vss spiceprefix=X b=0 m=1}
T {50 ohm back-termination} 440 -130 0 0 0.2 0.2 {}
N 220 -200 220 -140 {}
N 420 -200 420 -140 {}
N 220 -80 220 -30 {}
N 420 -80 420 -30 {}
N 220 -65 320 -65 {}
N 320 -65 760 -65 {}
N 420 -45 680 -45 {}
N 680 -45 760 -45 {}
C {sg13g2_pr/cap_cpara.sym} 320 -35 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 -5 0 1 {name=p31 lab=vss}
T {wire to the pad} 300 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 -15 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 680 15 0 1 {name=p29 lab=vss}
T {wire to the pad} 700 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=p17 lab=vss}
T {switch, dp high pulls outn down; Vgs 0.78 V at ss_cold leaves the tail 0.1 V above Vdsat; gate about 0.15 pF} -160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 1 {name=M3 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=p21 lab=vss}
T {switch, matches M2} 540 10 0 0 0.2 0.2 {}
N 60 0 180 0 {}
N 60 50 520 50 {}
N 520 50 520 0 {}
N 520 0 460 0 {}
N 220 30 220 80 {}
N 420 30 420 80 {}
N 220 80 320 80 {}
N 320 80 380 80 {}
N 380 80 420 80 {}
C {devices/lab_wire.sym} 260 80 0 0 {name=l1 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=M1 l=0.5u w=550u ng=110 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 140 0 1 {name=p11 lab=vss}
T {tail 5.5 mA, 55 x the reference density; gate about 2.3 pF} 60 180 0 0 0.2 0.2 {}
N 320 80 320 110 {}
N 60 140 280 140 {}
C {sg13g2_pr/cap_cpara.sym} 380 140 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 1 {name=p27 lab=vss}
T {tail node wiring across the switch pair} 400 120 0 0 0.2 0.2 {}
N 380 80 380 110 {}
C {sg13g2_pr/rsil.sym} 320 230 0 0 {name=R1 w=27.5u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
T {9.1 ohm, 50 mV at 5.5 mA} 340 220 0 0 0.2 0.2 {}
N 320 170 320 200 {}
C {devices/lab_wire.sym} 320 185 0 1 {name=l2 lab=stail}
N 320 260 320 300 {}
