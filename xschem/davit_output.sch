v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
davit_output.sch    Class-AB output stage with Miller compensation
------------------------------------------------------------------} -600 -560 0 0 0.5 0.5 {}
T {Ports} -600 -380 0 0 0.5 0.5 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 -220 0 0 {name=p3 lab=GP}
C {ipin.sym} -480 -180 0 0 {name=p4 lab=GN}
C {iopin.sym} -480 -140 0 0 {name=p5 lab=FT2}
C {iopin.sym} -480 -100 0 0 {name=p6 lab=FB2}
C {opin.sym} -480 -60 0 0 {name=p7 lab=OUT}
C {ipin.sym} -480 -20 0 0 {name=p8 lab=VBP}
C {ipin.sym} -480 20 0 0 {name=p9 lab=VBN}
C {opin.sym} -480 60 0 0 {name=p10 lab=VABP}
C {opin.sym} -480 100 0 0 {name=p11 lab=VABN}
T {Class-AB control pair and output devices} 0 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -280 0 0 {name=MFP l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p12 sig_type=std_logic lab=VABP}
N 100 -310 100 -340 {lab=GN}
C {lab_pin.sym} 100 -340 0 1 {name=p13 sig_type=std_logic lab=GN}
N 100 -250 100 -220 {lab=GP}
C {lab_pin.sym} 100 -220 0 1 {name=p14 sig_type=std_logic lab=GP}
N 100 -280 200 -280 {lab=VDD}
C {lab_pin.sym} 200 -280 0 1 {name=p15 sig_type=std_logic lab=VDD}
T {class-AB pair, ratio to MPR2 sets quiescent} 10 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MFN l=0.5u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p16 sig_type=std_logic lab=VABN}
N 420 -310 420 -340 {lab=GP}
C {lab_pin.sym} 420 -340 0 1 {name=p17 sig_type=std_logic lab=GP}
N 420 -250 420 -220 {lab=GN}
C {lab_pin.sym} 420 -220 0 1 {name=p18 sig_type=std_logic lab=GN}
N 420 -280 520 -280 {lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=p19 sig_type=std_logic lab=VSS}
T {class-AB pair, ratio to MNR2 sets quiescent} 330 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -280 0 0 {name=MPO l=0.45u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=p20 sig_type=std_logic lab=GP}
N 740 -310 740 -340 {lab=VDD}
C {lab_pin.sym} 740 -340 0 1 {name=p21 sig_type=std_logic lab=VDD}
N 740 -250 740 -220 {lab=OUT}
C {lab_pin.sym} 740 -220 0 1 {name=p22 sig_type=std_logic lab=OUT}
N 740 -280 840 -280 {lab=VDD}
C {lab_pin.sym} 840 -280 0 1 {name=p23 sig_type=std_logic lab=VDD}
T {output PMOS, ratio to MPR1 sets quiescent} 650 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -280 0 0 {name=MNO l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=p24 sig_type=std_logic lab=GN}
N 1060 -310 1060 -340 {lab=OUT}
C {lab_pin.sym} 1060 -340 0 1 {name=p25 sig_type=std_logic lab=OUT}
N 1060 -250 1060 -220 {lab=VSS}
C {lab_pin.sym} 1060 -220 0 1 {name=p26 sig_type=std_logic lab=VSS}
N 1060 -280 1160 -280 {lab=VSS}
C {lab_pin.sym} 1160 -280 0 1 {name=p27 sig_type=std_logic lab=VSS}
T {output NMOS, ratio to MNR1 sets quiescent} 970 -200 0 0 0.25 0.25 {}
T {Class-AB reference stacks, 10 uA each} 0 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 140 0 0 {name=MPR1 l=0.45u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 140 0 0 {name=p28 sig_type=std_logic lab=PA}
N 100 110 100 80 {lab=VDD}
C {lab_pin.sym} 100 80 0 1 {name=p29 sig_type=std_logic lab=VDD}
N 100 170 100 200 {lab=PA}
C {lab_pin.sym} 100 200 0 1 {name=p30 sig_type=std_logic lab=PA}
N 100 140 200 140 {lab=VDD}
C {lab_pin.sym} 200 140 0 1 {name=p31 sig_type=std_logic lab=VDD}
T {stack first diode, copy of MPO} 10 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=MPR2 l=0.5u w=5.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=p32 sig_type=std_logic lab=VABP}
N 420 110 420 80 {lab=PA}
C {lab_pin.sym} 420 80 0 1 {name=p33 sig_type=std_logic lab=PA}
N 420 170 420 200 {lab=VABP}
C {lab_pin.sym} 420 200 0 1 {name=p34 sig_type=std_logic lab=VABP}
N 420 140 520 140 {lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=p35 sig_type=std_logic lab=VDD}
T {stack second diode, copy of MFP} 330 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 140 0 0 {name=MPRS l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 140 0 0 {name=p36 sig_type=std_logic lab=VBN}
N 740 110 740 80 {lab=VABP}
C {lab_pin.sym} 740 80 0 1 {name=p37 sig_type=std_logic lab=VABP}
N 740 170 740 200 {lab=VSS}
C {lab_pin.sym} 740 200 0 1 {name=p38 sig_type=std_logic lab=VSS}
N 740 140 840 140 {lab=VSS}
C {lab_pin.sym} 840 140 0 1 {name=p39 sig_type=std_logic lab=VSS}
T {stack sink, 10 uA, VBN copy} 650 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MNR1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 140 0 0 {name=p40 sig_type=std_logic lab=NA}
N 1060 110 1060 80 {lab=NA}
C {lab_pin.sym} 1060 80 0 1 {name=p41 sig_type=std_logic lab=NA}
N 1060 170 1060 200 {lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=p42 sig_type=std_logic lab=VSS}
N 1060 140 1160 140 {lab=VSS}
C {lab_pin.sym} 1160 140 0 1 {name=p43 sig_type=std_logic lab=VSS}
T {stack first diode, copy of MNO} 970 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 140 0 0 {name=MNR2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 140 0 0 {name=p44 sig_type=std_logic lab=VABN}
N 1380 110 1380 80 {lab=VABN}
C {lab_pin.sym} 1380 80 0 1 {name=p45 sig_type=std_logic lab=VABN}
N 1380 170 1380 200 {lab=NA}
C {lab_pin.sym} 1380 200 0 1 {name=p46 sig_type=std_logic lab=NA}
N 1380 140 1480 140 {lab=VSS}
C {lab_pin.sym} 1480 140 0 1 {name=p47 sig_type=std_logic lab=VSS}
T {stack second diode, copy of MFN} 1290 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 140 0 0 {name=MNRS l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 140 0 0 {name=p48 sig_type=std_logic lab=VBP}
N 1700 110 1700 80 {lab=VDD}
C {lab_pin.sym} 1700 80 0 1 {name=p49 sig_type=std_logic lab=VDD}
N 1700 170 1700 200 {lab=VABN}
C {lab_pin.sym} 1700 200 0 1 {name=p50 sig_type=std_logic lab=VABN}
N 1700 140 1800 140 {lab=VDD}
C {lab_pin.sym} 1800 140 0 1 {name=p51 sig_type=std_logic lab=VDD}
T {stack source, 10 uA, VBP copy} 1610 220 0 0 0.25 0.25 {}
T {Cascoded Miller compensation} 0 420 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 80 560 0 0 {name=C1 model=cap_cmim w=47.5u l=47.5u m=1 spiceprefix=X}
N 80 530 80 500 {lab=OUT}
C {lab_pin.sym} 80 500 0 1 {name=p52 sig_type=std_logic lab=OUT}
N 80 590 80 620 {lab=C1}
C {lab_pin.sym} 80 620 0 1 {name=p53 sig_type=std_logic lab=C1}
T {Miller cap to FT2, side sets bandwidth} 10 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 560 0 0 {name=RZ1 w=1u l=40u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 400 530 400 500 {lab=C1}
C {lab_pin.sym} 400 500 0 1 {name=p54 sig_type=std_logic lab=C1}
N 400 590 400 620 {lab=FT2}
C {lab_pin.sym} 400 620 0 1 {name=p55 sig_type=std_logic lab=FT2}
T {rsil zero resistor, length from sizing} 330 640 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 560 0 0 {name=C2 model=cap_cmim w=47.5u l=47.5u m=1 spiceprefix=X}
N 720 530 720 500 {lab=OUT}
C {lab_pin.sym} 720 500 0 1 {name=p56 sig_type=std_logic lab=OUT}
N 720 590 720 620 {lab=C2}
C {lab_pin.sym} 720 620 0 1 {name=p57 sig_type=std_logic lab=C2}
T {Miller cap to FB2, side sets bandwidth} 650 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1040 560 0 0 {name=RZ2 w=1u l=40u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1040 530 1040 500 {lab=C2}
C {lab_pin.sym} 1040 500 0 1 {name=p58 sig_type=std_logic lab=C2}
N 1040 590 1040 620 {lab=FB2}
C {lab_pin.sym} 1040 620 0 1 {name=p59 sig_type=std_logic lab=FB2}
T {rsil zero resistor, length from sizing} 970 640 0 0 0.25 0.25 {}
T {Wire loads} 0 840 0 0 0.5 0.5 {}
T {OUT and supply cross the cell, gates of output devices 20f} 0 875 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 980 0 0 {name=CW_VDD model=cparasitic C=30f spiceprefix=X}
N 40 950 40 930 {lab=VDD}
C {lab_pin.sym} 40 930 0 1 {name=p60 sig_type=std_logic lab=VDD}
N 40 1010 40 1030 {lab=VSS}
C {lab_pin.sym} 40 1030 0 1 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 980 0 0 {name=CW_GP model=cparasitic C=20f spiceprefix=X}
N 160 950 160 930 {lab=GP}
C {lab_pin.sym} 160 930 0 1 {name=p62 sig_type=std_logic lab=GP}
N 160 1010 160 1030 {lab=VSS}
C {lab_pin.sym} 160 1030 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 980 0 0 {name=CW_GN model=cparasitic C=20f spiceprefix=X}
N 280 950 280 930 {lab=GN}
C {lab_pin.sym} 280 930 0 1 {name=p64 sig_type=std_logic lab=GN}
N 280 1010 280 1030 {lab=VSS}
C {lab_pin.sym} 280 1030 0 1 {name=p65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 980 0 0 {name=CW_FT2 model=cparasitic C=20f spiceprefix=X}
N 400 950 400 930 {lab=FT2}
C {lab_pin.sym} 400 930 0 1 {name=p66 sig_type=std_logic lab=FT2}
N 400 1010 400 1030 {lab=VSS}
C {lab_pin.sym} 400 1030 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 980 0 0 {name=CW_FB2 model=cparasitic C=20f spiceprefix=X}
N 520 950 520 930 {lab=FB2}
C {lab_pin.sym} 520 930 0 1 {name=p68 sig_type=std_logic lab=FB2}
N 520 1010 520 1030 {lab=VSS}
C {lab_pin.sym} 520 1030 0 1 {name=p69 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 980 0 0 {name=CW_OUT model=cparasitic C=30f spiceprefix=X}
N 640 950 640 930 {lab=OUT}
C {lab_pin.sym} 640 930 0 1 {name=p70 sig_type=std_logic lab=OUT}
N 640 1010 640 1030 {lab=VSS}
C {lab_pin.sym} 640 1030 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 980 0 0 {name=CW_VBP model=cparasitic C=5f spiceprefix=X}
N 760 950 760 930 {lab=VBP}
C {lab_pin.sym} 760 930 0 1 {name=p72 sig_type=std_logic lab=VBP}
N 760 1010 760 1030 {lab=VSS}
C {lab_pin.sym} 760 1030 0 1 {name=p73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 980 0 0 {name=CW_VBN model=cparasitic C=5f spiceprefix=X}
N 880 950 880 930 {lab=VBN}
C {lab_pin.sym} 880 930 0 1 {name=p74 sig_type=std_logic lab=VBN}
N 880 1010 880 1030 {lab=VSS}
C {lab_pin.sym} 880 1030 0 1 {name=p75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 980 0 0 {name=CW_VABP model=cparasitic C=10f spiceprefix=X}
N 1000 950 1000 930 {lab=VABP}
C {lab_pin.sym} 1000 930 0 1 {name=p76 sig_type=std_logic lab=VABP}
N 1000 1010 1000 1030 {lab=VSS}
C {lab_pin.sym} 1000 1030 0 1 {name=p77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 980 0 0 {name=CW_VABN model=cparasitic C=10f spiceprefix=X}
N 1120 950 1120 930 {lab=VABN}
C {lab_pin.sym} 1120 930 0 1 {name=p78 sig_type=std_logic lab=VABN}
N 1120 1010 1120 1030 {lab=VSS}
C {lab_pin.sym} 1120 1030 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 980 0 0 {name=CW_PA model=cparasitic C=5f spiceprefix=X}
N 1240 950 1240 930 {lab=PA}
C {lab_pin.sym} 1240 930 0 1 {name=p80 sig_type=std_logic lab=PA}
N 1240 1010 1240 1030 {lab=VSS}
C {lab_pin.sym} 1240 1030 0 1 {name=p81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 980 0 0 {name=CW_NA model=cparasitic C=5f spiceprefix=X}
N 1360 950 1360 930 {lab=NA}
C {lab_pin.sym} 1360 930 0 1 {name=p82 sig_type=std_logic lab=NA}
N 1360 1010 1360 1030 {lab=VSS}
C {lab_pin.sym} 1360 1030 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 1160 0 0 {name=CW_C1 model=cparasitic C=5f spiceprefix=X}
N 40 1130 40 1110 {lab=C1}
C {lab_pin.sym} 40 1110 0 1 {name=p84 sig_type=std_logic lab=C1}
N 40 1190 40 1210 {lab=VSS}
C {lab_pin.sym} 40 1210 0 1 {name=p85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1160 0 0 {name=CW_C2 model=cparasitic C=5f spiceprefix=X}
N 160 1130 160 1110 {lab=C2}
C {lab_pin.sym} 160 1110 0 1 {name=p86 sig_type=std_logic lab=C2}
N 160 1190 160 1210 {lab=VSS}
C {lab_pin.sym} 160 1210 0 1 {name=p87 sig_type=std_logic lab=VSS}
T {sizes written by make size (sizing/history.csv, seed 1): C1, C2, MFN, MFP, MNO, MPO, RZ1, RZ2} -480 -480 0 0 0.3 0.3 {}
