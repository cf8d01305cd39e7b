v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------
davit_output.sch    Class-AB output stage and compensation
----------------------------------------------------------} -600 -560 0 0 0.5 0.5 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -280 0 0 {name=MFP l=0.5u w=45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p12 sig_type=std_logic lab=VABP}
N 100 -310 100 -340 {lab=GN}
C {lab_pin.sym} 100 -340 0 1 {name=p13 sig_type=std_logic lab=GN}
N 100 -250 100 -220 {lab=GP}
C {lab_pin.sym} 100 -220 0 1 {name=p14 sig_type=std_logic lab=GP}
N 100 -280 200 -280 {lab=VDD}
C {lab_pin.sym} 200 -280 0 1 {name=p15 sig_type=std_logic lab=VDD}
T {class-AB pair, 40 uA, four times MPR2} 10 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MFN l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p16 sig_type=std_logic lab=VABN}
N 420 -310 420 -340 {lab=GP}
C {lab_pin.sym} 420 -340 0 1 {name=p17 sig_type=std_logic lab=GP}
N 420 -250 420 -220 {lab=GN}
C {lab_pin.sym} 420 -220 0 1 {name=p18 sig_type=std_logic lab=GN}
N 420 -280 520 -280 {lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=p19 sig_type=std_logic lab=VSS}
T {class-AB pair, 40 uA, four times MNR2, L 1u for strong inversion} 330 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -280 0 0 {name=MPO l=0.45u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=p20 sig_type=std_logic lab=GP}
N 740 -310 740 -340 {lab=VDD}
C {lab_pin.sym} 740 -340 0 1 {name=p21 sig_type=std_logic lab=VDD}
N 740 -250 740 -220 {lab=OUT}
C {lab_pin.sym} 740 -220 0 1 {name=p22 sig_type=std_logic lab=OUT}
N 740 -280 840 -280 {lab=VDD}
C {lab_pin.sym} 840 -280 0 1 {name=p23 sig_type=std_logic lab=VDD}
T {output PMOS, 16 times MPR1} 650 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -280 0 0 {name=MNO l=0.45u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=p24 sig_type=std_logic lab=GN}
N 1060 -310 1060 -340 {lab=OUT}
C {lab_pin.sym} 1060 -340 0 1 {name=p25 sig_type=std_logic lab=OUT}
N 1060 -250 1060 -220 {lab=VSS}
C {lab_pin.sym} 1060 -220 0 1 {name=p26 sig_type=std_logic lab=VSS}
N 1060 -280 1160 -280 {lab=VSS}
C {lab_pin.sym} 1160 -280 0 1 {name=p27 sig_type=std_logic lab=VSS}
T {output NMOS, 16 times MNR1, GN near Y1} 970 -200 0 0 0.25 0.25 {}
T {Class-AB reference stacks, 10 uA each, scaled copies} 0 -20 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 120 0 0 {name=MPR1 l=0.45u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 120 0 0 {name=p28 sig_type=std_logic lab=PA}
N 100 90 100 60 {lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=p29 sig_type=std_logic lab=VDD}
N 100 150 100 180 {lab=PA}
C {lab_pin.sym} 100 180 0 1 {name=p30 sig_type=std_logic lab=PA}
N 100 120 200 120 {lab=VDD}
C {lab_pin.sym} 200 120 0 1 {name=p31 sig_type=std_logic lab=VDD}
T {copy of MPO at 1/16} 10 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MPR2 l=0.5u w=11.25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=p32 sig_type=std_logic lab=VABP}
N 420 90 420 60 {lab=PA}
C {lab_pin.sym} 420 60 0 1 {name=p33 sig_type=std_logic lab=PA}
N 420 150 420 180 {lab=VABP}
C {lab_pin.sym} 420 180 0 1 {name=p34 sig_type=std_logic lab=VABP}
N 420 120 520 120 {lab=VDD}
C {lab_pin.sym} 520 120 0 1 {name=p35 sig_type=std_logic lab=VDD}
T {copy of MFP at 1/4} 330 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 120 0 0 {name=MPRS l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=p36 sig_type=std_logic lab=VBN}
N 740 90 740 60 {lab=VABP}
C {lab_pin.sym} 740 60 0 1 {name=p37 sig_type=std_logic lab=VABP}
N 740 150 740 180 {lab=VSS}
C {lab_pin.sym} 740 180 0 1 {name=p38 sig_type=std_logic lab=VSS}
N 740 120 840 120 {lab=VSS}
C {lab_pin.sym} 840 120 0 1 {name=p39 sig_type=std_logic lab=VSS}
T {stack sink, 10 uA, VBN copy} 650 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 120 0 0 {name=MNR1 l=0.45u w=3.125u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=p40 sig_type=std_logic lab=NA}
N 1060 90 1060 60 {lab=NA}
C {lab_pin.sym} 1060 60 0 1 {name=p41 sig_type=std_logic lab=NA}
N 1060 150 1060 180 {lab=VSS}
C {lab_pin.sym} 1060 180 0 1 {name=p42 sig_type=std_logic lab=VSS}
N 1060 120 1160 120 {lab=VSS}
C {lab_pin.sym} 1160 120 0 1 {name=p43 sig_type=std_logic lab=VSS}
T {copy of MNO at 1/16} 970 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 120 0 0 {name=MNR2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 120 0 0 {name=p44 sig_type=std_logic lab=VABN}
N 1380 90 1380 60 {lab=VABN}
C {lab_pin.sym} 1380 60 0 1 {name=p45 sig_type=std_logic lab=VABN}
N 1380 150 1380 180 {lab=NA}
C {lab_pin.sym} 1380 180 0 1 {name=p46 sig_type=std_logic lab=NA}
N 1380 120 1480 120 {lab=VSS}
C {lab_pin.sym} 1480 120 0 1 {name=p47 sig_type=std_logic lab=VSS}
T {copy of MFN at 1/4} 1290 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 120 0 0 {name=MNRS l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 120 0 0 {name=p48 sig_type=std_logic lab=VBP}
N 1700 90 1700 60 {lab=VDD}
C {lab_pin.sym} 1700 60 0 1 {name=p49 sig_type=std_logic lab=VDD}
N 1700 150 1700 180 {lab=VABN}
C {lab_pin.sym} 1700 180 0 1 {name=p50 sig_type=std_logic lab=VABN}
N 1700 120 1800 120 {lab=VDD}
C {lab_pin.sym} 1800 120 0 1 {name=p51 sig_type=std_logic lab=VDD}
T {stack source, 10 uA, VBP copy} 1610 200 0 0 0.25 0.25 {}
T {Cascoded Miller compensation} 0 380 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 80 520 0 0 {name=C1 model=cap_cmim w=61.5u l=61.5u m=1 spiceprefix=X}
N 80 490 80 460 {lab=OUT}
C {lab_pin.sym} 80 460 0 1 {name=p52 sig_type=std_logic lab=OUT}
N 80 550 80 580 {lab=C1}
C {lab_pin.sym} 80 580 0 1 {name=p53 sig_type=std_logic lab=C1}
T {Miller cap to FT2, side sets bandwidth} 10 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 520 0 0 {name=RZ1 w=1u l=35u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 400 490 400 460 {lab=C1}
C {lab_pin.sym} 400 460 0 1 {name=p54 sig_type=std_logic lab=C1}
N 400 550 400 580 {lab=FT2}
C {lab_pin.sym} 400 580 0 1 {name=p55 sig_type=std_logic lab=FT2}
T {rsil zero resistor, length from sizing} 330 600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 520 0 0 {name=C2 model=cap_cmim w=61.5u l=61.5u m=1 spiceprefix=X}
N 720 490 720 460 {lab=OUT}
C {lab_pin.sym} 720 460 0 1 {name=p56 sig_type=std_logic lab=OUT}
N 720 550 720 580 {lab=C2}
C {lab_pin.sym} 720 580 0 1 {name=p57 sig_type=std_logic lab=C2}
T {Miller cap to FB2, side sets bandwidth} 650 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 1040 520 0 0 {name=RZ2 w=1u l=35u model=rsil body=VSS spiceprefix=X b=0 m=1}
N 1040 490 1040 460 {lab=C2}
C {lab_pin.sym} 1040 460 0 1 {name=p58 sig_type=std_logic lab=C2}
N 1040 550 1040 580 {lab=FB2}
C {lab_pin.sym} 1040 580 0 1 {name=p59 sig_type=std_logic lab=FB2}
T {rsil zero resistor, length from sizing} 970 600 0 0 0.25 0.25 {}
T {Gate snubbers} 0 780 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 80 920 0 0 {name=RSP w=1u l=15.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 80 890 80 860 {lab=GP}
C {lab_pin.sym} 80 860 0 1 {name=p60 sig_type=std_logic lab=GP}
N 80 950 80 980 {lab=SP}
C {lab_pin.sym} 80 980 0 1 {name=p61 sig_type=std_logic lab=SP}
T {4 kOhm damps the local loop near 200 MHz, swept from 2 to 8 kOhm} 10 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 920 0 0 {name=CSP model=cap_cmim w=32u l=20.8u m=1 spiceprefix=X}
N 400 890 400 860 {lab=VDD}
C {lab_pin.sym} 400 860 0 1 {name=p62 sig_type=std_logic lab=VDD}
N 400 950 400 980 {lab=SP}
C {lab_pin.sym} 400 980 0 1 {name=p63 sig_type=std_logic lab=SP}
T {1 pF, corner at 40 MHz; with 0.5 or 0.7 pF the model misses its 15 %} 330 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 920 0 0 {name=RSN w=1u l=15.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 890 720 860 {lab=GN}
C {lab_pin.sym} 720 860 0 1 {name=p64 sig_type=std_logic lab=GN}
N 720 950 720 980 {lab=SN}
C {lab_pin.sym} 720 980 0 1 {name=p65 sig_type=std_logic lab=SN}
T {same as RSP for MNO} 650 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 920 0 0 {name=CSN model=cap_cmim w=32u l=20.8u m=1 spiceprefix=X}
N 1040 890 1040 860 {lab=VSS}
C {lab_pin.sym} 1040 860 0 1 {name=p66 sig_type=std_logic lab=VSS}
N 1040 950 1040 980 {lab=SN}
C {lab_pin.sym} 1040 980 0 1 {name=p67 sig_type=std_logic lab=SN}
T {same as CSP, to VSS} 970 1000 0 0 0.25 0.25 {}
T {sizes written by make size (sizing/history.csv, seed 1): C1, C2, MFP, MNO, MNR1, MPO, MPR1, MPR2, RZ1, RZ2} -480 -480 0 0 0.3 0.3 {}
