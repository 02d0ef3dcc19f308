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
T {at 55 uA: op1, on1 0.83 < 0.92 (tt) < 1.02 V, t1 0.30 < 0.42 (tt) < 0.55 V, crossing of op2, on2 at vm 0.55 < 0.61 (tt) < 0.68 V} 0 -360.0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd}
T {local pdb, min size} -80 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MNDB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 lab=vss}
T {local pdb, min size} 340 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MPFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 lab=fast}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 lab=fastb}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=vdd}
T {drives the switch NMOS} 760 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 0 {name=MNFB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l13 lab=fastb}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 lab=fast}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 lab=vss}
T {drives the switch NMOS} 1180 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=MR0 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l17 lab=vrp}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l19 lab=sr0}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 lab=vss}
T {nbias copy 50 uA, convention density} 1600 248 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 200 0 0 {name=RR0 w=0.5u l=68.8u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l21 lab=sr0}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l22 lab=vss}
T {1 kohm = 500 ohm x 100/50} 2020 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 200 0 0 {name=MRP l=0.3u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 170 0 1 {name=l23 lab=srp}
C {devices/lab_pin.sym} 2500 200 0 0 {name=l24 lab=vrp}
C {devices/lab_pin.sym} 2540 230 0 1 {name=l25 lab=vrp}
C {devices/lab_pin.sym} 2540 200 0 1 {name=l26 lab=vdd}
T {PMOS turn 50 uA} 2440 248 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2940 200 0 0 {name=RRP w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 170 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2940 230 0 0 {name=l28 lab=srp}
T {2 kohm, 100 mV} 2860 248 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=MRP2 l=0.3u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 1 {name=l29 lab=srp2}
C {devices/lab_pin.sym} -20 540 0 0 {name=l30 lab=vrp}
C {devices/lab_pin.sym} 20 570 0 1 {name=l31 lab=vtn}
C {devices/lab_pin.sym} 20 540 0 1 {name=l32 lab=vdd}
T {feeds the low-density diode, 50 uA} -80 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 540 0 0 {name=RRP2 w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 420 570 0 0 {name=l34 lab=srp2}
T {2 kohm, 100 mV} 340 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 540 0 0 {name=MRN l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 510 0 1 {name=l35 lab=vtn}
C {devices/lab_pin.sym} 820 540 0 0 {name=l36 lab=vtn}
C {devices/lab_pin.sym} 860 570 0 1 {name=l37 lab=srn}
C {devices/lab_pin.sym} 860 540 0 1 {name=l38 lab=vss}
T {tail reference diode 50 uA, 5 uA/um for low vdss} 760 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 540 0 0 {name=RRN w=0.5u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 510 0 0 {name=l39 lab=srn}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l40 lab=swr}
T {10 mV degeneration} 1180 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 540 0 0 {name=MSWR l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 1 {name=l41 lab=swr}
C {devices/lab_pin.sym} 1660 540 0 0 {name=l42 lab=pdb}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l44 lab=vss}
T {matches MSW1 at 1/12 scale} 1600 588 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 540 0 0 {name=CTN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 510 0 0 {name=l45 lab=vtn}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l46 lab=vss}
T {tail gate decoupling 0.5 pF} 2020 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 540 0 0 {name=M11 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 510 0 1 {name=l47 lab=op1}
C {devices/lab_pin.sym} 2500 540 0 0 {name=l48 lab=vpre}
C {devices/lab_pin.sym} 2540 570 0 1 {name=l49 lab=t1}
C {devices/lab_pin.sym} 2540 540 0 1 {name=l50 lab=vss}
T {stage 1 pair, W x L 2.1 um2 for offset} 2440 588 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 540 0 0 {name=M12 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 510 0 1 {name=l51 lab=on1}
C {devices/lab_pin.sym} 2920 540 0 0 {name=l52 lab=vlp}
C {devices/lab_pin.sym} 2960 570 0 1 {name=l53 lab=t1}
C {devices/lab_pin.sym} 2960 540 0 1 {name=l54 lab=vss}
T {stage 1 pair, W x L 2.1 um2 for offset} 2860 588 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R11 w=1u l=3.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 0 910 0 0 {name=l56 lab=op1}
T {stage 1 load 933 ohm, 280 mV drop at 300 uA} -80 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 880 0 0 {name=R12 w=1u l=3.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 850 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 420 910 0 0 {name=l58 lab=on1}
T {stage 1 load 933 ohm, 280 mV drop at 300 uA} 340 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MT1 l=0.5u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 1 {name=l59 lab=t1}
C {devices/lab_pin.sym} 820 880 0 0 {name=l60 lab=vtn}
C {devices/lab_pin.sym} 860 910 0 1 {name=l61 lab=st1}
C {devices/lab_pin.sym} 860 880 0 1 {name=l62 lab=vss}
T {stage 1 tail 600 uA = 12 x MRN, Vds-Vdsat > 50 mV at ss_cold} 760 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 880 0 0 {name=RT1 w=6u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l63 lab=st1}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l64 lab=sw1}
T {1/12 of RRN} 1180 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 880 0 0 {name=MSW1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l65 lab=sw1}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l66 lab=pdb}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l68 lab=vss}
T {tail foot switch, stacks the tail off in pd to cut its leakage at ff_hot} 1600 928 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 880 0 0 {name=RL w=1u l=70.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 850 0 0 {name=l69 lab=vpre}
C {devices/lab_pin.sym} 2100 910 0 0 {name=l70 lab=vlp}
T {LPF resistor 100 kohm, well above R_T so vpre keeps its transimpedance} 2020 928 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 880 0 0 {name=CL model=cap_cmim w=24.5u l=24.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 850 0 0 {name=l71 lab=vlp}
C {devices/lab_pin.sym} 2520 910 0 0 {name=l72 lab=vss}
T {LPF capacitor 0.9 pF, slow tau 90 ns (tt), above 50 ns at ff_hot} 2440 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 880 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 850 0 1 {name=l73 lab=vpre}
C {devices/lab_pin.sym} 2920 880 0 0 {name=l74 lab=fastb}
C {devices/lab_pin.sym} 2960 910 0 1 {name=l75 lab=vlp}
C {devices/lab_pin.sym} 2960 880 0 1 {name=l76 lab=vdd}
T {fast switch, tau under 3 ns; PMOS does the work near vdd} 2860 928 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l77 lab=vlp}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l78 lab=fast}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l79 lab=vpre}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l80 lab=vss}
T {fast switch NMOS, partly cancels PMOS charge} -80 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1220 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1190 0 1 {name=l81 lab=vlp}
C {devices/lab_pin.sym} 400 1220 0 0 {name=l82 lab=fast}
C {devices/lab_pin.sym} 440 1250 0 1 {name=l83 lab=vlp}
C {devices/lab_pin.sym} 440 1220 0 1 {name=l84 lab=vdd}
T {half-size dummy, takes back the PMOS channel charge on vlp} 340 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1220 0 0 {name=M21 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l85 lab=on2}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l86 lab=op1}
C {devices/lab_pin.sym} 860 1250 0 1 {name=l87 lab=t2}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l88 lab=vss}
T {stage 2 pair, 300 uA each} 760 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1220 0 0 {name=M22 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l89 lab=op2}
C {devices/lab_pin.sym} 1240 1220 0 0 {name=l90 lab=on1}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l91 lab=t2}
C {devices/lab_pin.sym} 1280 1220 0 1 {name=l92 lab=vss}
T {stage 2 pair, 300 uA each} 1180 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1220 0 0 {name=R21 w=1u l=6.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 1190 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1680 1250 0 0 {name=l94 lab=on2}
T {stage 2 load 1.8 kohm, crossing at vdd - 0.54 V} 1600 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 1220 0 0 {name=R22 w=1u l=6.69u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1190 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2100 1250 0 0 {name=l96 lab=op2}
T {stage 2 load 1.8 kohm} 2020 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1220 0 0 {name=MT2 l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 1190 0 1 {name=l97 lab=t2}
C {devices/lab_pin.sym} 2500 1220 0 0 {name=l98 lab=vsv}
C {devices/lab_pin.sym} 2540 1250 0 1 {name=l99 lab=st2}
C {devices/lab_pin.sym} 2540 1220 0 1 {name=l100 lab=vss}
T {stage 2 tail 600 uA, gate from the servo} 2440 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2940 1220 0 0 {name=RT2 w=4u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2940 1190 0 0 {name=l101 lab=st2}
C {devices/lab_pin.sym} 2940 1250 0 0 {name=l102 lab=sw2}
T {tail degeneration 25 ohm, 15 mV} 2860 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MSW2 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l103 lab=sw2}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l104 lab=pdb}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l106 lab=vss}
T {tail foot switch, stacks the tail off in pd} -80 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 420 1560 0 0 {name=RM1 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l107 lab=op1}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l108 lab=vmid}
T {50 kohm, midpoint of op1 and on1} 340 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 840 1560 0 0 {name=RM2 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 1530 0 0 {name=l109 lab=on1}
C {devices/lab_pin.sym} 840 1590 0 0 {name=l110 lab=vmid}
T {50 kohm, midpoint of op1 and on1} 760 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=M2R l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l111 lab=vrep}
C {devices/lab_pin.sym} 1240 1560 0 0 {name=l112 lab=vmid}
C {devices/lab_pin.sym} 1280 1590 0 1 {name=l113 lab=t2r}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l114 lab=vss}
T {quarter of one stage 2 half circuit} 1180 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 1560 0 0 {name=R2R w=0.5u l=13.74u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1680 1530 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1680 1590 0 0 {name=l116 lab=vrep}
T {4 x R21} 1600 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MT2R l=0.3u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l117 lab=t2r}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l118 lab=vsv}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l119 lab=st2r}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l120 lab=vss}
T {replica tail 75 uA = 1/8 of MT2} 2020 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2520 1560 0 0 {name=RT2R w=0.5u l=13u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l121 lab=st2r}
C {devices/lab_pin.sym} 2520 1590 0 0 {name=l122 lab=sw2r}
T {8 x RT2} 2440 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1560 0 0 {name=MSW2R l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1530 0 1 {name=l123 lab=sw2r}
C {devices/lab_pin.sym} 2920 1560 0 0 {name=l124 lab=pdb}
C {devices/lab_pin.sym} 2960 1590 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2960 1560 0 1 {name=l126 lab=vss}
T {1/8 of MSW2} 2860 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=ME1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l127 lab=ea1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l128 lab=vrep}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l129 lab=te}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l130 lab=vss}
T {servo amplifier pair} -80 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1900 0 0 {name=ME2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1870 0 1 {name=l131 lab=vsv}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l132 lab=vm}
C {devices/lab_pin.sym} 440 1930 0 1 {name=l133 lab=te}
C {devices/lab_pin.sym} 440 1900 0 1 {name=l134 lab=vss}
T {servo amplifier pair} 340 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1900 0 0 {name=MEP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 1870 0 1 {name=l135 lab=eah}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l136 lab=ea1}
C {devices/lab_pin.sym} 860 1930 0 1 {name=l137 lab=ea1}
C {devices/lab_pin.sym} 860 1900 0 1 {name=l138 lab=vdd}
T {mirror load} 760 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1900 0 0 {name=MEP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1870 0 1 {name=l139 lab=eah}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l140 lab=ea1}
C {devices/lab_pin.sym} 1280 1930 0 1 {name=l141 lab=vsv}
C {devices/lab_pin.sym} 1280 1900 0 1 {name=l142 lab=vdd}
T {mirror load} 1180 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1900 0 0 {name=MTE l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1870 0 1 {name=l143 lab=te}
C {devices/lab_pin.sym} 1660 1900 0 0 {name=l144 lab=vtn}
C {devices/lab_pin.sym} 1700 1930 0 1 {name=l145 lab=ste}
C {devices/lab_pin.sym} 1700 1900 0 1 {name=l146 lab=vss}
T {amplifier tail 25 uA, one MRN finger} 1600 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 1900 0 0 {name=RTE w=0.5u l=26u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 1870 0 0 {name=l147 lab=ste}
C {devices/lab_pin.sym} 2100 1930 0 0 {name=l148 lab=vss}
T {2 x RRN} 2020 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 1900 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1870 0 0 {name=l149 lab=vsv}
C {devices/lab_pin.sym} 2520 1930 0 0 {name=l150 lab=vss}
T {dominant pole of the servo loop} 2440 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1900 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1870 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2920 1900 0 0 {name=l152 lab=pdb}
C {devices/lab_pin.sym} 2960 1930 0 1 {name=l153 lab=vrp}
C {devices/lab_pin.sym} 2960 1900 0 1 {name=l154 lab=vdd}
T {vrp to vdd in pd} 2860 1948 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MEH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l156 lab=pd}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l157 lab=eah}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l158 lab=vdd}
T {amplifier header, open in pd so the live vm input cannot pull current through the pair into the grounded output} -80 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2240 0 0 {name=MDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 2210 0 1 {name=l159 lab=vtn}
C {devices/lab_pin.sym} 400 2240 0 0 {name=l160 lab=pd}
C {devices/lab_pin.sym} 440 2270 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 440 2240 0 1 {name=l162 lab=vss}
T {tail gates to vss in pd} 340 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2240 0 0 {name=MDS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 2210 0 1 {name=l163 lab=vsv}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l164 lab=pd}
C {devices/lab_pin.sym} 860 2270 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 860 2240 0 1 {name=l166 lab=vss}
T {servo output to vss in pd} 760 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2240 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1260 2210 0 0 {name=l167 lab=op1}
C {devices/lab_pin.sym} 1260 2270 0 0 {name=l168 lab=vss}
T {stage 1 output wiring} 1180 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2240 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 2210 0 0 {name=l169 lab=on1}
C {devices/lab_pin.sym} 1680 2270 0 0 {name=l170 lab=vss}
T {stage 1 output wiring} 1600 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2240 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2100 2210 0 0 {name=l171 lab=op2}
C {devices/lab_pin.sym} 2100 2270 0 0 {name=l172 lab=vss}
T {stage 2 output wiring in the cell} 2020 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2240 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2520 2210 0 0 {name=l173 lab=on2}
C {devices/lab_pin.sym} 2520 2270 0 0 {name=l174 lab=vss}
T {stage 2 output wiring in the cell} 2440 2288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 2240 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2940 2210 0 0 {name=l175 lab=vlp}
C {devices/lab_pin.sym} 2940 2270 0 0 {name=l176 lab=vss}
T {LPF end wiring} 2860 2288 0 0 0.2 0.2 {}
