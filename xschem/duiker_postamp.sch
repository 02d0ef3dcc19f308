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
T {duiker_postamp: SIDO stage 1 with a level loop, LPF, limiting stage 2 and crossing-level servo} 0 -400 0 0 0.4 0.4 {}
T {at 55 uA (ss_cold < tt < ff_hot): op1, on1 0.91 < 0.89 < 0.85 V, t2 held at 0.56 vm: 0.29 < 0.33 < 0.36 V} 0 -360 0 0 0.25 0.25 {}
T {stage 1 tail 0.29 < 0.61 < 1.0 mA set by the level loop, stage 2 trim 150 < 168 < 174 uA} 0 -335 0 0 0.25 0.25 {}
T {tau of the LPF: fast 3.9 > 3.1 > 2.6 ns, slow 132 > 91 > 56 ns} 0 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPDB l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {local pdb; 1/0.26 um keeps the W/L of 0.5/0.13 um with a drawable finger, so pdb keeps its edge} -80 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNDB l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=vss}
T {local pdb; 1/0.26 um keeps the W/L of 0.5/0.13 um with a drawable finger, so pdb keeps its edge} 340 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=fast}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 lab=fastb}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=vdd}
T {fastb for the LPF switch} 760 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNFB l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 lab=fastb}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=fast}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=vss}
T {fastb for the LPF switch; 1/0.26 um keeps the W/L of 0.5/0.13 um with a drawable finger} 1180 248 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 0 540 0 0 {name=RRP w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 510 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 0 570 0 0 {name=l28 lab=srp}
T {2 kohm, 100 mV} -80 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 540 0 0 {name=MRP2 l=0.3u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 1 {name=l29 lab=srp2}
C {devices/lab_pin.sym} 400 540 0 0 {name=l30 lab=vrp}
C {devices/lab_pin.sym} 440 570 0 1 {name=l31 lab=vtn}
C {devices/lab_pin.sym} 440 540 0 1 {name=l32 lab=vdd}
T {150 uA into the tail diode} 340 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 540 0 0 {name=RRP2 w=3u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 510 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 840 570 0 0 {name=l34 lab=srp2}
T {667 ohm, 100 mV} 760 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 540 0 0 {name=MRN l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l35 lab=vtn}
C {devices/lab_pin.sym} 1240 540 0 0 {name=l36 lab=vtn}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l37 lab=srn}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l38 lab=vss}
T {tail reference diode 150 uA, 5 uA/um} 1180 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 540 0 0 {name=RRN w=1.5u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 510 0 0 {name=l39 lab=srn}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l40 lab=swr}
T {4 mV degeneration, short for tail headroom} 1600 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 540 0 0 {name=MSWR l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l41 lab=swr}
C {devices/lab_pin.sym} 2080 540 0 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2120 540 0 1 {name=l44 lab=vss}
T {matches the tail foot switches, 10 uA/um} 2020 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 540 0 0 {name=M11 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l45 lab=op1}
C {devices/lab_pin.sym} 2500 540 0 0 {name=l46 lab=vpre}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l47 lab=t1}
C {devices/lab_pin.sym} 2540 540 0 1 {name=l48 lab=vss}
T {stage 1 pair, 4.2 um2 for 2.5 mV offset sigma; L 0.13 um adds 40 mV of Vgs - vdss at ff_hot} 2440 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M12 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l49 lab=on1}
C {devices/lab_pin.sym} -20 880 0 0 {name=l50 lab=vlp}
C {devices/lab_pin.sym} 20 910 0 1 {name=l51 lab=t1}
C {devices/lab_pin.sym} 20 880 0 1 {name=l52 lab=vss}
T {stage 1 pair, vlp side} -80 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 880 0 0 {name=R11 w=2u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 850 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 420 910 0 0 {name=l54 lab=op1}
T {stage 1 load 1.0 kohm, 3 GHz with stage 2 on op1; the drop is set by the level loop} 340 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 880 0 0 {name=R12 w=2u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 850 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 840 910 0 0 {name=l56 lab=on1}
T {stage 1 load 1.0 kohm} 760 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 880 0 0 {name=MT1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l57 lab=t1}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l58 lab=vtn}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l59 lab=st1}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l60 lab=vss}
T {fixed part of the stage 1 tail, 200 uA = 4/3 MRN, up with vtn at wake} 1180 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 880 0 0 {name=RT1 w=2u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 850 0 0 {name=l61 lab=st1}
C {devices/lab_pin.sym} 1680 910 0 0 {name=l62 lab=sw1}
T {RRN x 6/8} 1600 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MT1T l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l63 lab=t1}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l64 lab=vt1g}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l65 lab=sw1}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l66 lab=vss}
T {level loop trim of the stage 1 tail, 0.1 (ss_cold) to 0.8 mA (ff_hot)} 2020 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 880 0 0 {name=MSW1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 850 0 1 {name=l67 lab=sw1}
C {devices/lab_pin.sym} 2500 880 0 0 {name=l68 lab=pdb}
C {devices/lab_pin.sym} 2540 910 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2540 880 0 1 {name=l70 lab=vss}
T {foot switch, stacks the tail off in pd} 2440 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 1220 0 0 {name=RL w=0.5u l=115u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l71 lab=vpre}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l72 lab=vlp}
T {slow LPF path 310 kohm, tau 91 ns (tt), 56 ns at ff_hot} -80 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1220 0 0 {name=CL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l73 lab=vlp}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l74 lab=vss}
T {LPF capacitor 150 fF, small so that the fast path can be 12 kohm} 340 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1220 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l75 lab=vpre}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l76 lab=fastb}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l77 lab=xf}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l78 lab=vdd}
T {fast switch on the vpre side, so half its charge goes into R_T} 760 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1220 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l79 lab=xf}
C {devices/lab_pin.sym} 1240 1220 0 0 {name=l80 lab=fast}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l81 lab=xf}
C {devices/lab_pin.sym} 1280 1220 0 1 {name=l82 lab=vdd}
T {dummy takes back the switch charge, 1 um as the narrowest drawn finger} 1180 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1220 0 0 {name=RF w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 1190 0 0 {name=l83 lab=xf}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l84 lab=xr}
T {fast path 7.8 kohm; with RS and the switch above 9 R_T, so fast mode leaves stage 1 within 8%} 1600 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 1220 0 0 {name=RS w=0.5u l=280u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1190 0 0 {name=l85 lab=xr}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l86 lab=vlp}
T {3.9 kohm rsil, nearly flat from ss_cold to ff_hot, keeps fast tau within 2.5 to 4 ns} 2020 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1220 0 0 {name=M21 l=0.18u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1190 0 1 {name=l87 lab=on2}
C {devices/lab_pin.sym} 2500 1220 0 0 {name=l88 lab=op1}
C {devices/lab_pin.sym} 2540 1250 0 1 {name=l89 lab=t2}
C {devices/lab_pin.sym} 2540 1220 0 1 {name=l90 lab=vss}
T {stage 2 pair 350 uA each, L 0.18 um for less Vgs at ss_cold} 2440 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M22 l=0.18u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l91 lab=op2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l92 lab=on1}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l93 lab=t2}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l94 lab=vss}
T {stage 2 pair} -80 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1560 0 0 {name=R21 w=1u l=20.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l96 lab=on2}
T {stage 2 load 5.4 kohm carries only about 100 uA (tt)} 340 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1560 0 0 {name=R22 w=1u l=20.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 840 1590 0 0 {name=l98 lab=op2}
T {stage 2 load 5.4 kohm} 760 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=MH1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l100 lab=vhp}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l101 lab=op2}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l102 lab=vdd}
T {helper source 6 x 40 uA, carries most of the half current} 1180 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MH2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l104 lab=vhp}
C {devices/lab_pin.sym} 1700 1590 0 1 {name=l105 lab=on2}
C {devices/lab_pin.sym} 1700 1560 0 1 {name=l106 lab=vdd}
T {helper source 6 x 40 uA} 1600 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 1560 0 0 {name=CN1 model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l107 lab=op1}
C {devices/lab_pin.sym} 2100 1590 0 0 {name=l108 lab=op2}
T {12 fF cross neutralization of the M21 Miller capacitance on op1} 2020 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1560 0 0 {name=CN2 model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l109 lab=on1}
C {devices/lab_pin.sym} 2520 1590 0 0 {name=l110 lab=on2}
T {12 fF cross neutralization of the M22 Miller capacitance on on1} 2440 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MT2 l=0.5u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l111 lab=t2}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l112 lab=vtn}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l113 lab=st2}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l114 lab=vss}
T {main tail 900 uA = 6 x MRN, 150 uA above the pair's need at every corner, so the trim sits mid-range} -80 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 420 1900 0 0 {name=RT2 w=9u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l115 lab=st2}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l116 lab=sw2}
T {RRN x 6/36} 340 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1900 0 0 {name=MSW2 l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1870 0 1 {name=l117 lab=sw2}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l118 lab=pdb}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 860 1900 0 1 {name=l120 lab=vss}
T {foot switch, stacks the tail off in pd} 760 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1900 0 0 {name=MPT l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l122 lab=vsv}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l123 lab=t2}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=l124 lab=vdd}
T {servo trim, diverts 150 to 175 uA of the main tail, room for 3 sigma either way} 1180 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1900 0 0 {name=MHN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1870 0 1 {name=l125 lab=vhp}
C {devices/lab_pin.sym} 1660 1900 0 0 {name=l126 lab=nbias}
C {devices/lab_pin.sym} 1700 1930 0 1 {name=l127 lab=shn}
C {devices/lab_pin.sym} 1700 1900 0 1 {name=l128 lab=vss}
T {nbias copy 40 uA} 1600 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 1900 0 0 {name=RHN w=0.5u l=86u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1870 0 0 {name=l129 lab=shn}
C {devices/lab_pin.sym} 2100 1930 0 0 {name=l130 lab=vss}
T {1.25 kohm = 500 ohm x 100/40} 2020 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1900 0 0 {name=MHB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1870 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2500 1900 0 0 {name=l132 lab=vhp}
C {devices/lab_pin.sym} 2540 1930 0 1 {name=l133 lab=vhp}
C {devices/lab_pin.sym} 2540 1900 0 1 {name=l134 lab=vdd}
T {helper reference, one 40 uA finger} 2440 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MHU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l136 lab=pdb}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l137 lab=vhp}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l138 lab=vdd}
T {vhp to vdd in pd} -80 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2240 0 0 {name=RC1 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l139 lab=op2}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l140 lab=vcm}
T {50 kohm; op2 + on2 is constant while the tail and helpers are saturated, so vcm is the crossing level} 340 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 2240 0 0 {name=RC2 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 2210 0 0 {name=l141 lab=on2}
C {devices/lab_pin.sym} 840 2270 0 0 {name=l142 lab=vcm}
T {50 kohm, common-mode sense} 760 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2240 0 0 {name=ME1 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2210 0 1 {name=l143 lab=ea1}
C {devices/lab_pin.sym} 1240 2240 0 0 {name=l144 lab=vcm}
C {devices/lab_pin.sym} 1280 2270 0 1 {name=l145 lab=te}
C {devices/lab_pin.sym} 1280 2240 0 1 {name=l146 lab=vss}
T {servo amplifier pair, wide so that te stays above the tail vdss at ss_cold} 1180 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2240 0 0 {name=ME2 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2210 0 1 {name=l147 lab=vsv}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l148 lab=vm}
C {devices/lab_pin.sym} 1700 2270 0 1 {name=l149 lab=te}
C {devices/lab_pin.sym} 1700 2240 0 1 {name=l150 lab=vss}
T {servo amplifier pair} 1600 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2240 0 0 {name=MEP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2210 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2080 2240 0 0 {name=l152 lab=ea1}
C {devices/lab_pin.sym} 2120 2270 0 1 {name=l153 lab=ea1}
C {devices/lab_pin.sym} 2120 2240 0 1 {name=l154 lab=vdd}
T {mirror load, L 1 um for 33 dB of loop gain} 2020 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 2240 0 0 {name=MEP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2210 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 2500 2240 0 0 {name=l156 lab=ea1}
C {devices/lab_pin.sym} 2540 2270 0 1 {name=l157 lab=vsv}
C {devices/lab_pin.sym} 2540 2240 0 1 {name=l158 lab=vdd}
T {mirror load} 2440 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=MTE l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l159 lab=te}
C {devices/lab_pin.sym} -20 2580 0 0 {name=l160 lab=vtn}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l162 lab=vss}
T {amplifier tail 25 uA, one MRN finger, no resistor to save headroom} -80 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2580 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 2550 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 420 2610 0 0 {name=l164 lab=vz}
T {0.6 pF dominant pole; the wide trim has twice the gm of the first cut} 340 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2580 0 0 {name=RZ w=1u l=15u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 2550 0 0 {name=l165 lab=vz}
C {devices/lab_pin.sym} 840 2610 0 0 {name=l166 lab=vsv}
T {3.9 kohm zero, sets the unity gain near 90 MHz, phase margin 58 to 64 degrees} 760 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2580 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 2550 0 1 {name=l167 lab=vpr}
C {devices/lab_pin.sym} 1240 2580 0 0 {name=l168 lab=pdb}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l169 lab=vsv}
C {devices/lab_pin.sym} 1280 2580 0 1 {name=l170 lab=vdd}
T {holds vsv on the preset in pd, 1 um as the narrowest drawn finger} 1180 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2580 0 0 {name=MPR l=5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2550 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1660 2580 0 0 {name=l172 lab=vpr}
C {devices/lab_pin.sym} 1700 2610 0 1 {name=l173 lab=vpr}
C {devices/lab_pin.sym} 1700 2580 0 1 {name=l174 lab=vdd}
T {trim replica at about its current density, so vsv starts within 50 mV of its operating value; 1/5 um keeps the W/L of 0.2 with a drawable finger} 1600 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 2580 0 0 {name=RPR w=0.5u l=450u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 2550 0 0 {name=l175 lab=vpr}
C {devices/lab_pin.sym} 2100 2610 0 0 {name=l176 lab=vpf}
T {1.2 Mohm, about 1 uA in pd, 2 uA at ff_hot} 2020 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2580 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2550 0 1 {name=l177 lab=vpf}
C {devices/lab_pin.sym} 2500 2580 0 0 {name=l178 lab=pd}
C {devices/lab_pin.sym} 2540 2610 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2540 2580 0 1 {name=l180 lab=vss}
T {preset foot, off while awake, 1 um as the narrowest drawn finger} 2440 2628 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 2920 0 0 {name=RDA w=0.5u l=89u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2890 0 0 {name=l181 lab=vm}
C {devices/lab_pin.sym} 0 2950 0 0 {name=l182 lab=vref}
T {vref = 0.28 vm + 0.38 te, and te = vm - Vgs of ME2} -80 2968 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 2920 0 0 {name=RDB w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 2890 0 0 {name=l183 lab=vref}
C {devices/lab_pin.sym} 420 2950 0 0 {name=l184 lab=vss}
T {t2 falls with Vt: 0.22 V at ss_cold for stage 2 swing, 0.35 V at ff_hot for the M11 window} 340 2968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2920 0 0 {name=MLH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2890 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 820 2920 0 0 {name=l186 lab=pd}
C {devices/lab_pin.sym} 860 2950 0 1 {name=l187 lab=sl}
C {devices/lab_pin.sym} 860 2920 0 1 {name=l188 lab=vdd}
T {level amplifier header, off in pd} 760 2968 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2920 0 0 {name=RLT w=1u l=54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 2890 0 0 {name=l189 lab=sl}
C {devices/lab_pin.sym} 1260 2950 0 0 {name=l190 lab=tl}
T {14 kohm tail, 20 to 38 uA; a resistor needs no Vdsat at ss_cold} 1180 2968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2920 0 0 {name=MLA l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 2890 0 1 {name=l191 lab=tl}
C {devices/lab_pin.sym} 1660 2920 0 0 {name=l192 lab=t2}
C {devices/lab_pin.sym} 1700 2950 0 1 {name=l193 lab=nla}
C {devices/lab_pin.sym} 1700 2920 0 1 {name=l194 lab=vdd}
T {level amplifier pair, PMOS for inputs near 0.3 V} 1600 2968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2920 0 0 {name=MLB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2890 0 1 {name=l195 lab=tl}
C {devices/lab_pin.sym} 2080 2920 0 0 {name=l196 lab=vref}
C {devices/lab_pin.sym} 2120 2950 0 1 {name=l197 lab=vt1g}
C {devices/lab_pin.sym} 2120 2920 0 1 {name=l198 lab=vdd}
T {level amplifier pair} 2020 2968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2920 0 0 {name=MLN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 2890 0 1 {name=l199 lab=nla}
C {devices/lab_pin.sym} 2500 2920 0 0 {name=l200 lab=nla}
C {devices/lab_pin.sym} 2540 2950 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 2540 2920 0 1 {name=l202 lab=vss}
T {mirror load, short so that its pole stays near 2 GHz} 2440 2968 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3260 0 0 {name=MLN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l203 lab=vt1g}
C {devices/lab_pin.sym} -20 3260 0 0 {name=l204 lab=nla}
C {devices/lab_pin.sym} 20 3290 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 20 3260 0 1 {name=l206 lab=vss}
T {mirror load} -80 3308 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3260 0 0 {name=CLT model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 3230 0 0 {name=l207 lab=vt1g}
C {devices/lab_pin.sym} 420 3290 0 0 {name=l208 lab=vss}
T {0.3 pF with the MT1T gate, phase margin 58 to 66 degrees} 340 3308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3260 0 0 {name=MLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 3230 0 1 {name=l209 lab=vt1g}
C {devices/lab_pin.sym} 820 3260 0 0 {name=l210 lab=pd}
C {devices/lab_pin.sym} 860 3290 0 1 {name=l211 lab=vss}
C {devices/lab_pin.sym} 860 3260 0 1 {name=l212 lab=vss}
T {trim gate to vss in pd, 1 um as the narrowest drawn finger} 760 3308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3260 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 3230 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1240 3260 0 0 {name=l214 lab=pdb}
C {devices/lab_pin.sym} 1280 3290 0 1 {name=l215 lab=vrp}
C {devices/lab_pin.sym} 1280 3260 0 1 {name=l216 lab=vdd}
T {vrp to vdd in pd} 1180 3308 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3260 0 0 {name=MDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3230 0 1 {name=l217 lab=vtn}
C {devices/lab_pin.sym} 1660 3260 0 0 {name=l218 lab=pd}
C {devices/lab_pin.sym} 1700 3290 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1700 3260 0 1 {name=l220 lab=vss}
T {tail gates to vss in pd} 1600 3308 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3260 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 3230 0 0 {name=l221 lab=op1}
C {devices/lab_pin.sym} 2100 3290 0 0 {name=l222 lab=vss}
T {stage 1 output wiring} 2020 3308 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 3260 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2520 3230 0 0 {name=l223 lab=on1}
C {devices/lab_pin.sym} 2520 3290 0 0 {name=l224 lab=vss}
T {stage 1 output wiring} 2440 3308 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 3570 0 0 {name=l225 lab=op2}
C {devices/lab_pin.sym} 0 3630 0 0 {name=l226 lab=vss}
T {stage 2 output wiring in the cell} -80 3648 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3600 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l227 lab=on2}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l228 lab=vss}
T {stage 2 output wiring in the cell} 340 3648 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 3600 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 840 3570 0 0 {name=l229 lab=vlp}
C {devices/lab_pin.sym} 840 3630 0 0 {name=l230 lab=vss}
T {LPF end wiring} 760 3648 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1260 3600 0 0 {name=RDT w=0.5u l=67.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 3570 0 0 {name=l231 lab=te}
C {devices/lab_pin.sym} 1260 3630 0 0 {name=l232 lab=vrt}
T {Vt term of the level reference, 1 um as the narrowest drawn finger} 1180 3648 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=MRT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 3570 0 1 {name=l233 lab=vref}
C {devices/lab_pin.sym} 1660 3600 0 0 {name=l234 lab=pdb}
C {devices/lab_pin.sym} 1700 3630 0 1 {name=l235 lab=vrt}
C {devices/lab_pin.sym} 1700 3600 0 1 {name=l236 lab=vss}
T {opens the te path in pd, where ME1 would pull te up and the mirror would lift vsv} 1600 3648 0 0 0.2 0.2 {}
