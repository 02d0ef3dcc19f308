v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p0 lab=pdin}
C {devices/opin.sym} -400 -380 0 0 {name=p1 lab=vpre}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=nbias}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} -400 -320 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p5 lab=vss}
T {duiker_preamp: common-gate input, cascode, sink, bleed and R_T} 0 -400 0 0 0.4 0.4 {}
T {at 55 uA (ss_cold < tt < ff_hot): pdin 0.21 < 0.25 < 0.27 V, vpre 0.88 < 0.99 < 1.11 V, vx 0.43 < 0.60 < 0.77 V; M1C carries 57 < 73 < 91 uA plus the light} 0 -360.0 0 0 0.25 0.25 {}
T {vcg 0.84 < 0.80 < 0.72 V, vsn 0.54 < 0.47 < 0.39 V, vbp 0.28 < 0.45 < 0.63 V, vcg2 = vdd - 10 mV} 0 -335.0 0 0 0.25 0.25 {}
T {Z_T 64.2 > 63.4 > 62.5 dBohm, f3dB 1.27 < 1.32 < 1.38 GHz with 200 fF photodiode and the post-amplifier on vpre; vpre within 2 mV 8 to 9.5 ns after pd falls with the LPF capacitor off vpre} 0 -310.0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPDB l=0.2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {local pdb; lifts the two kick capacitors in about 1 ns, L = 0.2 um keeps its leakage in power-down} -80 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=vss}
T {local pdb} 340 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MN0 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 lab=sn0}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=vss}
T {nbias copy 100 uA, pulls vbp down in 3 ns at wake-up} 760 248 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 200 0 0 {name=R0 w=0.5u l=34.4u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l13 lab=sn0}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l14 lab=vss}
T {500 ohm, as the nbias reference} 1180 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MP0 l=0.3u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l15 lab=sp0}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l18 lab=vdd}
T {PMOS reference 100 uA, 10 fingers of 10 uA} 1600 248 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RP0 w=2u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l20 lab=sp0}
T {1 kohm, 100 mV degeneration} 2020 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=MB l=0.3u w=23u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l21 lab=sb}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l23 lab=vx}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l24 lab=vdd}
T {bleed 230 uA = 23 fingers, Vsd about 0.5 V} 2440 248 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 200 0 0 {name=RB w=2u l=3.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2940 230 0 0 {name=l26 lab=sb}
T {435 ohm, 100 mV} 2860 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MP2 l=0.3u w=18u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l27 lab=sp2}
C {devices/lab_pin.sym} -20 540 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 20 570 0 1 {name=l29 lab=vsn}
C {devices/lab_pin.sym} 20 540 0 1 {name=l30 lab=vdd}
T {sink reference feed 180 uA, keeps vsn low-impedance} -80 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 540 0 0 {name=RP2 w=3.6u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 570 0 0 {name=l32 lab=sp2}
T {556 ohm, 100 mV} 340 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 540 0 0 {name=MP3 l=0.3u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 510 0 1 {name=l33 lab=sp3}
C {devices/lab_pin.sym} 820 540 0 0 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 860 570 0 1 {name=l35 lab=vcg}
C {devices/lab_pin.sym} 860 540 0 1 {name=l36 lab=vdd}
T {vcg feed 200 uA; near triode at ss_cold, where it gives 160 uA} 760 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 540 0 0 {name=RP3 w=4u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l38 lab=sp3}
T {500 ohm, 100 mV} 1180 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 540 0 0 {name=MN3 l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l39 lab=dn3}
C {devices/lab_pin.sym} 1660 540 0 0 {name=l40 lab=vsn}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l41 lab=sn3}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l42 lab=vss}
T {sink reference 180 uA, its drain held at the pdin level by M1S} 1600 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=M1S l=0.13u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l43 lab=vsn}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l44 lab=vcg}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l111 lab=dn3}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l112 lab=vss}
T {five M1 fingers on vcg: dn3 follows pdin over corners and while vcg settles} 2020 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2520 540 0 0 {name=RN3 w=6u l=47u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 510 0 0 {name=l45 lab=sn3}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l46 lab=vss}
T {55 ohm, 10 mV degeneration} 2440 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 540 0 0 {name=MS l=0.2u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l47 lab=pdin}
C {devices/lab_pin.sym} 2920 540 0 0 {name=l48 lab=vsn}
C {devices/lab_pin.sym} 2960 570 0 1 {name=l49 lab=sn4}
C {devices/lab_pin.sym} 2960 540 0 1 {name=l50 lab=vss}
T {sink 300 uA = 10/6 x MN3, 6 uA/um for headroom at pdin} 2860 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 880 0 0 {name=RS w=10u l=47u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l51 lab=sn4}
C {devices/lab_pin.sym} 0 910 0 0 {name=l52 lab=vss}
T {33 ohm, RN3 x 6/10} -80 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MN5 l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l53 lab=vcg2}
C {devices/lab_pin.sym} 400 880 0 0 {name=l54 lab=vsn}
C {devices/lab_pin.sym} 440 910 0 1 {name=l55 lab=sn5}
C {devices/lab_pin.sym} 440 880 0 1 {name=l56 lab=vss}
T {cascode gate drop current 30 uA} 340 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 880 0 0 {name=RN5 w=1u l=47u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 850 0 0 {name=l57 lab=sn5}
C {devices/lab_pin.sym} 840 910 0 0 {name=l58 lab=vss}
T {330 ohm, RN3 x 6} 760 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 880 0 0 {name=RD w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l60 lab=vcg2}
T {100 ohm, vcg2 = vdd - 5 mV; a higher vx keeps M1 50 mV clear at ss_cold with 90 uA} 1180 928 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 880 0 0 {name=CG2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l61 lab=vcg2}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l62 lab=vss}
T {vcg2 decoupling 0.29 pF} 1600 928 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 880 0 0 {name=CSN model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l63 lab=vsn}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l64 lab=vss}
T {sink gate decoupling 0.86 pF; with CSNK 1.35 pF, worth 0.05 GHz of bandwidth} 2020 928 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 880 0 0 {name=CBP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 850 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2520 910 0 0 {name=l66 lab=vbp}
T {bleed gate decoupling 0.15 pF to vdd, small so that vbp settles fast} 2440 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 880 0 0 {name=M1 l=0.13u w=40.5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 850 0 1 {name=l67 lab=vx}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l68 lab=vg1}
C {devices/lab_pin.sym} 2960 910 0 1 {name=l69 lab=pdin}
C {devices/lab_pin.sym} 2960 880 0 1 {name=l70 lab=vss}
T {common gate, 355 uA, 9 fingers} 2860 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1220 0 0 {name=RG w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l71 lab=vcg}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l72 lab=vg1}
T {gate resistor, makes the input inductive to extend the input pole} -80 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1220 0 0 {name=M1C l=0.13u w=13.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1190 0 1 {name=l73 lab=vpre}
C {devices/lab_pin.sym} 400 1220 0 0 {name=l74 lab=vg2}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l75 lab=vx}
C {devices/lab_pin.sym} 440 1220 0 1 {name=l76 lab=vss}
T {cascode, 70 uA plus the light; even fingers share the drain on vpre} 340 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1220 0 0 {name=RG2 w=1u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1190 0 0 {name=l77 lab=vcg2}
C {devices/lab_pin.sym} 840 1250 0 0 {name=l78 lab=vg2}
T {cascode gate resistor, peaks the cascode node} 760 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1220 0 0 {name=RT w=1u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 1190 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1260 1250 0 0 {name=l80 lab=vpre}
T {R_T 1.6 kohm} 1180 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1220 0 0 {name=M1R l=0.13u w=22.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1190 0 1 {name=l81 lab=vcg}
C {devices/lab_pin.sym} 1660 1220 0 0 {name=l82 lab=vcg}
C {devices/lab_pin.sym} 1700 1250 0 1 {name=l83 lab=vsr}
C {devices/lab_pin.sym} 1700 1220 0 1 {name=l84 lab=vss}
T {replica of five M1 fingers at 200 uA; 1.6 kohm source impedance sets the vcg time constant} 1600 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1220 0 0 {name=RSR w=3u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1190 0 0 {name=l85 lab=vsr}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l86 lab=vss}
T {1.4 kohm, puts the replica source at the pdin level} 2020 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1220 0 0 {name=CG model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1190 0 0 {name=l87 lab=vcg}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l88 lab=vss}
T {vcg decoupling 0.38 pF; with CGK 0.82 pF, worth 0.08 GHz of bandwidth} 2440 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1220 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1190 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2920 1220 0 0 {name=l90 lab=pdb}
C {devices/lab_pin.sym} 2960 1250 0 1 {name=l91 lab=vbp}
C {devices/lab_pin.sym} 2960 1220 0 1 {name=l92 lab=vdd}
T {vbp to vdd in pd} 2860 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MDS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l93 lab=vsn}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l94 lab=pd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l96 lab=vss}
T {sink gate to vss in pd} -80 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=MDG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l97 lab=vcg}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l98 lab=pd}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l100 lab=vss}
T {vcg to vss in pd} 340 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1530 0 1 {name=l101 lab=pdin}
C {devices/lab_pin.sym} 820 1560 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 860 1590 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 860 1560 0 1 {name=l104 lab=vss}
T {holds pdin in pd, 1 um, the narrowest finger the MOS generator draws} 760 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1260 1530 0 0 {name=l105 lab=vx}
C {devices/lab_pin.sym} 1260 1590 0 0 {name=l106 lab=vss}
T {cascode node wiring} 1180 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1560 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1680 1530 0 0 {name=l107 lab=vpre}
C {devices/lab_pin.sym} 1680 1590 0 0 {name=l108 lab=vss}
T {R_T and cascode drain wiring} 1600 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1560 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l109 lab=pdin}
C {devices/lab_pin.sym} 2100 1590 0 0 {name=l110 lab=vss}
T {input wiring inside the cell} 2020 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1560 0 0 {name=CSNK model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l113 lab=vsn}
C {devices/lab_pin.sym} 2520 1590 0 0 {name=l114 lab=pdb}
T {0.49 pF to pdb: its rise at wake-up lifts vsn by 0.3 vdd, most of the way to its level} 2440 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 1560 0 0 {name=CGK model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 1530 0 0 {name=l115 lab=vcg}
C {devices/lab_pin.sym} 2940 1590 0 0 {name=l116 lab=pdb}
T {0.43 pF to pdb, lifts vcg by 0.45 vdd, below its level at every corner} 2860 1608 0 0 0.2 0.2 {}
