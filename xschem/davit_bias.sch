v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-----------------------------------------------------
davit_bias.sch    Bias generator from 10 uA reference
-----------------------------------------------------} -600 -560 0 0 0.5 0.5 {}
T {Ports} -600 -380 0 0 0.5 0.5 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 -220 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -480 -180 0 0 {name=p4 lab=VBP}
C {opin.sym} -480 -140 0 0 {name=p5 lab=VCP}
C {opin.sym} -480 -100 0 0 {name=p6 lab=VCN}
C {opin.sym} -480 -60 0 0 {name=p7 lab=VBN}
C {opin.sym} -480 -20 0 0 {name=p8 lab=VBT}
T {Reference and VBP} 0 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -280 0 0 {name=MR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p9 sig_type=std_logic lab=IBIAS}
N 100 -310 100 -340 {lab=IBIAS}
C {lab_pin.sym} 100 -340 0 1 {name=p10 sig_type=std_logic lab=IBIAS}
N 100 -250 100 -220 {lab=VSS}
C {lab_pin.sym} 100 -220 0 1 {name=p11 sig_type=std_logic lab=VSS}
N 100 -280 200 -280 {lab=VSS}
C {lab_pin.sym} 200 -280 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {reference diode, takes IBIAS 10 uA} 10 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p13 sig_type=std_logic lab=IBIAS}
N 420 -310 420 -340 {lab=VBP}
C {lab_pin.sym} 420 -340 0 1 {name=p14 sig_type=std_logic lab=VBP}
N 420 -250 420 -220 {lab=VSS}
C {lab_pin.sym} 420 -220 0 1 {name=p15 sig_type=std_logic lab=VSS}
N 420 -280 520 -280 {lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {VBP sink, 10 uA, 1:1 copy} 330 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -280 0 0 {name=MP1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=p17 sig_type=std_logic lab=VBP}
N 740 -310 740 -340 {lab=VDD}
C {lab_pin.sym} 740 -340 0 1 {name=p18 sig_type=std_logic lab=VDD}
N 740 -250 740 -220 {lab=VBP}
C {lab_pin.sym} 740 -220 0 1 {name=p19 sig_type=std_logic lab=VBP}
N 740 -280 840 -280 {lab=VDD}
C {lab_pin.sym} 840 -280 0 1 {name=p20 sig_type=std_logic lab=VDD}
T {VBP diode, 10 uA} 650 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -280 0 0 {name=MP5 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=p21 sig_type=std_logic lab=VBP}
N 1060 -310 1060 -340 {lab=VDD}
C {lab_pin.sym} 1060 -340 0 1 {name=p22 sig_type=std_logic lab=VDD}
N 1060 -250 1060 -220 {lab=VBN}
C {lab_pin.sym} 1060 -220 0 1 {name=p23 sig_type=std_logic lab=VBN}
N 1060 -280 1160 -280 {lab=VDD}
C {lab_pin.sym} 1160 -280 0 1 {name=p24 sig_type=std_logic lab=VDD}
T {VBN source, 10 uA, 1:1 copy} 970 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -280 0 0 {name=MN5 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 0 {name=p25 sig_type=std_logic lab=VBN}
N 1380 -310 1380 -340 {lab=VBN}
C {lab_pin.sym} 1380 -340 0 1 {name=p26 sig_type=std_logic lab=VBN}
N 1380 -250 1380 -220 {lab=VSS}
C {lab_pin.sym} 1380 -220 0 1 {name=p27 sig_type=std_logic lab=VSS}
N 1380 -280 1480 -280 {lab=VSS}
C {lab_pin.sym} 1480 -280 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {VBN diode, 10 uA} 1290 -200 0 0 0.25 0.25 {}
T {Cascode levels} 0 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 140 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 140 0 0 {name=p29 sig_type=std_logic lab=IBIAS}
N 100 110 100 80 {lab=VCP}
C {lab_pin.sym} 100 80 0 1 {name=p30 sig_type=std_logic lab=VCP}
N 100 170 100 200 {lab=VSS}
C {lab_pin.sym} 100 200 0 1 {name=p31 sig_type=std_logic lab=VSS}
N 100 140 200 140 {lab=VSS}
C {lab_pin.sym} 200 140 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {VCP sink, 10 uA, 1:1 copy} 10 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=p33 sig_type=std_logic lab=VCP}
N 420 110 420 80 {lab=VDD}
C {lab_pin.sym} 420 80 0 1 {name=p34 sig_type=std_logic lab=VDD}
N 420 170 420 200 {lab=VCP}
C {lab_pin.sym} 420 200 0 1 {name=p35 sig_type=std_logic lab=VCP}
N 420 140 520 140 {lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=p36 sig_type=std_logic lab=VDD}
T {VCP diode, narrow for wide-swing cascode} 330 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 140 0 0 {name=MP3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 140 0 0 {name=p37 sig_type=std_logic lab=VBP}
N 740 110 740 80 {lab=VDD}
C {lab_pin.sym} 740 80 0 1 {name=p38 sig_type=std_logic lab=VDD}
N 740 170 740 200 {lab=VCN}
C {lab_pin.sym} 740 200 0 1 {name=p39 sig_type=std_logic lab=VCN}
N 740 140 840 140 {lab=VDD}
C {lab_pin.sym} 840 140 0 1 {name=p40 sig_type=std_logic lab=VDD}
T {VCN source, 10 uA, 1:1 copy} 650 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MN3 l=2u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 140 0 0 {name=p41 sig_type=std_logic lab=VCN}
N 1060 110 1060 80 {lab=VCN}
C {lab_pin.sym} 1060 80 0 1 {name=p42 sig_type=std_logic lab=VCN}
N 1060 170 1060 200 {lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=p43 sig_type=std_logic lab=VSS}
N 1060 140 1160 140 {lab=VSS}
C {lab_pin.sym} 1160 140 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {VCN diode, narrow for wide-swing cascode} 970 220 0 0 0.25 0.25 {}
T {Trim reference} 0 420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 560 0 0 {name=MP4 l=4u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 560 0 0 {name=p45 sig_type=std_logic lab=VBP}
N 100 530 100 500 {lab=VDD}
C {lab_pin.sym} 100 500 0 1 {name=p46 sig_type=std_logic lab=VDD}
N 100 590 100 620 {lab=VBT}
C {lab_pin.sym} 100 620 0 1 {name=p47 sig_type=std_logic lab=VBT}
N 100 560 200 560 {lab=VDD}
C {lab_pin.sym} 200 560 0 1 {name=p48 sig_type=std_logic lab=VDD}
T {VBT feed, 0.7 uA, VBP diode / 14} 10 640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 560 0 0 {name=MN4 l=20u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 560 0 0 {name=p49 sig_type=std_logic lab=VBT}
N 420 530 420 500 {lab=VBT}
C {lab_pin.sym} 420 500 0 1 {name=p50 sig_type=std_logic lab=VBT}
N 420 590 420 620 {lab=VSS}
C {lab_pin.sym} 420 620 0 1 {name=p51 sig_type=std_logic lab=VSS}
N 420 560 520 560 {lab=VSS}
C {lab_pin.sym} 520 560 0 1 {name=p52 sig_type=std_logic lab=VSS}
T {VBT diode, 16 trim units fed 0.7 uA} 330 640 0 0 0.25 0.25 {}
T {Wire loads} 0 840 0 0 0.5 0.5 {}
T {Bias lines leave the cell, VBP feeds four gates here} 0 875 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 980 0 0 {name=CW_VDD model=cparasitic C=30f spiceprefix=X}
N 40 950 40 930 {lab=VDD}
C {lab_pin.sym} 40 930 0 1 {name=p53 sig_type=std_logic lab=VDD}
N 40 1010 40 1030 {lab=VSS}
C {lab_pin.sym} 40 1030 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 980 0 0 {name=CW_IBIAS model=cparasitic C=10f spiceprefix=X}
N 160 950 160 930 {lab=IBIAS}
C {lab_pin.sym} 160 930 0 1 {name=p55 sig_type=std_logic lab=IBIAS}
N 160 1010 160 1030 {lab=VSS}
C {lab_pin.sym} 160 1030 0 1 {name=p56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 980 0 0 {name=CW_VBP model=cparasitic C=30f spiceprefix=X}
N 280 950 280 930 {lab=VBP}
C {lab_pin.sym} 280 930 0 1 {name=p57 sig_type=std_logic lab=VBP}
N 280 1010 280 1030 {lab=VSS}
C {lab_pin.sym} 280 1030 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 980 0 0 {name=CW_VCP model=cparasitic C=20f spiceprefix=X}
N 400 950 400 930 {lab=VCP}
C {lab_pin.sym} 400 930 0 1 {name=p59 sig_type=std_logic lab=VCP}
N 400 1010 400 1030 {lab=VSS}
C {lab_pin.sym} 400 1030 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 980 0 0 {name=CW_VCN model=cparasitic C=20f spiceprefix=X}
N 520 950 520 930 {lab=VCN}
C {lab_pin.sym} 520 930 0 1 {name=p61 sig_type=std_logic lab=VCN}
N 520 1010 520 1030 {lab=VSS}
C {lab_pin.sym} 520 1030 0 1 {name=p62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 980 0 0 {name=CW_VBN model=cparasitic C=20f spiceprefix=X}
N 640 950 640 930 {lab=VBN}
C {lab_pin.sym} 640 930 0 1 {name=p63 sig_type=std_logic lab=VBN}
N 640 1010 640 1030 {lab=VSS}
C {lab_pin.sym} 640 1030 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 980 0 0 {name=CW_VBT model=cparasitic C=20f spiceprefix=X}
N 760 950 760 930 {lab=VBT}
C {lab_pin.sym} 760 930 0 1 {name=p65 sig_type=std_logic lab=VBT}
N 760 1010 760 1030 {lab=VSS}
C {lab_pin.sym} 760 1030 0 1 {name=p66 sig_type=std_logic lab=VSS}
