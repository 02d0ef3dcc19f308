v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p0 lab=vpre}
C {devices/opin.sym} -400 -380 0 0 {name=p1 lab=op2}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=on2}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=vm}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=fast}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -400 -260 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p8 lab=vss}
T {duiker_postamp: SIDO stage 1, LPF, limiting stage 2 and crossing-level servo} 0 -400 0 0 0.4 0.4 {}
T {at 55 uA (ss_cold < tt < ff_hot): op1, on1 0.80 < 0.89 < 1.00 V, t1 0.34 < 0.46 < 0.58 V, t2 0.21 < 0.34 < 0.49 V} 0 -360.0 0 0 0.25 0.25 {}
T {crossing of op2, on2 at vm 0.57 < 0.66 < 0.76 V, vsv 0.50 < 0.59 < 0.72 V, vtn 0.46 < 0.40 < 0.34 V, vhp 0.36 < 0.55 < 0.76 V} 0 -335.0 0 0 0.25 0.25 {}
T {gain 24.7 < 22.9 < 20.0 dB (stage 1 7.5 dB, f3dB 3.1 GHz; stage 2 15.4 dB, f3dB 1.6 GHz at tt); stage 2 output swings from its clip level to 2 vm minus that level} 0 -310.0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {local pdb} -80 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=vss}
T {local pdb} 340 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=fast}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 lab=fastb}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=vdd}
T {fastb for the LPF switch} 760 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 lab=fastb}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=fast}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=vss}
T {fastb for the LPF switch} 1180 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MR0 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l17 lab=vrp}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l19 lab=sr0}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=vss}
T {nbias copy 50 uA, reference density} 1600 248 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 200 0 0 {name=RR0 w=0.5u l=68.8u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l21 lab=sr0}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l22 lab=vss}
T {1 kohm = 500 ohm x 100/50} 2020 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=MRP l=0.3u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l23 lab=srp}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l24 lab=vrp}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l25 lab=vrp}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l26 lab=vdd}
T {PMOS turn, 50 uA} 2440 248 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 200 0 0 {name=RRP w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2940 230 0 0 {name=l28 lab=srp}
T {2 kohm, 100 mV} 2860 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MRP2 l=0.3u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l29 lab=srp2}
C {devices/lab_pin.sym} -20 540 0 0 {name=l30 lab=vrp}
C {devices/lab_pin.sym} 20 570 0 1 {name=l31 lab=vtn}
C {devices/lab_pin.sym} 20 540 0 1 {name=l32 lab=vdd}
T {150 uA into the tail diode, charges the 2.4 pF of tail gates in 5 ns} -80 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 540 0 0 {name=RRP2 w=3u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 570 0 0 {name=l34 lab=srp2}
T {667 ohm, 100 mV} 340 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 540 0 0 {name=MRN l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 510 0 1 {name=l35 lab=vtn}
C {devices/lab_pin.sym} 820 540 0 0 {name=l36 lab=vtn}
C {devices/lab_pin.sym} 860 570 0 1 {name=l37 lab=srn}
C {devices/lab_pin.sym} 860 540 0 1 {name=l38 lab=vss}
T {tail reference diode 150 uA, 5 uA/um so that every tail keeps vdss near 0.13 V at ss_cold} 760 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 540 0 0 {name=RRN w=1.5u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l39 lab=srn}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l40 lab=swr}
T {4 mV degeneration, short to keep the stage 2 tail out of triode at ss_cold} 1180 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 540 0 0 {name=MSWR l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l41 lab=swr}
C {devices/lab_pin.sym} 1660 540 0 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l44 lab=vss}
T {matches the tail foot switches, 10 uA/um} 1600 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=M11 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l45 lab=op1}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l46 lab=vpre}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l47 lab=t1}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l48 lab=vss}
T {stage 1 pair 300 uA each, L 0.25 um for 4 um2 (pair offset sigma 2.5 mV) and 50 mV less Vgs} 2020 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 540 0 0 {name=M12 l=0.25u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l49 lab=on1}
C {devices/lab_pin.sym} 2500 540 0 0 {name=l50 lab=vlp}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l51 lab=t1}
C {devices/lab_pin.sym} 2540 540 0 1 {name=l52 lab=vss}
T {stage 1 pair, vlp side} 2440 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 540 0 0 {name=R11 w=2u l=7.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 510 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2940 570 0 0 {name=l54 lab=op1}
T {stage 1 load 1.0 kohm, 2 um wide for matching; 0.30 V drop leaves t2 52 mV above vdss at ss_cold} 2860 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R12 w=2u l=7.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 0 910 0 0 {name=l56 lab=on1}
T {stage 1 load 1.0 kohm} -80 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MT1 l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l57 lab=t1}
C {devices/lab_pin.sym} 400 880 0 0 {name=l58 lab=vtn}
C {devices/lab_pin.sym} 440 910 0 1 {name=l59 lab=st1}
C {devices/lab_pin.sym} 440 880 0 1 {name=l60 lab=vss}
T {stage 1 tail 600 uA = 4 x MRN, Vds-vdss 148 mV at ss_cold with 90 uA} 340 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 880 0 0 {name=RT1 w=6u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 850 0 0 {name=l61 lab=st1}
C {devices/lab_pin.sym} 840 910 0 0 {name=l62 lab=sw1}
T {RRN x 6/24} 760 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MSW1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l63 lab=sw1}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l64 lab=pdb}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l66 lab=vss}
T {foot switch, stacks the tail off in pd} 1180 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1680 880 0 0 {name=RL w=1u l=70.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l67 lab=vpre}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l68 lab=vlp}
T {LPF resistor 100 kohm, far above R_T} 1600 928 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 880 0 0 {name=CL model=cap_cmim w=24.5u l=24.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l69 lab=vlp}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l70 lab=vss}
T {LPF capacitor 0.9 pF, slow tau 85 ns (tt), above 50 ns at ff_hot} 2020 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 880 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 850 0 1 {name=l71 lab=vpre}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l72 lab=fastb}
C {devices/lab_pin.sym} 2540 910 0 1 {name=l73 lab=vlp}
C {devices/lab_pin.sym} 2540 880 0 1 {name=l74 lab=vdd}
T {fast switch, tau under 3 ns} 2440 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 880 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 850 0 1 {name=l75 lab=vlp}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l76 lab=fast}
C {devices/lab_pin.sym} 2960 910 0 1 {name=l77 lab=vpre}
C {devices/lab_pin.sym} 2960 880 0 1 {name=l78 lab=vss}
T {fast switch NMOS, takes part of the PMOS charge} 2860 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l79 lab=vlp}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l80 lab=fast}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l81 lab=vlp}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l82 lab=vdd}
T {half-size dummy, takes back the switch charge} -80 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1220 0 0 {name=M21 l=0.18u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1190 0 1 {name=l83 lab=on2}
C {devices/lab_pin.sym} 400 1220 0 0 {name=l84 lab=op1}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l85 lab=t2}
C {devices/lab_pin.sym} 440 1220 0 1 {name=l86 lab=vss}
T {stage 2 pair 330 uA each, L 0.18 um for 50 mV less Vgs than 0.13 um} 340 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1220 0 0 {name=M22 l=0.18u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l87 lab=op2}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l88 lab=on1}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l89 lab=t2}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l90 lab=vss}
T {stage 2 pair} 760 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1220 0 0 {name=R21 w=1u l=20.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 1190 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1260 1250 0 0 {name=l92 lab=on2}
T {stage 2 load 5.4 kohm carries only about 100 uA (tt), so the gain is 6 at the vm crossing} 1180 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1220 0 0 {name=R22 w=1u l=20.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 1190 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l94 lab=op2}
T {stage 2 load 5.4 kohm} 1600 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1220 0 0 {name=MH1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1190 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2080 1220 0 0 {name=l96 lab=vhp}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l97 lab=op2}
C {devices/lab_pin.sym} 2120 1220 0 1 {name=l98 lab=vdd}
T {helper source 6 x 40 uA (20 uA/um), carries most of the half current; Vsd-vdss 0.29 V} 2020 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1220 0 0 {name=MH2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1190 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2500 1220 0 0 {name=l100 lab=vhp}
C {devices/lab_pin.sym} 2540 1250 0 1 {name=l101 lab=on2}
C {devices/lab_pin.sym} 2540 1220 0 1 {name=l102 lab=vdd}
T {helper source 6 x 40 uA} 2440 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2940 1220 0 0 {name=CN1 model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2940 1190 0 0 {name=l103 lab=op1}
C {devices/lab_pin.sym} 2940 1250 0 0 {name=l104 lab=op2}
T {12 fF cross neutralization of the M21 Miller capacitance on op1} 2860 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CN2 model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l105 lab=on1}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l106 lab=on2}
T {12 fF cross neutralization of the M22 Miller capacitance on on1} -80 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=MT2 l=0.5u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 1 {name=l107 lab=t2}
C {devices/lab_pin.sym} 400 1560 0 0 {name=l108 lab=vtn}
C {devices/lab_pin.sym} 440 1590 0 1 {name=l109 lab=st2}
C {devices/lab_pin.sym} 440 1560 0 1 {name=l110 lab=vss}
T {main tail 800 uA, above the need at every corner, up as soon as vtn} 340 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 840 1560 0 0 {name=RT2 w=8u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l111 lab=st2}
C {devices/lab_pin.sym} 840 1590 0 0 {name=l112 lab=sw2}
T {RRN x 6/32} 760 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MSW2 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l113 lab=sw2}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l114 lab=pdb}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l116 lab=vss}
T {foot switch, stacks the tail off in pd} 1180 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MPT l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l118 lab=vsv}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l119 lab=t2}
C {devices/lab_pin.sym} 1700 1560 0 1 {name=l120 lab=vdd}
T {servo trim, diverts 50 (ss_cold) to 180 uA (ff_hot) of the main tail} 1600 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MHN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l121 lab=vhp}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l122 lab=nbias}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l123 lab=shn}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l124 lab=vss}
T {nbias copy 40 uA} 2020 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2520 1560 0 0 {name=RHN w=0.5u l=86u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l125 lab=shn}
C {devices/lab_pin.sym} 2520 1590 0 0 {name=l126 lab=vss}
T {1.25 kohm = 500 ohm x 100/40} 2440 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1560 0 0 {name=MHB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1530 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2920 1560 0 0 {name=l128 lab=vhp}
C {devices/lab_pin.sym} 2960 1590 0 1 {name=l129 lab=vhp}
C {devices/lab_pin.sym} 2960 1560 0 1 {name=l130 lab=vdd}
T {helper reference, one 40 uA finger} 2860 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MHU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l132 lab=pdb}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l133 lab=vhp}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l134 lab=vdd}
T {vhp to vdd in pd} -80 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1900 0 0 {name=RC1 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l135 lab=op2}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l136 lab=vcm}
T {50 kohm; the sum of op2 and on2 stays constant while the tail and helpers are saturated, so vcm is the crossing level} 340 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1900 0 0 {name=RC2 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1870 0 0 {name=l137 lab=on2}
C {devices/lab_pin.sym} 840 1930 0 0 {name=l138 lab=vcm}
T {50 kohm, common-mode sense} 760 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1900 0 0 {name=ME1 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=l139 lab=ea1}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l140 lab=vcm}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l141 lab=te}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=l142 lab=vss}
T {servo amplifier pair, 0.17 uA/um so that te stays 60 mV above the tail vdss at ss_cold} 1180 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1900 0 0 {name=ME2 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1870 0 1 {name=l143 lab=vsv}
C {devices/lab_pin.sym} 1660 1900 0 0 {name=l144 lab=vm}
C {devices/lab_pin.sym} 1700 1930 0 1 {name=l145 lab=te}
C {devices/lab_pin.sym} 1700 1900 0 1 {name=l146 lab=vss}
T {servo amplifier pair} 1600 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1900 0 0 {name=MEP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1870 0 1 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l148 lab=ea1}
C {devices/lab_pin.sym} 2120 1930 0 1 {name=l149 lab=ea1}
C {devices/lab_pin.sym} 2120 1900 0 1 {name=l150 lab=vdd}
T {mirror load, L 1 um for 28 dB of loop gain} 2020 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1900 0 0 {name=MEP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1870 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2500 1900 0 0 {name=l152 lab=ea1}
C {devices/lab_pin.sym} 2540 1930 0 1 {name=l153 lab=vsv}
C {devices/lab_pin.sym} 2540 1900 0 1 {name=l154 lab=vdd}
T {mirror load} 2440 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1900 0 0 {name=MTE l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1870 0 1 {name=l155 lab=te}
C {devices/lab_pin.sym} 2920 1900 0 0 {name=l156 lab=vtn}
C {devices/lab_pin.sym} 2960 1930 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2960 1900 0 1 {name=l158 lab=vss}
T {amplifier tail 25 uA, one MRN finger, no resistor to save headroom} 2860 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2240 0 0 {name=CC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l160 lab=vz}
T {0.29 pF dominant pole, small so that vsv crosses the trim dead zone and settles in 13 ns at ss_cold} -80 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2240 0 0 {name=RZ w=1u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l161 lab=vz}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l162 lab=vsv}
T {6.8 kohm zero near the sense pole, phase margin 64 to 85 degrees} 340 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2240 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l164 lab=pdb}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l165 lab=vrp}
C {devices/lab_pin.sym} 860 2240 0 1 {name=l166 lab=vdd}
T {vrp to vdd in pd} 760 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2240 0 0 {name=MDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l167 lab=vtn}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l168 lab=pd}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1280 2240 0 1 {name=l170 lab=vss}
T {tail gates to vss in pd} 1180 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2240 0 0 {name=MUS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2210 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l172 lab=pdb}
C {devices/lab_pin.sym} 1700 2270 0 1 {name=l173 lab=vsv}
C {devices/lab_pin.sym} 1700 2240 0 1 {name=l174 lab=vdd}
T {trim gates to vdd in pd} 1600 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2240 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 2210 0 0 {name=l175 lab=op1}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l176 lab=vss}
T {stage 1 output wiring} 2020 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2240 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2520 2210 0 0 {name=l177 lab=on1}
C {devices/lab_pin.sym} 2520 2270 0 0 {name=l178 lab=vss}
T {stage 1 output wiring} 2440 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 2240 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2940 2210 0 0 {name=l179 lab=op2}
C {devices/lab_pin.sym} 2940 2270 0 0 {name=l180 lab=vss}
T {stage 2 output wiring in the cell} 2860 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2580 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l181 lab=on2}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l182 lab=vss}
T {stage 2 output wiring in the cell} -80 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2580 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 420 2550 0 0 {name=l183 lab=vlp}
C {devices/lab_pin.sym} 420 2610 0 0 {name=l184 lab=vss}
T {LPF end wiring} 340 2628 0 0 0.2 0.2 {}
