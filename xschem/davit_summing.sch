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
C {ipin.sym} -480 20 0 0 {name=p9 lab=VBS}
C {ipin.sym} -480 60 0 0 {name=p10 lab=VCP}
C {ipin.sym} -480 100 0 0 {name=p11 lab=VCN}
C {ipin.sym} -480 140 0 0 {name=p12 lab=VBN}
C {ipin.sym} -480 180 0 0 {name=p13 lab=VABP}
C {ipin.sym} -480 220 0 0 {name=p14 lab=VABN}
T {Upper sources and cascodes} 0 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -280 0 0 {name=MS1 l=4u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p15 sig_type=std_logic lab=VBS}
N 100 -310 100 -340 {lab=T1}
C {lab_pin.sym} 100 -340 0 1 {name=p16 sig_type=std_logic lab=T1}
N 100 -250 100 -220 {lab=FT1}
C {lab_pin.sym} 100 -220 0 1 {name=p17 sig_type=std_logic lab=FT1}
N 100 -280 200 -280 {lab=VDD}
C {lab_pin.sym} 200 -280 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {upper source, 1.2 tails plus DAC, L 4u matching} 10 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=MS2 l=4u w=480u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p19 sig_type=std_logic lab=VBS}
N 420 -310 420 -340 {lab=T2}
C {lab_pin.sym} 420 -340 0 1 {name=p20 sig_type=std_logic lab=T2}
N 420 -250 420 -220 {lab=FT2}
C {lab_pin.sym} 420 -220 0 1 {name=p21 sig_type=std_logic lab=FT2}
N 420 -280 520 -280 {lab=VDD}
C {lab_pin.sym} 520 -280 0 1 {name=p22 sig_type=std_logic lab=VDD}
T {upper source, 1.2 tails plus DAC, L 4u matching} 330 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 -280 0 0 {name=RS1 w=12u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 -310 720 -340 {lab=VDD}
C {lab_pin.sym} 720 -340 0 1 {name=p23 sig_type=std_logic lab=VDD}
N 720 -250 720 -220 {lab=T1}
C {lab_pin.sym} 720 -220 0 1 {name=p24 sig_type=std_logic lab=T1}
T {rppd degeneration, cuts noise and mismatch} 650 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1040 -280 0 0 {name=RS2 w=12u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1040 -310 1040 -340 {lab=VDD}
C {lab_pin.sym} 1040 -340 0 1 {name=p25 sig_type=std_logic lab=VDD}
N 1040 -250 1040 -220 {lab=T2}
C {lab_pin.sym} 1040 -220 0 1 {name=p26 sig_type=std_logic lab=T2}
T {rppd degeneration, cuts noise and mismatch} 970 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -280 0 0 {name=MC1 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 0 {name=p27 sig_type=std_logic lab=VCP}
N 1380 -310 1380 -340 {lab=FT1}
C {lab_pin.sym} 1380 -340 0 1 {name=p28 sig_type=std_logic lab=FT1}
N 1380 -250 1380 -220 {lab=X1}
C {lab_pin.sym} 1380 -220 0 1 {name=p29 sig_type=std_logic lab=X1}
N 1380 -280 1480 -280 {lab=VDD}
C {lab_pin.sym} 1480 -280 0 1 {name=p30 sig_type=std_logic lab=VDD}
T {upper cascode, short L, low Vdsat for GP} 1290 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -280 0 0 {name=MC2 l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -280 0 0 {name=p31 sig_type=std_logic lab=VCP}
N 1700 -310 1700 -340 {lab=FT2}
C {lab_pin.sym} 1700 -340 0 1 {name=p32 sig_type=std_logic lab=FT2}
N 1700 -250 1700 -220 {lab=GP}
C {lab_pin.sym} 1700 -220 0 1 {name=p33 sig_type=std_logic lab=GP}
N 1700 -280 1800 -280 {lab=VDD}
C {lab_pin.sym} 1800 -280 0 1 {name=p34 sig_type=std_logic lab=VDD}
T {upper cascode, short L, low Vdsat for GP} 1610 -200 0 0 0.25 0.25 {}
T {Floating source, branch 1} 0 -20 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 120 0 0 {name=MFP l=0.5u w=45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 120 0 0 {name=p35 sig_type=std_logic lab=VABP}
N 100 90 100 60 {lab=Z1}
C {lab_pin.sym} 100 60 0 1 {name=p36 sig_type=std_logic lab=Z1}
N 100 150 100 180 {lab=X1}
C {lab_pin.sym} 100 180 0 1 {name=p37 sig_type=std_logic lab=X1}
N 100 120 200 120 {lab=VDD}
C {lab_pin.sym} 200 120 0 1 {name=p38 sig_type=std_logic lab=VDD}
T {copy of class-AB PMOS} 10 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MFN l=0.5u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=p39 sig_type=std_logic lab=Z1}
N 420 90 420 60 {lab=X1}
C {lab_pin.sym} 420 60 0 1 {name=p40 sig_type=std_logic lab=X1}
N 420 150 420 180 {lab=Y1}
C {lab_pin.sym} 420 180 0 1 {name=p41 sig_type=std_logic lab=Y1}
N 420 120 520 120 {lab=VSS}
C {lab_pin.sym} 520 120 0 1 {name=p42 sig_type=std_logic lab=VSS}
T {mirrors MNX, halves share the branch} 330 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=MNX l=0.5u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=p101 sig_type=std_logic lab=Z1}
N 740 90 740 60 {lab=Z1}
C {lab_pin.sym} 740 60 0 1 {name=p102 sig_type=std_logic lab=Z1}
N 740 150 740 180 {lab=Y1}
C {lab_pin.sym} 740 180 0 1 {name=p103 sig_type=std_logic lab=Y1}
N 740 120 840 120 {lab=VSS}
C {lab_pin.sym} 840 120 0 1 {name=p104 sig_type=std_logic lab=VSS}
T {diode under MFP, wide for MFP's drain room} 650 200 0 0 0.25 0.25 {}
T {Lower cascodes and mirror} 0 380 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 520 0 0 {name=MD1 l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 520 0 0 {name=p43 sig_type=std_logic lab=VCN}
N 100 490 100 460 {lab=Y1}
C {lab_pin.sym} 100 460 0 1 {name=p44 sig_type=std_logic lab=Y1}
N 100 550 100 580 {lab=FB1}
C {lab_pin.sym} 100 580 0 1 {name=p45 sig_type=std_logic lab=FB1}
N 100 520 200 520 {lab=VSS}
C {lab_pin.sym} 200 520 0 1 {name=p46 sig_type=std_logic lab=VSS}
T {lower cascode, short L for GN headroom} 10 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 520 0 0 {name=MD2 l=0.5u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=p47 sig_type=std_logic lab=VCN}
N 420 490 420 460 {lab=GN}
C {lab_pin.sym} 420 460 0 1 {name=p48 sig_type=std_logic lab=GN}
N 420 550 420 580 {lab=FB2}
C {lab_pin.sym} 420 580 0 1 {name=p49 sig_type=std_logic lab=FB2}
N 420 520 520 520 {lab=VSS}
C {lab_pin.sym} 520 520 0 1 {name=p50 sig_type=std_logic lab=VSS}
T {lower cascode, short L for GN headroom} 330 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 520 0 0 {name=MM1 l=4u w=360u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 520 0 0 {name=p51 sig_type=std_logic lab=Y1}
N 740 490 740 460 {lab=FB1}
C {lab_pin.sym} 740 460 0 1 {name=p52 sig_type=std_logic lab=FB1}
N 740 550 740 580 {lab=S1}
C {lab_pin.sym} 740 580 0 1 {name=p53 sig_type=std_logic lab=S1}
N 740 520 840 520 {lab=VSS}
C {lab_pin.sym} 840 520 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {mirror, L 4u, area for tracking} 650 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 520 0 0 {name=MM2 l=4u w=360u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 520 0 0 {name=p55 sig_type=std_logic lab=Y1}
N 1060 490 1060 460 {lab=FB2}
C {lab_pin.sym} 1060 460 0 1 {name=p56 sig_type=std_logic lab=FB2}
N 1060 550 1060 580 {lab=S2}
C {lab_pin.sym} 1060 580 0 1 {name=p57 sig_type=std_logic lab=S2}
N 1060 520 1160 520 {lab=VSS}
C {lab_pin.sym} 1160 520 0 1 {name=p58 sig_type=std_logic lab=VSS}
T {mirror, L 4u, area for tracking} 970 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1360 520 0 0 {name=R1 w=12u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1360 490 1360 460 {lab=S1}
C {lab_pin.sym} 1360 460 0 1 {name=p59 sig_type=std_logic lab=S1}
N 1360 550 1360 580 {lab=VSS}
C {lab_pin.sym} 1360 580 0 1 {name=p60 sig_type=std_logic lab=VSS}
T {rppd degeneration, 12u wide for matching} 1290 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1680 520 0 0 {name=R2 w=12u l=18u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1680 490 1680 460 {lab=S2}
C {lab_pin.sym} 1680 460 0 1 {name=p61 sig_type=std_logic lab=S2}
N 1680 550 1680 580 {lab=VSS}
C {lab_pin.sym} 1680 580 0 1 {name=p62 sig_type=std_logic lab=VSS}
T {rppd degeneration, 12u wide for matching} 1610 600 0 0 0.25 0.25 {}
T {sizes written by make size (sizing/history.csv, seed 1, lower mirror moved from 35 to 36 fingers): MC1, MC2, MFP, MM1, MM2, MS1, MS2, R1, R2, RS1, RS2} -480 -480 0 0 0.3 0.3 {}
