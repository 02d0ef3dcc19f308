v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=pdin}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=tm}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=tdata}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=3.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p8 lab=pdin}
C {devices/lab_pin.sym} -20 0 0 0 {name=p9 lab=gsink}
C {devices/lab_pin.sym} 20 30 0 1 {name=p10 lab=s30}
C {devices/lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
T {30 uA sink, 14 % above the nbias density because it runs at Vds 0.2 V} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 360 0 0 0 {name=R1 w=0.5u l=100.9u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=p12 lab=s30}
C {devices/lab_pin.sym} 360 30 0 1 {name=p13 lab=vss}
T {1.44 kohm} 300 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.5u w=5.67u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=p14 lab=steer}
C {devices/lab_pin.sym} 700 0 0 0 {name=p15 lab=gsink}
C {devices/lab_pin.sym} 740 30 0 1 {name=p16 lab=s50}
C {devices/lab_pin.sym} 740 0 0 1 {name=p17 lab=vss}
T {50 uA sink, same density as M1} 660 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1080 0 0 0 {name=R2 w=0.5u l=61u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=p18 lab=s50}
C {devices/lab_pin.sym} 1080 30 0 1 {name=p19 lab=vss}
T {0.87 kohm} 1020 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=p20 lab=pdin}
C {devices/lab_pin.sym} 1420 0 0 0 {name=p21 lab=data}
C {devices/lab_pin.sym} 1460 30 0 1 {name=p22 lab=steer}
C {devices/lab_pin.sym} 1460 0 0 1 {name=p23 lab=vss}
T {steers 50 uA into pdin, 50 mV drop at ss_cold} 1380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=p24 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=p25 lab=datab}
C {devices/lab_pin.sym} 1820 30 0 1 {name=p26 lab=steer}
C {devices/lab_pin.sym} 1820 0 0 1 {name=p27 lab=vss}
T {dump side, holds steer near 0.45 V so that M3 turns on without a reverse spike} 1740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=p28 lab=nbias}
C {devices/lab_pin.sym} -20 260 0 0 {name=p29 lab=en}
C {devices/lab_pin.sym} 20 290 0 1 {name=p30 lab=gsink}
C {devices/lab_pin.sym} 20 260 0 1 {name=p31 lab=vss}
T {passes nbias to the sink gates while enabled} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 230 0 1 {name=p32 lab=nbias}
C {devices/lab_pin.sym} 340 260 0 0 {name=p33 lab=enb}
C {devices/lab_pin.sym} 380 290 0 1 {name=p34 lab=gsink}
C {devices/lab_pin.sym} 380 260 0 1 {name=p35 lab=vdd}
T {PMOS half of the pass gate, M5 alone is near its threshold at ss_cold} 300 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 1 {name=p36 lab=gsink}
C {devices/lab_pin.sym} 700 260 0 0 {name=p37 lab=enb}
C {devices/lab_pin.sym} 740 290 0 1 {name=p38 lab=vss}
C {devices/lab_pin.sym} 740 260 0 1 {name=p39 lab=vss}
T {sink gates to vss when off} 660 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 230 0 1 {name=p40 lab=vdd}
C {devices/lab_pin.sym} 1060 260 0 0 {name=p41 lab=pd}
C {devices/lab_pin.sym} 1100 290 0 1 {name=p42 lab=pdb}
C {devices/lab_pin.sym} 1100 260 0 1 {name=p43 lab=vdd}
T {pdb inverter} 1020 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 230 0 1 {name=p44 lab=pdb}
C {devices/lab_pin.sym} 1420 260 0 0 {name=p45 lab=pd}
C {devices/lab_pin.sym} 1460 290 0 1 {name=p46 lab=vss}
C {devices/lab_pin.sym} 1460 260 0 1 {name=p47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=p48 lab=vdd}
C {devices/lab_pin.sym} 1780 260 0 0 {name=p49 lab=tm}
C {devices/lab_pin.sym} 1820 290 0 1 {name=p50 lab=enb}
C {devices/lab_pin.sym} 1820 260 0 1 {name=p51 lab=vdd}
T {enb = not (tm and pdb)} 1740 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=p52 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=p53 lab=pdb}
C {devices/lab_pin.sym} 20 550 0 1 {name=p54 lab=enb}
C {devices/lab_pin.sym} 20 520 0 1 {name=p55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 1 {name=p56 lab=enb}
C {devices/lab_pin.sym} 340 520 0 0 {name=p57 lab=tm}
C {devices/lab_pin.sym} 380 550 0 1 {name=p58 lab=nand1}
C {devices/lab_pin.sym} 380 520 0 1 {name=p59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 1 {name=p60 lab=nand1}
C {devices/lab_pin.sym} 700 520 0 0 {name=p61 lab=pdb}
C {devices/lab_pin.sym} 740 550 0 1 {name=p62 lab=vss}
C {devices/lab_pin.sym} 740 520 0 1 {name=p63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=p64 lab=vdd}
C {devices/lab_pin.sym} 1060 520 0 0 {name=p65 lab=enb}
C {devices/lab_pin.sym} 1100 550 0 1 {name=p66 lab=en}
C {devices/lab_pin.sym} 1100 520 0 1 {name=p67 lab=vdd}
T {en inverter} 1020 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 1 {name=p68 lab=en}
C {devices/lab_pin.sym} 1420 520 0 0 {name=p69 lab=enb}
C {devices/lab_pin.sym} 1460 550 0 1 {name=p70 lab=vss}
C {devices/lab_pin.sym} 1460 520 0 1 {name=p71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=p72 lab=vdd}
C {devices/lab_pin.sym} 1780 520 0 0 {name=p73 lab=tdata}
C {devices/lab_pin.sym} 1820 550 0 1 {name=p74 lab=datab}
C {devices/lab_pin.sym} 1820 520 0 1 {name=p75 lab=vdd}
T {datab = not (tdata and en)} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=p76 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=p77 lab=en}
C {devices/lab_pin.sym} 20 810 0 1 {name=p78 lab=datab}
C {devices/lab_pin.sym} 20 780 0 1 {name=p79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 1 {name=p80 lab=datab}
C {devices/lab_pin.sym} 340 780 0 0 {name=p81 lab=tdata}
C {devices/lab_pin.sym} 380 810 0 1 {name=p82 lab=nand2}
C {devices/lab_pin.sym} 380 780 0 1 {name=p83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 1 {name=p84 lab=nand2}
C {devices/lab_pin.sym} 700 780 0 0 {name=p85 lab=en}
C {devices/lab_pin.sym} 740 810 0 1 {name=p86 lab=vss}
C {devices/lab_pin.sym} 740 780 0 1 {name=p87 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 750 0 1 {name=p88 lab=vdd}
C {devices/lab_pin.sym} 1060 780 0 0 {name=p89 lab=datab}
C {devices/lab_pin.sym} 1100 810 0 1 {name=p90 lab=data}
C {devices/lab_pin.sym} 1100 780 0 1 {name=p91 lab=vdd}
T {data inverter, kept small for 30 ps edges and little feedthrough} 1020 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 1 {name=p92 lab=data}
C {devices/lab_pin.sym} 1420 780 0 0 {name=p93 lab=datab}
C {devices/lab_pin.sym} 1460 810 0 1 {name=p94 lab=vss}
C {devices/lab_pin.sym} 1460 780 0 1 {name=p95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 780 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1800 750 0 1 {name=p96 lab=pdin}
C {devices/lab_pin.sym} 1800 810 0 1 {name=p97 lab=vss}
T {wire to the preamplifier input} 1740 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 1 {name=p98 lab=steer}
C {devices/lab_pin.sym} 0 1070 0 1 {name=p99 lab=vss}
T {wire between M2, M3, M4} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 1040 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=p100 lab=gsink}
C {devices/lab_pin.sym} 360 1070 0 1 {name=p101 lab=vss}
T {wire to the sink gates} 300 1100 0 0 0.2 0.2 {}
T {pdin 0.2 < 0.25 V < 0.3 V, held by the preamplifier} -400 -900 0 0 0.3 0.3 {}
T {steer 0.2 V while data is high, 0.45 V while data is low (tt)} -400 -860 0 0 0.3 0.3 {}
T {gsink equals nbias while tm is high and pd is low, otherwise vss} -400 -820 0 0 0.3 0.3 {}
