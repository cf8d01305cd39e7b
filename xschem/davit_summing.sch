v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------
davit_summing.sch    Folded cascode summing stage
-------------------------------------------------} -600 -560 0 0 0.5 0.5 {}
T {Ports} -600 -380 0 0 0.5 0.5 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -480 -220 0 0 {name=p3 lab=FT1}
C {iopin.sym} -480 -180 0 0 {name=p4 lab=FT2}
C {iopin.sym} -480 -140 0 0 {name=p5 lab=FB1}
C {iopin.sym} -480 -100 0 0 {name=p6 lab=FB2}
C {opin.sym} -480 -60 0 0 {name=p7 lab=GP}
C {opin.sym} -480 -20 0 0 {name=p8 lab=GN}
C {ipin.sym} -480 20 0 0 {name=p9 lab=VBP}
C {ipin.sym} -480 60 0 0 {name=p10 lab=VCP}
C {ipin.sym} -480 100 0 0 {name=p11 lab=VCN}
C {ipin.sym} -480 140 0 0 {name=p12 lab=VBN}
C {ipin.sym} -480 180 0 0 {name=p13 lab=VABP}
C {ipin.sym} -480 220 0 0 {name=p14 lab=VABN}
T {Upper sources and cascodes} 0 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -280 0 0 {name=MS1 l=4u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p15 sig_type=std_logic lab=VBP}
N 100 -310 100 -340 {lab=VDD}
C {lab_pin.sym} 100 -340 0 1 {name=p16 sig_type=std_logic lab=VDD}
N 100 -250 100 -220 {lab=FT1}
C {lab_pin.sym} 100 -220 0 1 {name=p17 sig_type=std_logic lab=FT1}
N 100 -280 200 -280 {lab=VDD}
C {lab_pin.sym} 200 -280 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {upper source, 1.2 tails plus DAC, L 4u matching} 10 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=MS2 l=4u w=240u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p19 sig_type=std_logic lab=VBP}
N 420 -310 420 -340 {lab=VDD}
C {lab_pin.sym} 420 -340 0 1 {name=p20 sig_type=std_logic lab=VDD}
N 420 -250 420 -220 {lab=FT2}
C {lab_pin.sym} 420 -220 0 1 {name=p21 sig_type=std_logic lab=FT2}
N 420 -280 520 -280 {lab=VDD}
C {lab_pin.sym} 520 -280 0 1 {name=p22 sig_type=std_logic lab=VDD}
T {upper source, 1.2 tails plus DAC, L 4u matching} 330 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -280 0 0 {name=MC1 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=p23 sig_type=std_logic lab=VCP}
N 740 -310 740 -340 {lab=FT1}
C {lab_pin.sym} 740 -340 0 1 {name=p24 sig_type=std_logic lab=FT1}
N 740 -250 740 -220 {lab=X1}
C {lab_pin.sym} 740 -220 0 1 {name=p25 sig_type=std_logic lab=X1}
N 740 -280 840 -280 {lab=VDD}
C {lab_pin.sym} 840 -280 0 1 {name=p26 sig_type=std_logic lab=VDD}
T {upper cascode, L trades gain for pole} 650 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -280 0 0 {name=MC2 l=1u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=p27 sig_type=std_logic lab=VCP}
N 1060 -310 1060 -340 {lab=FT2}
C {lab_pin.sym} 1060 -340 0 1 {name=p28 sig_type=std_logic lab=FT2}
N 1060 -250 1060 -220 {lab=GP}
C {lab_pin.sym} 1060 -220 0 1 {name=p29 sig_type=std_logic lab=GP}
N 1060 -280 1160 -280 {lab=VDD}
C {lab_pin.sym} 1160 -280 0 1 {name=p30 sig_type=std_logic lab=VDD}
T {upper cascode, L trades gain for pole} 970 -200 0 0 0.25 0.25 {}
T {Floating source, branch 1} 0 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 140 0 0 {name=MFP l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 140 0 0 {name=p31 sig_type=std_logic lab=VABP}
N 100 110 100 80 {lab=Y1}
C {lab_pin.sym} 100 80 0 1 {name=p32 sig_type=std_logic lab=Y1}
N 100 170 100 200 {lab=X1}
C {lab_pin.sym} 100 200 0 1 {name=p33 sig_type=std_logic lab=X1}
N 100 140 200 140 {lab=VDD}
C {lab_pin.sym} 200 140 0 1 {name=p34 sig_type=std_logic lab=VDD}
T {copy of class-AB PMOS} 10 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 140 0 0 {name=MFN l=0.5u w=27u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=p35 sig_type=std_logic lab=VABN}
N 420 110 420 80 {lab=X1}
C {lab_pin.sym} 420 80 0 1 {name=p36 sig_type=std_logic lab=X1}
N 420 170 420 200 {lab=Y1}
C {lab_pin.sym} 420 200 0 1 {name=p37 sig_type=std_logic lab=Y1}
N 420 140 520 140 {lab=VSS}
C {lab_pin.sym} 520 140 0 1 {name=p38 sig_type=std_logic lab=VSS}
T {copy of class-AB NMOS} 330 220 0 0 0.25 0.25 {}
T {Lower cascodes and mirror} 0 420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 560 0 0 {name=MD1 l=0.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 560 0 0 {name=p39 sig_type=std_logic lab=VCN}
N 100 530 100 500 {lab=Y1}
C {lab_pin.sym} 100 500 0 1 {name=p40 sig_type=std_logic lab=Y1}
N 100 590 100 620 {lab=FB1}
C {lab_pin.sym} 100 620 0 1 {name=p41 sig_type=std_logic lab=FB1}
N 100 560 200 560 {lab=VSS}
C {lab_pin.sym} 200 560 0 1 {name=p42 sig_type=std_logic lab=VSS}
T {lower cascode, short L for GN headroom} 10 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=MD2 l=0.5u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 560 0 0 {name=p43 sig_type=std_logic lab=VCN}
N 420 530 420 500 {lab=GN}
C {lab_pin.sym} 420 500 0 1 {name=p44 sig_type=std_logic lab=GN}
N 420 590 420 620 {lab=FB2}
C {lab_pin.sym} 420 620 0 1 {name=p45 sig_type=std_logic lab=FB2}
N 420 560 520 560 {lab=VSS}
C {lab_pin.sym} 520 560 0 1 {name=p46 sig_type=std_logic lab=VSS}
T {lower cascode, short L for GN headroom} 330 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 560 0 0 {name=MM1 l=4u w=330u ng=33 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 560 0 0 {name=p47 sig_type=std_logic lab=Y1}
N 740 530 740 500 {lab=FB1}
C {lab_pin.sym} 740 500 0 1 {name=p48 sig_type=std_logic lab=FB1}
N 740 590 740 620 {lab=S1}
C {lab_pin.sym} 740 620 0 1 {name=p49 sig_type=std_logic lab=S1}
N 740 560 840 560 {lab=VSS}
C {lab_pin.sym} 840 560 0 1 {name=p50 sig_type=std_logic lab=VSS}
T {mirror, L 4u, 960 um2 floor for tracking} 650 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 0 {name=MM2 l=4u w=330u ng=33 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 560 0 0 {name=p51 sig_type=std_logic lab=Y1}
N 1060 530 1060 500 {lab=FB2}
C {lab_pin.sym} 1060 500 0 1 {name=p52 sig_type=std_logic lab=FB2}
N 1060 590 1060 620 {lab=S2}
C {lab_pin.sym} 1060 620 0 1 {name=p53 sig_type=std_logic lab=S2}
N 1060 560 1160 560 {lab=VSS}
C {lab_pin.sym} 1160 560 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {mirror, L 4u, 960 um2 floor for tracking} 970 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1360 560 0 0 {name=R1 w=12u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1360 530 1360 500 {lab=S1}
C {lab_pin.sym} 1360 500 0 1 {name=p55 sig_type=std_logic lab=S1}
N 1360 590 1360 620 {lab=VSS}
C {lab_pin.sym} 1360 620 0 1 {name=p56 sig_type=std_logic lab=VSS}
T {rppd degeneration, 12u wide for matching} 1290 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1680 560 0 0 {name=R2 w=12u l=24u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1680 530 1680 500 {lab=S2}
C {lab_pin.sym} 1680 500 0 1 {name=p57 sig_type=std_logic lab=S2}
N 1680 590 1680 620 {lab=VSS}
C {lab_pin.sym} 1680 620 0 1 {name=p58 sig_type=std_logic lab=VSS}
T {rppd degeneration, 12u wide for matching} 1610 640 0 0 0.25 0.25 {}
T {Wire loads} 0 840 0 0 0.5 0.5 {}
T {Ports 10f to 30f, local nodes 5f to 15f, VBN is a port stub} 0 875 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 980 0 0 {name=CW_VDD model=cparasitic C=30f spiceprefix=X}
N 40 950 40 930 {lab=VDD}
C {lab_pin.sym} 40 930 0 1 {name=p59 sig_type=std_logic lab=VDD}
N 40 1010 40 1030 {lab=VSS}
C {lab_pin.sym} 40 1030 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 980 0 0 {name=CW_FT1 model=cparasitic C=20f spiceprefix=X}
N 160 950 160 930 {lab=FT1}
C {lab_pin.sym} 160 930 0 1 {name=p61 sig_type=std_logic lab=FT1}
N 160 1010 160 1030 {lab=VSS}
C {lab_pin.sym} 160 1030 0 1 {name=p62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 980 0 0 {name=CW_FT2 model=cparasitic C=20f spiceprefix=X}
N 280 950 280 930 {lab=FT2}
C {lab_pin.sym} 280 930 0 1 {name=p63 sig_type=std_logic lab=FT2}
N 280 1010 280 1030 {lab=VSS}
C {lab_pin.sym} 280 1030 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 980 0 0 {name=CW_FB1 model=cparasitic C=20f spiceprefix=X}
N 400 950 400 930 {lab=FB1}
C {lab_pin.sym} 400 930 0 1 {name=p65 sig_type=std_logic lab=FB1}
N 400 1010 400 1030 {lab=VSS}
C {lab_pin.sym} 400 1030 0 1 {name=p66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 980 0 0 {name=CW_FB2 model=cparasitic C=20f spiceprefix=X}
N 520 950 520 930 {lab=FB2}
C {lab_pin.sym} 520 930 0 1 {name=p67 sig_type=std_logic lab=FB2}
N 520 1010 520 1030 {lab=VSS}
C {lab_pin.sym} 520 1030 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 980 0 0 {name=CW_GP model=cparasitic C=20f spiceprefix=X}
N 640 950 640 930 {lab=GP}
C {lab_pin.sym} 640 930 0 1 {name=p69 sig_type=std_logic lab=GP}
N 640 1010 640 1030 {lab=VSS}
C {lab_pin.sym} 640 1030 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 980 0 0 {name=CW_GN model=cparasitic C=20f spiceprefix=X}
N 760 950 760 930 {lab=GN}
C {lab_pin.sym} 760 930 0 1 {name=p71 sig_type=std_logic lab=GN}
N 760 1010 760 1030 {lab=VSS}
C {lab_pin.sym} 760 1030 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 980 0 0 {name=CW_VBP model=cparasitic C=20f spiceprefix=X}
N 880 950 880 930 {lab=VBP}
C {lab_pin.sym} 880 930 0 1 {name=p73 sig_type=std_logic lab=VBP}
N 880 1010 880 1030 {lab=VSS}
C {lab_pin.sym} 880 1030 0 1 {name=p74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 980 0 0 {name=CW_VCP model=cparasitic C=10f spiceprefix=X}
N 1000 950 1000 930 {lab=VCP}
C {lab_pin.sym} 1000 930 0 1 {name=p75 sig_type=std_logic lab=VCP}
N 1000 1010 1000 1030 {lab=VSS}
C {lab_pin.sym} 1000 1030 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 980 0 0 {name=CW_VCN model=cparasitic C=10f spiceprefix=X}
N 1120 950 1120 930 {lab=VCN}
C {lab_pin.sym} 1120 930 0 1 {name=p77 sig_type=std_logic lab=VCN}
N 1120 1010 1120 1030 {lab=VSS}
C {lab_pin.sym} 1120 1030 0 1 {name=p78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 980 0 0 {name=CW_VBN model=cparasitic C=5f spiceprefix=X}
N 1240 950 1240 930 {lab=VBN}
C {lab_pin.sym} 1240 930 0 1 {name=p79 sig_type=std_logic lab=VBN}
N 1240 1010 1240 1030 {lab=VSS}
C {lab_pin.sym} 1240 1030 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 980 0 0 {name=CW_VABP model=cparasitic C=10f spiceprefix=X}
N 1360 950 1360 930 {lab=VABP}
C {lab_pin.sym} 1360 930 0 1 {name=p81 sig_type=std_logic lab=VABP}
N 1360 1010 1360 1030 {lab=VSS}
C {lab_pin.sym} 1360 1030 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 1160 0 0 {name=CW_VABN model=cparasitic C=10f spiceprefix=X}
N 40 1130 40 1110 {lab=VABN}
C {lab_pin.sym} 40 1110 0 1 {name=p83 sig_type=std_logic lab=VABN}
N 40 1190 40 1210 {lab=VSS}
C {lab_pin.sym} 40 1210 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1160 0 0 {name=CW_X1 model=cparasitic C=10f spiceprefix=X}
N 160 1130 160 1110 {lab=X1}
C {lab_pin.sym} 160 1110 0 1 {name=p85 sig_type=std_logic lab=X1}
N 160 1190 160 1210 {lab=VSS}
C {lab_pin.sym} 160 1210 0 1 {name=p86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 1160 0 0 {name=CW_Y1 model=cparasitic C=15f spiceprefix=X}
N 280 1130 280 1110 {lab=Y1}
C {lab_pin.sym} 280 1110 0 1 {name=p87 sig_type=std_logic lab=Y1}
N 280 1190 280 1210 {lab=VSS}
C {lab_pin.sym} 280 1210 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1160 0 0 {name=CW_S1 model=cparasitic C=5f spiceprefix=X}
N 400 1130 400 1110 {lab=S1}
C {lab_pin.sym} 400 1110 0 1 {name=p89 sig_type=std_logic lab=S1}
N 400 1190 400 1210 {lab=VSS}
C {lab_pin.sym} 400 1210 0 1 {name=p90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1160 0 0 {name=CW_S2 model=cparasitic C=5f spiceprefix=X}
N 520 1130 520 1110 {lab=S2}
C {lab_pin.sym} 520 1110 0 1 {name=p91 sig_type=std_logic lab=S2}
N 520 1190 520 1210 {lab=VSS}
C {lab_pin.sym} 520 1210 0 1 {name=p92 sig_type=std_logic lab=VSS}
T {sizes written by make size (sizing/history.csv, seed 1): MC1, MC2, MD1, MD2, MFN, MFP, MM1, MM2, MS1, MS2, R1, R2} -480 -480 0 0 0.3 0.3 {}
