v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duiker_preamp: common-gate input, cascode, sink, bleed and R_T} -300 -800 0 0 0.4 0.4 {}
T {at 55 uA (ss_cold < tt < ff_hot): pdin 0.21 < 0.25 < 0.27 V, vpre 0.88 < 0.99 < 1.11 V, vx 0.43 < 0.60 < 0.77 V; M1C carries 57 < 73 < 91 uA plus the light} -300 -760 0 0 0.25 0.25 {}
T {vcg 0.84 < 0.80 < 0.72 V, vsn 0.54 < 0.47 < 0.39 V, vbp 0.28 < 0.45 < 0.63 V, vcg2 = vdd - 10 mV} -300 -735 0 0 0.25 0.25 {}
T {Z_T 64.2 > 63.4 > 62.5 dBohm, f3dB 1.27 < 1.32 < 1.38 GHz with 200 fF photodiode and the post-amplifier on vpre; vpre within 2 mV 8 to 9.5 ns after pd falls with the LPF capacitor off vpre} -300 -710 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 0 0 0 {name=p0 lab=pdin}
C {devices/opin.sym} 1100 -370 0 0 {name=p1 lab=vpre}
C {devices/ipin.sym} 1440 -170 0 0 {name=p2 lab=nbias}
C {devices/ipin.sym} 5400 -280 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -300 -500 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 300 0 0 {name=p5 lab=vss}
N -300 -500 5520 -500 {}
N -300 300 5520 300 {}
T {signal path} -300 -600 0 0 0.3 0.3 {}
N -300 0 -200 0 {}
N -200 0 120 0 {}
N 120 0 620 0 {}
N 120 0 120 30 {}
N 120 90 120 300 {}
N 620 -500 620 -460 {}
N 620 -400 620 -370 {}
N 620 -370 620 -330 {}
N 620 -370 960 -370 {}
N 960 -370 1100 -370 {}
N 560 -300 580 -300 {}
N 620 -270 620 -160 {}
N 620 -160 620 -130 {}
N 620 -160 740 -160 {}
N 740 -160 860 -160 {}
N 860 -250 860 -220 {}
N 560 -100 580 -100 {}
N 620 -70 620 0 {}
N 620 0 620 70 {}
N 620 130 620 160 {}
N 620 220 620 300 {}
C {sg13g2_pr/rppd.sym} 620 -430 0 0 {name=RT w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R_T 1.6 kohm} 650 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M1C l=0.13u w=13.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l1 lab=vss}
T {cascode, 70 uA plus the light; even fingers share the drain on vpre} 70 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 530 -300 3 0 {name=RG2 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l2 lab=vcg2}
C {devices/lab_wire.sym} 570 -300 0 0 {name=l3 lab=vg2}
T {cascode gate resistor, peaks the cascode node} 300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 -340 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 -310 0 1 {name=l4 lab=vss}
T {R_T and cascode drain wiring} 980 -330 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 620 -220 0 0 {name=l5 lab=vx}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -190 0 0 {name=MB l=0.3u w=23u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 860 -190 0 1 {name=l7 lab=vdd}
T {bleed 230 uA = 23 fingers, Vsd about 0.5 V} 900 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 860 -280 0 0 {name=RB w=2u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 860 -310 0 1 {name=l8 lab=vdd}
C {devices/lab_wire.sym} 860 -235 0 0 {name=l9 lab=sb}
T {435 ohm, 100 mV} 890 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 -130 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l10 lab=vss}
T {cascode node wiring} 760 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M1 l=0.13u w=40.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l11 lab=vss}
T {common gate, 355 uA, 9 fingers} 660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 530 -100 3 0 {name=RG w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l12 lab=vcg}
C {devices/lab_wire.sym} 570 -100 0 0 {name=l13 lab=vg1}
T {gate resistor, makes the input inductive to extend the input pole} 130 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MS l=0.2u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l14 lab=vsn}
C {devices/lab_pin.sym} 620 100 0 1 {name=l15 lab=vss}
C {devices/lab_wire.sym} 620 145 0 0 {name=l16 lab=sn4}
T {sink 300 uA = 10/6 x MN3, 6 uA/um for headroom at pdin} 660 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 620 190 0 0 {name=RS w=10u l=47u model=rsil body=vss spiceprefix=X b=0 m=1}
T {33 ohm, RN3 x 6/10} 650 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=MDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 60 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 120 60 0 1 {name=l18 lab=vss}
T {holds pdin in pd, 0.3 um for low capacitance} 160 70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 30 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} -200 60 0 1 {name=l19 lab=vss}
T {input wiring inside the cell} -180 40 0 0 0.2 0.2 {}
T {bleed gate bias} 1240 -600 0 0 0.3 0.3 {}
N 1520 -500 1520 -460 {}
N 1520 -400 1520 -370 {}
N 1520 -280 1580 -280 {}
N 1580 -280 1580 -340 {}
N 1560 -340 1580 -340 {}
N 1520 -310 1520 -200 {}
N 1440 -170 1480 -170 {}
N 1520 -140 1520 -110 {}
N 1520 -50 1520 300 {}
N 1520 -240 1700 -240 {}
N 1700 -240 1780 -240 {}
N 1700 -270 1700 -240 {}
N 1700 -330 1700 -500 {}
C {sg13g2_pr/rppd.sym} 1520 -430 0 0 {name=RP0 w=2u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 1520 -385 0 0 {name=l20 lab=sp0}
T {1 kohm, 100 mV degeneration} 1340 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -340 0 1 {name=MP0 l=0.3u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=l21 lab=vdd}
C {devices/lab_wire.sym} 1520 -225 0 0 {name=l22 lab=vbp}
T {PMOS reference 100 uA, 10 fingers of 10 uA} 1245 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -170 0 0 {name=MN0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l23 lab=vss}
C {devices/lab_wire.sym} 1520 -125 0 0 {name=l24 lab=sn0}
T {nbias copy 100 uA, pulls vbp down in 3 ns at wake-up} 1560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1520 -80 0 0 {name=R0 w=0.5u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
T {500 ohm, as the nbias reference} 1550 -85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l25 lab=pdb}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l26 lab=vdd}
T {vbp to vdd in pd} 1720 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1780 -270 0 0 {name=CBP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 1 {name=l27 lab=vdd}
T {bleed gate decoupling 0.15 pF to vdd, small so that vbp settles fast} 1800 -275 0 0 0.2 0.2 {}
T {sink gate bias} 2240 -600 0 0 0.3 0.3 {}
N 2320 -500 2320 -460 {}
N 2320 -400 2320 -370 {}
N 2320 -310 2320 -230 {}
N 2320 -170 2320 -130 {}
N 2320 -70 2320 -30 {}
N 2320 30 2320 300 {}
N 2280 -100 2220 -100 {}
N 2220 -100 2220 -270 {}
N 2220 -270 2320 -270 {}
N 2320 -270 2840 -270 {}
N 2840 -270 2840 -150 {}
N 2840 -150 2840 -30 {}
N 2840 -270 2920 -270 {}
N 2840 -150 2920 -150 {}
N 2840 -30 2940 -30 {}
C {sg13g2_pr/rppd.sym} 2320 -430 0 0 {name=RP2 w=3.6u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 2320 -385 0 0 {name=l28 lab=sp2}
T {556 ohm, 100 mV} 2350 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -340 0 0 {name=MP2 l=0.3u w=18u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -340 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 2320 -340 0 1 {name=l30 lab=vdd}
T {sink reference feed 180 uA, keeps vsn low-impedance} 2360 -355 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2400 -270 0 0 {name=l31 lab=vsn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -200 0 0 {name=M1S l=0.13u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l32 lab=vcg}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l33 lab=vss}
C {devices/lab_wire.sym} 2320 -150 0 0 {name=l34 lab=dn3}
T {five M1 fingers on vcg: dn3 follows pdin over corners and while vcg settles} 2360 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=MN3 l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l35 lab=vss}
C {devices/lab_wire.sym} 2320 -50 0 0 {name=l36 lab=sn3}
T {sink reference 180 uA, its drain held at the pdin level by M1S} 2360 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2320 0 0 0 {name=RN3 w=6u l=47u model=rsil body=vss spiceprefix=X b=0 m=1}
T {55 ohm, 10 mV degeneration} 2350 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 -240 0 0 {name=CSN model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -210 0 1 {name=l37 lab=vss}
T {sink gate decoupling 0.86 pF; with CSNK 1.35 pF, worth 0.05 GHz of bandwidth} 2950 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2920 -120 0 0 {name=CSNK model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -90 0 1 {name=l38 lab=pdb}
T {0.49 pF to pdb: its rise at wake-up lifts vsn by 0.3 vdd, most of the way to its level} 2950 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 0 0 0 {name=MDS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l39 lab=pd}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l41 lab=vss}
T {sink gate to vss in pd} 2980 -25 0 0 0.2 0.2 {}
T {cascode gate bias} 3440 -600 0 0 0.3 0.3 {}
N 3520 -230 3520 -500 {}
N 3520 -170 3520 -130 {}
N 3520 -150 3600 -150 {}
N 3600 -150 3660 -150 {}
N 3520 -70 3520 -30 {}
N 3520 30 3520 300 {}
C {sg13g2_pr/rppd.sym} 3520 -200 0 0 {name=RD w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {100 ohm, vcg2 = vdd - 5 mV; a higher vx keeps M1 50 mV clear at ss_cold with 90 uA} 3550 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -120 0 0 {name=CG2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 -90 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 3660 -150 0 1 {name=l43 lab=vcg2}
T {vcg2 decoupling 0.29 pF} 3620 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -100 0 0 {name=MN5 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l44 lab=vsn}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l45 lab=vss}
C {devices/lab_wire.sym} 3520 -50 0 0 {name=l46 lab=sn5}
T {cascode gate drop current 30 uA} 3560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3520 0 0 0 {name=RN5 w=1u l=47u model=rsil body=vss spiceprefix=X b=0 m=1}
T {330 ohm, RN3 x 6} 3550 -5 0 0 0.2 0.2 {}
T {input gate bias} 4140 -600 0 0 0.3 0.3 {}
N 4220 -500 4220 -460 {}
N 4220 -400 4220 -370 {}
N 4220 -310 4220 -130 {}
N 4180 -100 4160 -100 {}
N 4160 -100 4160 -200 {}
N 4160 -200 4220 -200 {}
N 4220 -70 4220 -30 {}
N 4220 30 4220 300 {}
N 4220 -250 4820 -250 {}
N 4820 -250 4820 -130 {}
N 4820 -130 4820 -10 {}
N 4820 -250 4900 -250 {}
N 4820 -130 4900 -130 {}
N 4820 -10 4920 -10 {}
C {sg13g2_pr/rppd.sym} 4220 -430 0 0 {name=RP3 w=4u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 4220 -385 0 0 {name=l47 lab=sp3}
T {500 ohm, 100 mV} 4250 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -340 0 0 {name=MP3 l=0.3u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 -340 0 0 {name=l48 lab=vbp}
C {devices/lab_pin.sym} 4220 -340 0 1 {name=l49 lab=vdd}
T {vcg feed 200 uA; near triode at ss_cold, where it gives 160 uA} 4260 -355 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4300 -250 0 0 {name=l50 lab=vcg}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -100 0 0 {name=M1R l=0.13u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4220 -100 0 1 {name=l51 lab=vss}
C {devices/lab_wire.sym} 4220 -50 0 0 {name=l52 lab=vsr}
T {replica of five M1 fingers at 200 uA; 1.6 kohm source impedance sets the vcg time constant} 4260 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4220 0 0 0 {name=RSR w=3u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.4 kohm, puts the replica source at the pdin level} 4250 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 -220 0 0 {name=CG model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -190 0 1 {name=l53 lab=vss}
T {vcg decoupling 0.38 pF; with CGK 0.82 pF, worth 0.08 GHz of bandwidth} 4930 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4900 -100 0 0 {name=CGK model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -70 0 1 {name=l54 lab=pdb}
T {0.43 pF to pdb, lifts vcg by 0.45 vdd, below its level at every corner} 4930 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 20 0 0 {name=MDG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 20 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} 4920 20 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 4920 50 0 1 {name=l57 lab=vss}
T {vcg to vss in pd} 4960 -5 0 0 0.2 0.2 {}
T {power-down inverter} 5400 -600 0 0 0.3 0.3 {}
N 5520 -370 5520 -500 {}
N 5520 -310 5520 -250 {}
N 5520 -280 5600 -280 {}
N 5480 -340 5460 -340 {}
N 5460 -340 5460 -220 {}
N 5460 -220 5480 -220 {}
N 5400 -280 5460 -280 {}
N 5520 -190 5520 300 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5500 -340 0 0 {name=MPDB l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 -340 0 1 {name=l58 lab=vdd}
T {local pdb; lifts the two kick capacitors in about 1 ns, L = 0.2 um keeps its leakage in power-down} 5560 -375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 -220 0 0 {name=MNDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5520 -220 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 5600 -280 0 1 {name=l60 lab=pdb}
T {local pdb} 5560 -215 0 0 0.2 0.2 {}
