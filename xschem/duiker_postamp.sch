v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duiker_postamp: SIDO stage 1 with a level loop, LPF, limiting stage 2 and crossing-level servo} 0 -900 0 0 0.4 0.4 {}
T {at 55 uA (ss_cold < tt < ff_hot): op1, on1 0.91 < 0.89 < 0.85 V, t2 held at 0.56 vm: 0.29 < 0.33 < 0.36 V} 0 -860 0 0 0.25 0.25 {}
T {stage 1 tail 0.29 < 0.61 < 1.0 mA set by the level loop, stage 2 trim 150 < 168 < 174 uA} 0 -835 0 0 0.25 0.25 {}
T {tau of the LPF: fast 3.6 > 3.1 > 2.6 ns, slow 135 > 92 > 57 ns; the fast path opens in two halves} 0 -810 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=vpre}
C {devices/opin.sym} 3600 -320 0 0 {name=p1 lab=op2}
C {devices/opin.sym} 3600 -120 0 0 {name=p2 lab=on2}
C {devices/ipin.sym} 3200 1040 0 0 {name=p3 lab=vm}
C {devices/ipin.sym} 440 1160 0 0 {name=p4 lab=fast}
C {devices/ipin.sym} 840 1300 0 0 {name=p5 lab=nbias}
C {devices/ipin.sym} 80 1160 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} -300 -600 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 600 0 0 {name=p8 lab=vss}
N -300 -600 2800 -600 {}
N -300 600 2700 600 {}
T {LPF} -100 -100 0 0 0.3 0.3 {}
N -300 0 -100 0 {}
N -100 0 1460 0 {}
N -100 0 -100 100 {}
N -100 100 -100 200 {}
N -100 100 130 100 {}
N 190 100 1000 100 {}
N -100 200 -30 200 {}
N 30 200 240 200 {}
N 160 240 160 200 {}
N 160 300 200 300 {}
N 200 300 200 200 {}
N 300 200 330 200 {}
N 390 200 1000 200 {}
N 1000 100 1000 200 {}
N 1000 200 1000 300 {}
N 1000 200 1060 200 {}
N 1000 100 1760 100 {}
N 1760 100 1760 0 {}
N 1760 0 1740 0 {}
C {sg13g2_pr/rhigh.sym} 160 100 3 0 {name=RL w=0.5u l=115u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {slow LPF path 310 kohm, tau 91 ns (tt), 56 ns at ff_hot} -70 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 3 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 240 0 0 {name=l1 lab=fastb}
C {devices/lab_pin.sym} 0 200 3 0 {name=l2 lab=vdd}
T {fast switch on the vpre side, so half its charge goes into R_T} -70 130 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 80 200 0 0 {name=l3 lab=xf}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 270 0 0 {name=MSD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l4 lab=fast}
C {devices/lab_pin.sym} 160 270 0 1 {name=l5 lab=vdd}
T {dummy takes back the switch charge, within 0.3 mV on vlp} 220 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 270 200 3 0 {name=RF w=0.5u l=28.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {14.3 kohm, 8.6 kohm with RF2 and about 12 kohm with the switches and RS, so fast mode leaves stage 1 within 8%} 240 165 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 315 200 0 0 {name=l6 lab=xr}
C {sg13g2_pr/rsil.sym} 360 200 3 0 {name=RS w=0.5u l=280u model=rsil body=vss spiceprefix=X b=0 m=1}
T {3.9 kohm rsil, nearly flat from ss_cold to ff_hot, keeps fast tau within 2.5 to 4 ns} 300 230 0 0 0.2 0.2 {}
N -100 200 -100 400 {}
N -100 400 -30 400 {}
N 30 400 240 400 {}
N 160 440 160 400 {}
N 160 500 200 500 {}
N 200 500 200 400 {}
N 300 400 315 400 {}
N 315 400 315 200 {}
C {devices/lab_pin.sym} 0 440 0 0 {name=l300 lab=fastdb}
C {devices/lab_pin.sym} 0 400 3 0 {name=l301 lab=vdd}
T {second fast switch; opened half a preamble period after MSP, its half of the charge cancels the ripple that vlp keeps} -70 330 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 80 400 0 0 {name=l302 lab=xf2}
C {devices/lab_pin.sym} 120 470 0 0 {name=l303 lab=fastd}
C {devices/lab_pin.sym} 160 470 0 1 {name=l304 lab=vdd}
T {21.6 kohm: with the switch and RS, MSP2 alone leaves half the fast conductance} 240 440 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1300 100 0 0 {name=l7 lab=vlp}
C {sg13g2_pr/cap_cmim.sym} 1000 330 0 0 {name=CL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 360 0 1 {name=l8 lab=vss}
T {LPF capacitor 150 fF, small so that the fast path can be 12 kohm} 1030 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 230 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l9 lab=vss}
T {LPF end wiring} 1090 215 0 0 0.2 0.2 {}
T {stage 1} 1560 -700 0 0 0.3 0.3 {}
N 1500 -330 1500 -600 {}
N 1700 -330 1700 -600 {}
N 1500 -270 1500 -30 {}
N 1700 -270 1700 -30 {}
N 1500 30 1500 60 {}
N 1500 60 1600 60 {}
N 1600 60 1700 60 {}
N 1700 60 1700 30 {}
N 1600 60 1600 140 {}
N 1500 140 1600 140 {}
N 1600 140 1700 140 {}
N 1500 200 1500 230 {}
N 1500 290 1500 320 {}
N 1500 320 1600 320 {}
N 1600 320 1700 320 {}
N 1700 200 1700 320 {}
N 1600 380 1600 600 {}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=R11 w=2u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {stage 1 load 1.0 kohm, 3 GHz with stage 2 on op1; the drop is set by the level loop} 1000 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -300 0 0 {name=R12 w=2u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {stage 1 load 1.0 kohm} 1730 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 0 0 0 {name=M11 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l10 lab=vss}
T {stage 1 pair, 4.2 um2 for 2.5 mV offset sigma; L 0.13 um adds 40 mV of Vgs - vdss at ff_hot} 920 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 0 0 1 {name=M12 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l11 lab=vss}
T {stage 1 pair, vlp side} 1780 -20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1550 60 0 0 {name=l12 lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 170 0 0 {name=MT1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l13 lab=vtn}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l14 lab=vss}
T {fixed part of the stage 1 tail, 200 uA = 4/3 MRN, up with vtn at wake} 1020 150 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1500 215 0 0 {name=l15 lab=st1}
C {sg13g2_pr/rsil.sym} 1500 260 0 0 {name=RT1 w=2u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
T {RRN x 6/8} 1530 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 170 0 1 {name=MT1T l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l16 lab=vt1g}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l17 lab=vss}
T {level loop trim of the stage 1 tail, 0.1 (ss_cold) to 0.8 mA (ff_hot)} 1790 160 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1650 320 0 0 {name=l18 lab=sw1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 350 0 0 {name=MSW1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l19 lab=pdb}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l20 lab=vss}
T {foot switch, stacks the tail off in pd} 1640 360 0 0 0.2 0.2 {}
N 1500 -200 1900 -200 {}
N 1900 -200 2100 -200 {}
N 2100 -200 2540 -200 {}
N 2540 -200 2540 0 {}
N 2540 0 2560 0 {}
N 1700 -60 2000 -60 {}
N 2000 -60 2200 -60 {}
N 2200 -60 2860 -60 {}
N 2860 -60 2860 0 {}
N 2860 0 2840 0 {}
C {devices/lab_wire.sym} 1800 -200 0 0 {name=l21 lab=op1}
C {devices/lab_wire.sym} 1850 -60 0 0 {name=l22 lab=on1}
C {sg13g2_pr/cap_cpara.sym} 1900 -170 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -140 0 1 {name=l23 lab=vss}
T {stage 1 output wiring} 1930 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -170 0 0 {name=CN1 model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -140 0 1 {name=l24 lab=op2}
T {12 fF cross neutralization of the M21 Miller capacitance on op1} 2130 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -90 2 0 {name=CN2 model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -120 0 1 {name=l25 lab=on2}
T {12 fF cross neutralization of the M22 Miller capacitance on on1} 2030 -105 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 -30 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l26 lab=vss}
T {stage 1 output wiring} 2230 -45 0 0 0.2 0.2 {}
T {stage 2} 2660 -700 0 0 0.3 0.3 {}
N 2600 -430 2600 -600 {}
N 2800 -430 2800 -600 {}
N 2600 -370 2600 -30 {}
N 2800 -370 2800 -30 {}
N 2660 -280 2660 -600 {}
N 2740 -280 2740 -600 {}
N 2700 -250 2700 -320 {}
N 2660 -220 2660 -180 {}
N 2660 -180 2600 -180 {}
N 2740 -220 2740 -180 {}
N 2740 -180 2800 -180 {}
N 2600 30 2600 60 {}
N 2600 60 2700 60 {}
N 2700 60 2800 60 {}
N 2800 60 2800 30 {}
N 2800 60 2940 60 {}
N 2700 60 2700 100 {}
N 2700 160 2700 190 {}
N 2700 250 2700 280 {}
N 2700 340 2700 600 {}
N 2800 -320 3250 -320 {}
N 3250 -320 3600 -320 {}
N 2600 -120 3100 -120 {}
N 3100 -120 3600 -120 {}
C {sg13g2_pr/rppd.sym} 2600 -400 0 0 {name=R21 w=1u l=20.62u model=rppd body=vss spiceprefix=X b=0 m=1}
T {stage 2 load 5.4 kohm carries only about 100 uA (tt)} 2290 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -400 0 0 {name=R22 w=1u l=20.62u model=rppd body=vss spiceprefix=X b=0 m=1}
T {stage 2 load 5.4 kohm} 2830 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -250 0 1 {name=MH2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 -250 0 0 {name=l27 lab=vdd}
T {helper source 6 x 40 uA} 2440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -250 0 0 {name=MH1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2740 -250 0 1 {name=l28 lab=vdd}
T {helper source 6 x 40 uA, carries most of the half current} 2830 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 -320 0 1 {name=l29 lab=vhp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 0 0 0 {name=M21 l=0.18u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l30 lab=vss}
T {stage 2 pair 350 uA each, L 0.18 um for less Vgs at ss_cold} 2180 25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 0 0 1 {name=M22 l=0.18u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 0 0 0 {name=l31 lab=vss}
T {stage 2 pair} 2870 -30 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2650 60 0 0 {name=l32 lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 130 0 0 {name=MT2 l=0.5u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 130 0 0 {name=l33 lab=vtn}
C {devices/lab_pin.sym} 2700 130 0 1 {name=l34 lab=vss}
T {main tail 900 uA = 6 x MRN, 150 uA above the pair's need at every corner, so the trim sits mid-range} 2760 140 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2700 175 0 0 {name=l35 lab=st2}
C {sg13g2_pr/rsil.sym} 2700 220 0 0 {name=RT2 w=9u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
T {RRN x 6/36} 2730 215 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2700 265 0 0 {name=l36 lab=sw2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 310 0 0 {name=MSW2 l=0.13u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 310 0 0 {name=l37 lab=pdb}
C {devices/lab_pin.sym} 2700 310 0 1 {name=l38 lab=vss}
T {foot switch, stacks the tail off in pd} 2740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 30 0 0 {name=MPT l=0.3u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l39 lab=vsv}
C {devices/lab_pin.sym} 2940 0 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2940 30 0 1 {name=l41 lab=vdd}
T {servo trim, diverts 150 to 175 uA of the main tail, room for 3 sigma either way} 2980 25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3250 -290 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3250 -260 0 1 {name=l42 lab=vss}
T {stage 2 output wiring in the cell} 3280 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3100 -90 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3100 -60 0 1 {name=l43 lab=vss}
T {stage 2 output wiring in the cell} 3130 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 900 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l45 lab=vss}
N 0 900 5620 900 {}
N 0 1900 5620 1900 {}
T {local pdb and fastb} 80 800 0 0 0.3 0.3 {}
N 200 1070 200 900 {}
N 200 1130 200 1190 {}
C {devices/lab_pin.sym} 200 1250 0 0 {name=l305 lab=vss}
N 200 1160 280 1160 {}
N 160 1100 140 1100 {}
N 140 1100 140 1220 {}
N 140 1220 160 1220 {}
N 80 1160 140 1160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1100 0 0 {name=MPDB l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 1100 0 1 {name=l46 lab=vdd}
T {local pdb} 240 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1220 0 0 {name=MNDB l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 200 1220 0 1 {name=l47 lab=vss}
T {local pdb} 240 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 280 1160 0 1 {name=l48 lab=pdb}
N 560 1070 560 900 {}
N 560 1130 560 1190 {}
C {devices/lab_pin.sym} 560 1250 0 0 {name=l306 lab=vss}
N 560 1160 640 1160 {}
N 520 1100 500 1100 {}
N 500 1100 500 1220 {}
N 500 1220 520 1220 {}
N 440 1160 500 1160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1100 0 0 {name=MPFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 1100 0 1 {name=l49 lab=vdd}
T {fastb for the LPF switch} 600 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1220 0 0 {name=MNFB l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 1220 0 1 {name=l50 lab=vss}
T {fastb for the LPF switch} 600 1225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 1160 0 1 {name=l51 lab=fastb}
T {delayed fastb for the second switch} 80 1340 0 0 0.3 0.3 {}
N 100 1500 150 1500 {}
N 210 1500 340 1500 {}
N 260 1530 260 1500 {}
N 360 1440 340 1440 {}
N 340 1440 340 1560 {}
N 340 1560 360 1560 {}
N 400 1470 400 1530 {}
N 400 1500 540 1500 {}
N 560 1440 540 1440 {}
N 540 1440 540 1560 {}
N 540 1560 560 1560 {}
N 600 1470 600 1530 {}
N 600 1500 680 1500 {}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l307 lab=fastb}
T {RD with CD puts MSP2 about 0.45 ns behind MSP at ss_cold, where the eye is narrowest} 100 1390 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 1500 0 0 {name=l308 lab=fd}
C {devices/lab_pin.sym} 260 1590 0 0 {name=l309 lab=vss}
C {devices/lab_pin.sym} 400 1410 0 1 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 400 1440 0 1 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 400 1590 0 1 {name=l312 lab=vss}
C {devices/lab_pin.sym} 400 1560 0 1 {name=l313 lab=vss}
C {devices/lab_wire.sym} 470 1500 0 0 {name=l314 lab=fastd}
C {devices/lab_pin.sym} 600 1410 0 1 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 600 1440 0 1 {name=l316 lab=vdd}
C {devices/lab_pin.sym} 600 1590 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 600 1560 0 1 {name=l318 lab=vss}
C {devices/lab_pin.sym} 680 1500 0 1 {name=l319 lab=fastdb}
T {sized as the fastb inverter, so both switch gates rise alike} 620 1560 0 0 0.2 0.2 {}
T {tail reference} 880 800 0 0 0.3 0.3 {}
N 920 940 920 900 {}
N 920 1000 920 1030 {}
N 960 1060 1280 1060 {}
N 920 1120 1020 1120 {}
N 1020 1120 1020 1060 {}
N 920 1090 920 1270 {}
N 880 1300 840 1300 {}
N 920 1330 920 1370 {}
N 920 1430 920 1900 {}
N 820 1130 820 900 {}
N 820 1190 820 1210 {}
N 820 1210 920 1210 {}
N 1320 940 1320 900 {}
N 1320 1000 1320 1030 {}
N 1320 1090 1320 1270 {}
N 1280 1300 1260 1300 {}
N 1260 1300 1260 1200 {}
N 1260 1200 1320 1200 {}
N 1320 1330 1320 1370 {}
N 1320 1430 1320 1470 {}
N 1320 1530 1320 1900 {}
N 1320 1160 1440 1160 {}
N 1440 1160 1540 1160 {}
C {sg13g2_pr/rppd.sym} 920 970 0 0 {name=RRP w=1u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kohm, 100 mV} 950 960 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 920 1015 0 0 {name=l52 lab=srp}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1060 0 1 {name=MRP l=0.3u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1060 0 0 {name=l53 lab=vdd}
T {PMOS turn, 50 uA} 980 1030 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 920 1240 0 0 {name=l54 lab=vrp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1160 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1160 0 0 {name=l55 lab=pdb}
C {devices/lab_pin.sym} 820 1160 0 1 {name=l56 lab=vdd}
T {vrp to vdd in pd} 700 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MR0 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l57 lab=vss}
T {nbias copy 50 uA, reference density} 960 1310 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 920 1350 0 0 {name=l58 lab=sr0}
C {sg13g2_pr/rsil.sym} 920 1400 0 0 {name=RR0 w=0.5u l=68.8u model=rsil body=vss spiceprefix=X b=0 m=1}
T {1 kohm = 500 ohm x 100/50} 950 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 970 0 0 {name=RRP2 w=3u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {667 ohm, 100 mV} 1350 960 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1320 1015 0 0 {name=l59 lab=srp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1060 0 0 {name=MRP2 l=0.3u w=15u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1060 0 1 {name=l60 lab=vdd}
T {150 uA into the tail diode} 1360 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MRN l=0.5u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1300 0 1 {name=l61 lab=vss}
T {tail reference diode 150 uA, 5 uA/um} 1360 1310 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1320 1350 0 0 {name=l62 lab=srn}
C {sg13g2_pr/rsil.sym} 1320 1400 0 0 {name=RRN w=1.5u l=5u model=rsil body=vss spiceprefix=X b=0 m=1}
T {4 mV degeneration, short for tail headroom} 1350 1395 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1320 1450 0 0 {name=l63 lab=swr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1500 0 0 {name=MSWR l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l64 lab=pdb}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l65 lab=vss}
T {matches the tail foot switches, 10 uA/um} 1360 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1190 0 0 {name=MDT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1190 0 0 {name=l66 lab=pd}
C {devices/lab_pin.sym} 1440 1190 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1440 1220 0 1 {name=l68 lab=vss}
T {tail gates to vss in pd} 1480 1195 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1540 1160 0 1 {name=l69 lab=vtn}
T {helper bias} 1760 800 0 0 0.3 0.3 {}
N 1820 1030 1820 900 {}
N 1780 1060 1760 1060 {}
N 1760 1060 1760 1120 {}
N 1760 1120 1820 1120 {}
N 1820 1090 1820 1270 {}
N 1820 1330 1820 1370 {}
N 1820 1430 1820 1900 {}
N 1980 1030 1980 900 {}
N 1980 1090 1980 1160 {}
N 1980 1160 1820 1160 {}
N 1980 1160 2060 1160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1060 0 0 {name=MHB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1060 0 1 {name=l70 lab=vdd}
T {helper reference, one 40 uA finger} 1560 1075 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MHN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l71 lab=nbias}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l72 lab=vss}
T {nbias copy 40 uA} 1860 1310 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1820 1350 0 0 {name=l73 lab=shn}
C {sg13g2_pr/rsil.sym} 1820 1400 0 0 {name=RHN w=0.5u l=86u model=rsil body=vss spiceprefix=X b=0 m=1}
T {1.25 kohm = 500 ohm x 100/40} 1850 1395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1060 0 0 {name=MHU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1060 0 0 {name=l74 lab=pdb}
C {devices/lab_pin.sym} 1980 1060 0 1 {name=l75 lab=vdd}
T {vhp to vdd in pd} 2020 1030 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2060 1160 0 1 {name=l76 lab=vhp}
T {stage 1 level loop} 2560 800 0 0 0.3 0.3 {}
N 2700 970 2700 900 {}
N 2700 1030 2700 1050 {}
N 2700 1110 2700 1140 {}
N 2600 1140 2700 1140 {}
N 2700 1140 2800 1140 {}
N 2640 1300 2760 1300 {}
N 2600 1240 2680 1240 {}
N 2680 1240 2680 1300 {}
N 2600 1200 2600 1270 {}
N 2800 1200 2800 1270 {}
N 2800 1240 2900 1240 {}
N 2900 1240 3000 1240 {}
N 3000 1240 3080 1240 {}
N 2600 1330 2600 1900 {}
N 2800 1330 2800 1900 {}
N 2840 1170 3300 1170 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1000 0 0 {name=MLH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 1000 0 0 {name=l77 lab=pd}
C {devices/lab_pin.sym} 2700 1000 0 1 {name=l78 lab=vdd}
T {level amplifier header, off in pd} 2740 985 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2700 1040 0 0 {name=l79 lab=sl}
C {sg13g2_pr/rppd.sym} 2700 1080 0 0 {name=RLT w=1u l=54u model=rppd body=vss spiceprefix=X b=0 m=1}
T {14 kohm tail, 20 to 38 uA; a resistor needs no Vdsat at ss_cold} 2730 1075 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2650 1140 0 0 {name=l80 lab=tl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 1170 0 0 {name=MLA l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2560 1170 0 0 {name=l81 lab=t2}
C {devices/lab_pin.sym} 2600 1170 0 1 {name=l82 lab=vdd}
T {level amplifier pair, PMOS for inputs near 0.3 V} 2250 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1170 0 1 {name=MLB l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l83 lab=vdd}
T {level amplifier pair} 2860 1185 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2600 1220 0 0 {name=l84 lab=nla}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 1300 0 1 {name=MLN1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2600 1300 0 0 {name=l85 lab=vss}
T {mirror load, short so that its pole stays near 2 GHz} 2270 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1300 0 0 {name=MLN2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2800 1300 0 1 {name=l86 lab=vss}
T {mirror load} 2840 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 1270 0 0 {name=CLT model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1300 0 1 {name=l87 lab=vss}
T {0.3 pF with the MT1T gate, phase margin 58 to 66 degrees} 2880 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1270 0 0 {name=MLD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2960 1270 0 0 {name=l88 lab=pd}
C {devices/lab_pin.sym} 3000 1270 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 3000 1300 0 1 {name=l90 lab=vss}
T {trim gate to vss in pd} 3040 1275 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3080 1240 0 1 {name=l91 lab=vt1g}
T {level reference} 3240 800 0 0 0.3 0.3 {}
N 3200 1040 3300 1040 {}
N 3300 1040 3300 1070 {}
N 3300 1130 3300 1170 {}
N 3300 1170 3300 1470 {}
N 3300 1530 3300 1900 {}
N 3300 1170 3400 1170 {}
N 3400 1230 3400 1260 {}
N 3400 1320 3400 1400 {}
N 3400 1400 4400 1400 {}
C {devices/lab_wire.sym} 3100 1170 0 0 {name=l92 lab=vref}
C {sg13g2_pr/rhigh.sym} 3300 1100 0 0 {name=RDA w=0.5u l=89u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {vref = 0.28 vm + 0.38 te, and te = vm - Vgs of ME2} 3330 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3300 1500 0 0 {name=RDB w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {t2 falls with Vt: 0.22 V at ss_cold for stage 2 swing, 0.35 V at ff_hot for the M11 window} 3330 1495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 1200 0 0 {name=MRT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3360 1200 0 0 {name=l93 lab=pdb}
C {devices/lab_pin.sym} 3400 1200 0 1 {name=l94 lab=vss}
T {opens the te path in pd, where ME1 would pull te up and the mirror would lift vsv} 3420 1140 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 3400 1245 0 0 {name=l95 lab=vrt}
C {sg13g2_pr/rhigh.sym} 3400 1290 2 0 {name=RDT w=0.5u l=67.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {Vt term of the level reference} 3430 1285 0 0 0.2 0.2 {}
T {crossing-level servo} 4000 800 0 0 0.3 0.3 {}
N 4100 1050 4100 1340 {}
N 4100 1340 4360 1340 {}
N 4400 1370 4400 1400 {}
N 4400 1400 4500 1400 {}
N 4500 1400 4600 1400 {}
N 4600 1400 4600 1370 {}
N 4500 1400 4500 1430 {}
N 4440 1150 4560 1150 {}
N 4400 1210 4500 1210 {}
N 4500 1210 4500 1150 {}
N 4400 1180 4400 1310 {}
N 4400 1120 4400 900 {}
N 4600 1120 4600 900 {}
N 4600 1180 4600 1310 {}
N 4600 1260 4700 1260 {}
N 4700 1260 5520 1260 {}
N 4700 1120 4700 900 {}
N 4700 1180 4700 1200 {}
C {sg13g2_pr/rhigh.sym} 4070 1050 3 0 {name=RC1 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4040 1050 0 0 {name=l96 lab=op2}
T {50 kohm; op2 + on2 is constant while the tail and helpers are saturated, so vcm is the crossing level} 3420 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4130 1050 1 0 {name=RC2 w=0.5u l=16.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4160 1050 0 1 {name=l97 lab=on2}
T {50 kohm, common-mode sense} 4190 1060 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4100 1200 0 0 {name=l98 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 1340 0 0 {name=ME1 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4400 1340 0 1 {name=l99 lab=vss}
T {servo amplifier pair, wide so that te stays above the tail vdss at ss_cold} 3930 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 1340 0 1 {name=ME2 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4640 1340 0 1 {name=l100 lab=vm}
C {devices/lab_pin.sym} 4600 1340 0 0 {name=l101 lab=vss}
T {servo amplifier pair} 4680 1335 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4250 1400 0 0 {name=l102 lab=te}
C {sg13g2_pr/sg13_lv_nmos.sym} 4480 1460 0 0 {name=MTE l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4460 1460 0 0 {name=l103 lab=vtn}
C {devices/lab_pin.sym} 4500 1460 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 4500 1490 0 1 {name=l105 lab=vss}
T {amplifier tail 25 uA, one MRN finger, no resistor to save headroom} 4540 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4420 1150 0 1 {name=MEP1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4400 1150 0 0 {name=l106 lab=vdd}
T {mirror load, L 1 um for 33 dB of loop gain} 4130 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4580 1150 0 0 {name=MEP2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4600 1150 0 1 {name=l107 lab=vdd}
T {mirror load} 4620 1090 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4400 1260 0 0 {name=l108 lab=ea1}
C {devices/lab_wire.sym} 4650 1260 0 0 {name=l109 lab=vsv}
C {sg13g2_pr/cap_cmim.sym} 4700 1150 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {1.35 pF dominant pole, the largest MIM the kit draws; zero with RZ at 38 MHz for lead over the 50 MHz pole of RC1, RC2 into the ME1 gate} 4730 1140 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4700 1190 0 0 {name=l110 lab=vz}
C {sg13g2_pr/rppd.sym} 4700 1230 0 0 {name=RZ w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.1 kohm zero, unity gain 57 to 85 MHz, phase margin 60 to 62 degrees at the MPT gate} 4730 1215 0 0 0.2 0.2 {}
T {trim preset} 5480 800 0 0 0.3 0.3 {}
N 5580 1260 5620 1260 {}
N 5620 1070 5620 900 {}
N 5580 1100 5560 1100 {}
N 5560 1100 5560 1160 {}
N 5560 1160 5620 1160 {}
N 5620 1130 5620 1290 {}
N 5620 1350 5620 1380 {}
N 5620 1440 5620 1900 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5550 1240 1 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5550 1220 0 0 {name=l111 lab=pdb}
C {devices/lab_pin.sym} 5550 1260 1 0 {name=l112 lab=vdd}
T {holds vsv on the preset in pd} 5380 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1100 0 0 {name=MPR l=4.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5620 1100 0 1 {name=l113 lab=vdd}
T {trim replica at about its current density, so vsv starts within 42 mV of its operating value; 1/4.5 um for a drawable finger} 5660 1090 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 5620 1200 0 0 {name=l114 lab=vpr}
C {sg13g2_pr/rhigh.sym} 5620 1320 0 0 {name=RPR w=0.5u l=450u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {1.2 Mohm, about 1 uA in pd, 2 uA at ff_hot} 5650 1315 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 5620 1365 0 0 {name=l115 lab=vpf}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1410 0 0 {name=MPF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1410 0 0 {name=l116 lab=pd}
C {devices/lab_pin.sym} 5620 1410 0 1 {name=l117 lab=vss}
T {preset foot, off while awake} 5660 1420 0 0 0.2 0.2 {}
T {stage 1 offset loop} 4800 -700 0 0 0.3 0.3 {}
T {OTA on the filtered op1 - on1 charges CO while fast is high, CO holds the correction while fast is low} 4000 -660 0 0 0.2 0.2 {}
N 4000 -600 6100 -600 {}
N 4000 600 6100 600 {}
C {devices/lab_pin.sym} 4000 -600 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 4000 600 0 0 {name=l201 lab=vss}
N 4100 -40 4100 10 {}
N 4100 70 4100 100 {}
N 4100 100 4200 100 {}
N 4100 100 4100 130 {}
C {devices/lab_wire.sym} 4100 -40 0 0 {name=l202 lab=op1}
C {sg13g2_pr/rhigh.sym} 4100 40 0 0 {name=RO1 w=0.5u l=6u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {sense filter, pole near 120 MHz with the MO1 gate} 3860 20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4150 100 0 0 {name=l203 lab=sop}
C {sg13g2_pr/cap_cpara.sym} 4100 160 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4100 190 0 1 {name=l204 lab=vss}
N 4700 -40 4700 10 {}
N 4700 70 4700 100 {}
N 4600 100 4700 100 {}
N 4700 100 4700 130 {}
C {devices/lab_wire.sym} 4700 -40 0 0 {name=l205 lab=on1}
C {sg13g2_pr/rhigh.sym} 4700 40 0 0 {name=RO2 w=0.5u l=6u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {sense filter} 4730 30 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4650 100 0 0 {name=l206 lab=son}
C {sg13g2_pr/cap_cpara.sym} 4700 160 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4700 190 0 1 {name=l207 lab=vss}
N 4240 -600 4240 -180 {}
N 4560 -600 4560 -180 {}
N 4280 -150 4400 -150 {}
N 4400 -150 4520 -150 {}
N 4400 -150 4400 50 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -150 0 1 {name=MOP1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4240 -150 0 0 {name=l208 lab=vdd}
T {OTA mirror, 8 um2 for matching, weak inversion} 3900 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4540 -150 0 0 {name=MOP2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4560 -150 0 1 {name=l209 lab=vdd}
T {OTA mirror} 4590 -240 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4400 -100 0 0 {name=l210 lab=oa}
N 4240 -120 4240 -80 {}
N 4240 -80 4240 -30 {}
N 4240 30 4240 50 {}
N 4240 50 4240 70 {}
N 4240 50 4400 50 {}
C {sg13g2_pr/rhigh.sym} 4240 0 0 0 {name=RO3 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {lifts osa 0.18 V above the mirror gate, for MC1 and MC2 headroom} 3860 -20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4240 -60 0 0 {name=l211 lab=osa}
N 4560 -120 4560 -80 {}
N 4560 -80 4560 -30 {}
N 4560 30 4560 50 {}
N 4560 50 4560 70 {}
C {sg13g2_pr/rhigh.sym} 4560 0 0 0 {name=RO4 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {matches RO3, so vof balances at osa} 4590 -20 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4560 60 0 0 {name=l212 lab=ob}
N 4400 50 4480 50 {}
N 4540 50 4560 50 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4510 30 1 0 {name=MOC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4510 10 1 0 {name=l213 lab=fast}
C {devices/lab_pin.sym} 4510 50 3 0 {name=l214 lab=vdd}
T {joins the pair drains while fast is low, so vof parks at osa} 4420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 100 0 0 {name=MO1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4240 100 0 1 {name=l215 lab=vss}
T {OTA pair, 4 um2 for 1.9 mV sigma, about 1 mV at the stage 1 input} 3860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4580 100 0 1 {name=MO2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4560 100 0 0 {name=l216 lab=vss}
T {OTA pair} 4590 130 0 0 0.2 0.2 {}
N 4240 130 4240 160 {}
N 4240 160 4400 160 {}
N 4400 160 4560 160 {}
N 4560 160 4560 130 {}
N 4400 160 4400 190 {}
N 4400 250 4400 600 {}
C {devices/lab_wire.sym} 4320 160 0 0 {name=l217 lab=tos}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 220 0 0 {name=MOT l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4360 220 0 0 {name=l218 lab=vtn}
C {devices/lab_pin.sym} 4400 220 0 1 {name=l219 lab=vss}
T {OTA tail 20 uA = MRN x 2/15, on in both modes, so the mirror never steps} 4430 240 0 0 0.2 0.2 {}
N 4160 -600 4160 -140 {}
N 4160 -80 4240 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 -110 0 0 {name=MOU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 -110 0 0 {name=l220 lab=pdb}
C {devices/lab_pin.sym} 4160 -110 0 1 {name=l221 lab=vdd}
T {pd pull-up} 4020 -150 0 0 0.2 0.2 {}
N 4640 -600 4640 -140 {}
N 4560 -80 4640 -80 {}
N 4640 -80 4900 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4660 -110 0 1 {name=MOU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4680 -110 0 1 {name=l222 lab=pdb}
C {devices/lab_pin.sym} 4640 -110 0 0 {name=l223 lab=vdd}
T {pd pull-up} 4700 -150 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4780 -80 0 0 {name=l224 lab=vof}
C {sg13g2_pr/sg13_lv_pmos.sym} 4880 -50 0 0 {name=MOS l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4860 -50 0 0 {name=l225 lab=fastb}
C {devices/lab_pin.sym} 4900 -50 0 1 {name=l226 lab=vdd}
T {closes the loop while fast is high, W/L of 0.5/0.13 for the same on resistance} 4930 -60 0 0 0.2 0.2 {}
N 4900 -20 4900 40 {}
N 4900 40 4900 160 {}
N 4900 160 4900 260 {}
N 4900 40 5020 40 {}
N 5020 40 5020 70 {}
N 5020 130 5020 160 {}
N 4900 160 5020 160 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 100 0 0 {name=MOSD l=0.16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4980 100 0 0 {name=l227 lab=fast}
C {devices/lab_pin.sym} 5020 100 0 1 {name=l228 lab=vdd}
T {dummy takes back the switch charge, 0.6 of the MOS gate area} 5050 90 0 0 0.2 0.2 {}
N 4900 260 5000 260 {}
N 5000 260 5300 260 {}
C {devices/lab_wire.sym} 5150 260 0 0 {name=l229 lab=vos}
C {sg13g2_pr/cap_cpara.sym} 5000 290 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 5000 320 0 1 {name=l230 lab=vss}
N 5300 220 5300 260 {}
N 5300 260 5300 310 {}
N 5300 310 5300 440 {}
N 5300 440 5460 440 {}
N 5360 220 5360 310 {}
N 5360 160 5360 220 {}
C {sg13g2_pr/cap_cmim.sym} 5330 220 3 0 {name=CO model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {hold capacitor 55 fF, loop unity gain near 60 MHz in fast mode} 5230 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5330 290 1 0 {name=MOK l=120u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5330 270 1 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 5330 310 3 0 {name=l232 lab=vdd}
T {120 um leak to vor sets the DC point at no correction; shorter ones let the held value sag in the segment} 5160 350 0 0 0.2 0.2 {}
N 5360 160 5800 160 {}
N 5800 160 5800 440 {}
N 5800 440 5740 440 {}
N 5800 160 5850 160 {}
N 5850 -80 5850 160 {}
N 5850 160 5850 200 {}
C {devices/lab_wire.sym} 5600 160 0 0 {name=l233 lab=vor}
C {sg13g2_pr/cap_cpara.sym} 5850 230 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 5850 260 0 1 {name=l234 lab=vss}
N 5500 330 5500 410 {}
C {devices/lab_wire.sym} 5500 330 0 0 {name=l235 lab=op1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 440 0 0 {name=MC1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5500 440 0 1 {name=l236 lab=vss}
T {correction pair, short for little drain load on op1} 5380 380 0 0 0.2 0.2 {}
N 5700 330 5700 410 {}
C {devices/lab_wire.sym} 5700 330 0 0 {name=l237 lab=on1}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 440 0 1 {name=MC2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5700 440 0 0 {name=l238 lab=vss}
N 5500 470 5500 490 {}
N 5500 490 5600 490 {}
N 5600 490 5700 490 {}
N 5700 490 5700 470 {}
N 5600 490 5600 510 {}
N 5600 570 5600 600 {}
C {devices/lab_wire.sym} 5650 490 0 0 {name=l239 lab=tc}
C {sg13g2_pr/sg13_lv_nmos.sym} 5580 540 0 0 {name=MCT l=0.5u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5560 540 0 0 {name=l240 lab=vtn}
C {devices/lab_pin.sym} 5600 540 0 1 {name=l241 lab=vss}
T {correction tail 50 (ss_cold) to 82 uA (ff_hot), covers 3 sigma of stage 1 with the LPF error} 5640 550 0 0 0.2 0.2 {}
N 5780 -600 5780 -140 {}
N 5780 -80 5850 -80 {}
N 5850 -80 6000 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 -110 0 0 {name=MOU3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5740 -110 0 0 {name=l242 lab=pdb}
C {devices/lab_pin.sym} 5780 -110 0 1 {name=l243 lab=vdd}
T {pd pull-up} 5640 -150 0 0 0.2 0.2 {}
N 6000 -600 6000 -180 {}
N 6000 -120 6000 -80 {}
N 6000 -80 6000 -30 {}
N 6000 30 6000 50 {}
N 6000 50 6000 70 {}
N 6000 50 6080 50 {}
N 6080 -150 6080 50 {}
N 6040 -150 6080 -150 {}
N 6000 130 6000 600 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6020 -150 0 1 {name=MOR l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 6000 -150 0 0 {name=l244 lab=vdd}
T {replica of the osa half, so vor tracks osa at every corner} 6100 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6000 0 0 0 {name=RO5 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {as RO3} 6030 -10 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 6040 50 0 0 {name=l245 lab=orr}
C {sg13g2_pr/sg13_lv_nmos.sym} 5980 100 0 0 {name=MON l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5960 100 0 0 {name=l246 lab=vtn}
C {devices/lab_pin.sym} 6000 100 0 1 {name=l247 lab=vss}
T {half the OTA tail} 6030 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 3 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 470 0 0 {name=MSD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 270 400 3 0 {name=RF2 w=0.5u l=43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 180 1500 3 0 {name=RD w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 260 1560 0 0 {name=CD model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1440 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1560 0 0 {name=MND1 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1440 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1560 0 0 {name=MND2 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
