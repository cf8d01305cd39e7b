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
C {opin.sym} -480 20 0 0 {name=p9 lab=VBS}
C {opin.sym} -480 60 0 0 {name=p10 lab=VTP}
C {opin.sym} -480 100 0 0 {name=p11 lab=VTN}
T {Reference, VBP and VBN} 0 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -280 0 0 {name=MR l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p12 sig_type=std_logic lab=IBIAS}
N 100 -310 100 -340 {lab=IBIAS}
C {lab_pin.sym} 100 -340 0 1 {name=p13 sig_type=std_logic lab=IBIAS}
N 100 -250 100 -220 {lab=VSS}
C {lab_pin.sym} 100 -220 0 1 {name=p14 sig_type=std_logic lab=VSS}
N 100 -280 200 -280 {lab=VSS}
C {lab_pin.sym} 200 -280 0 1 {name=p15 sig_type=std_logic lab=VSS}
T {reference diode, takes IBIAS 10 uA} 10 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p16 sig_type=std_logic lab=IBIAS}
N 420 -310 420 -340 {lab=VBP}
C {lab_pin.sym} 420 -340 0 1 {name=p17 sig_type=std_logic lab=VBP}
N 420 -250 420 -220 {lab=VSS}
C {lab_pin.sym} 420 -220 0 1 {name=p18 sig_type=std_logic lab=VSS}
N 420 -280 520 -280 {lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=p19 sig_type=std_logic lab=VSS}
T {VBP sink, 10 uA, 1:1 copy} 330 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -280 0 0 {name=MP1 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=p20 sig_type=std_logic lab=VBP}
N 740 -310 740 -340 {lab=VDD}
C {lab_pin.sym} 740 -340 0 1 {name=p21 sig_type=std_logic lab=VDD}
N 740 -250 740 -220 {lab=VBP}
C {lab_pin.sym} 740 -220 0 1 {name=p22 sig_type=std_logic lab=VBP}
N 740 -280 840 -280 {lab=VDD}
C {lab_pin.sym} 840 -280 0 1 {name=p23 sig_type=std_logic lab=VDD}
T {VBP diode, 10 uA, feeds bias cell and stacks} 650 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -280 0 0 {name=MP5 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=p24 sig_type=std_logic lab=VBP}
N 1060 -310 1060 -340 {lab=VDD}
C {lab_pin.sym} 1060 -340 0 1 {name=p25 sig_type=std_logic lab=VDD}
N 1060 -250 1060 -220 {lab=VBN}
C {lab_pin.sym} 1060 -220 0 1 {name=p26 sig_type=std_logic lab=VBN}
N 1060 -280 1160 -280 {lab=VDD}
C {lab_pin.sym} 1160 -280 0 1 {name=p27 sig_type=std_logic lab=VDD}
T {VBN source, 10 uA, 1:1 copy} 970 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -280 0 0 {name=MN5 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 0 {name=p28 sig_type=std_logic lab=VBN}
N 1380 -310 1380 -340 {lab=VBN}
C {lab_pin.sym} 1380 -340 0 1 {name=p29 sig_type=std_logic lab=VBN}
N 1380 -250 1380 -220 {lab=VSS}
C {lab_pin.sym} 1380 -220 0 1 {name=p30 sig_type=std_logic lab=VSS}
N 1380 -280 1480 -280 {lab=VSS}
C {lab_pin.sym} 1480 -280 0 1 {name=p31 sig_type=std_logic lab=VSS}
T {VBN diode, 10 uA, class-AB stack sink} 1290 -200 0 0 0.25 0.25 {}
T {Tail lines, apart from the other bias lines} 0 -20 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 120 0 0 {name=MN7 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 120 0 0 {name=p32 sig_type=std_logic lab=IBIAS}
N 100 90 100 60 {lab=VTP}
C {lab_pin.sym} 100 60 0 1 {name=p33 sig_type=std_logic lab=VTP}
N 100 150 100 180 {lab=VSS}
C {lab_pin.sym} 100 180 0 1 {name=p34 sig_type=std_logic lab=VSS}
N 100 120 200 120 {lab=VSS}
C {lab_pin.sym} 200 120 0 1 {name=p35 sig_type=std_logic lab=VSS}
T {VTP sink, 10 uA, 1:1 copy} 10 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MPT l=4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 120 0 0 {name=p36 sig_type=std_logic lab=VTP}
N 420 90 420 60 {lab=VDD}
C {lab_pin.sym} 420 60 0 1 {name=p37 sig_type=std_logic lab=VDD}
N 420 150 420 180 {lab=VTP}
C {lab_pin.sym} 420 180 0 1 {name=p38 sig_type=std_logic lab=VTP}
N 420 120 520 120 {lab=VDD}
C {lab_pin.sym} 520 120 0 1 {name=p39 sig_type=std_logic lab=VDD}
T {PMOS tail diode, kicks stay on VTP, one tail finger} 330 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 120 0 0 {name=MP6 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=p40 sig_type=std_logic lab=VBP}
N 740 90 740 60 {lab=VDD}
C {lab_pin.sym} 740 60 0 1 {name=p41 sig_type=std_logic lab=VDD}
N 740 150 740 180 {lab=VTN}
C {lab_pin.sym} 740 180 0 1 {name=p42 sig_type=std_logic lab=VTN}
N 740 120 840 120 {lab=VDD}
C {lab_pin.sym} 840 120 0 1 {name=p43 sig_type=std_logic lab=VDD}
T {VTN source, 10 uA, 1:1 copy} 650 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 120 0 0 {name=MNT l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=p44 sig_type=std_logic lab=VTN}
N 1060 90 1060 60 {lab=VTN}
C {lab_pin.sym} 1060 60 0 1 {name=p45 sig_type=std_logic lab=VTN}
N 1060 150 1060 180 {lab=VSS}
C {lab_pin.sym} 1060 180 0 1 {name=p46 sig_type=std_logic lab=VSS}
N 1060 120 1160 120 {lab=VSS}
C {lab_pin.sym} 1160 120 0 1 {name=p47 sig_type=std_logic lab=VSS}
T {NMOS tail diode, kicks stay on VTN} 970 200 0 0 0.25 0.25 {}
T {Upper source line, degenerated copy of MS1} 0 380 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 520 0 0 {name=MN6 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 520 0 0 {name=p48 sig_type=std_logic lab=IBIAS}
N 100 490 100 460 {lab=VBS}
C {lab_pin.sym} 100 460 0 1 {name=p49 sig_type=std_logic lab=VBS}
N 100 550 100 580 {lab=VSS}
C {lab_pin.sym} 100 580 0 1 {name=p50 sig_type=std_logic lab=VSS}
N 100 520 200 520 {lab=VSS}
C {lab_pin.sym} 200 520 0 1 {name=p51 sig_type=std_logic lab=VSS}
T {VBS sink, 10 uA, 1:1 copy} 10 600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=MPS l=4u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 520 0 0 {name=p52 sig_type=std_logic lab=VBS}
N 420 490 420 460 {lab=SB}
C {lab_pin.sym} 420 460 0 1 {name=p53 sig_type=std_logic lab=SB}
N 420 550 420 580 {lab=VBS}
C {lab_pin.sym} 420 580 0 1 {name=p54 sig_type=std_logic lab=VBS}
N 420 520 520 520 {lab=VDD}
C {lab_pin.sym} 520 520 0 1 {name=p55 sig_type=std_logic lab=VDD}
T {two MS1 fingers, ratio sets upper current} 330 600 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=RSB w=2u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 490 720 460 {lab=VDD}
C {lab_pin.sym} 720 460 0 1 {name=p56 sig_type=std_logic lab=VDD}
N 720 550 720 580 {lab=SB}
C {lab_pin.sym} 720 580 0 1 {name=p57 sig_type=std_logic lab=SB}
T {upper_ratio x RS1, same drop} 650 600 0 0 0.25 0.25 {}
T {Wide-swing cascode levels} 0 780 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 920 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 920 0 0 {name=p58 sig_type=std_logic lab=IBIAS}
N 100 890 100 860 {lab=VCP0}
C {lab_pin.sym} 100 860 0 1 {name=p59 sig_type=std_logic lab=VCP0}
N 100 950 100 980 {lab=VSS}
C {lab_pin.sym} 100 980 0 1 {name=p60 sig_type=std_logic lab=VSS}
N 100 920 200 920 {lab=VSS}
C {lab_pin.sym} 200 920 0 1 {name=p61 sig_type=std_logic lab=VSS}
T {VCP sink, 10 uA, 1:1 copy} 10 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 920 0 0 {name=MPC l=0.5u w=0.835u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 920 0 0 {name=p62 sig_type=std_logic lab=VCP0}
N 420 890 420 860 {lab=SC}
C {lab_pin.sym} 420 860 0 1 {name=p63 sig_type=std_logic lab=SC}
N 420 950 420 980 {lab=VCP0}
C {lab_pin.sym} 420 980 0 1 {name=p64 sig_type=std_logic lab=VCP0}
N 420 920 520 920 {lab=VDD}
C {lab_pin.sym} 520 920 0 1 {name=p65 sig_type=std_logic lab=VDD}
T {MC1 at 1/120 width, Vov sets MS1 margin} 330 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 720 920 0 0 {name=RCB w=2u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 720 890 720 860 {lab=VDD}
C {lab_pin.sym} 720 860 0 1 {name=p66 sig_type=std_logic lab=VDD}
N 720 950 720 980 {lab=SC}
C {lab_pin.sym} 720 980 0 1 {name=p67 sig_type=std_logic lab=SC}
T {copy of RSB, upper drop} 650 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 920 0 0 {name=MP3 l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 920 0 0 {name=p68 sig_type=std_logic lab=VBP}
N 1060 890 1060 860 {lab=VDD}
C {lab_pin.sym} 1060 860 0 1 {name=p69 sig_type=std_logic lab=VDD}
N 1060 950 1060 980 {lab=VCN0}
C {lab_pin.sym} 1060 980 0 1 {name=p70 sig_type=std_logic lab=VCN0}
N 1060 920 1160 920 {lab=VDD}
C {lab_pin.sym} 1160 920 0 1 {name=p71 sig_type=std_logic lab=VDD}
T {VCN source, 10 uA, 1:1 copy} 970 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 920 0 0 {name=MNC l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 920 0 0 {name=p72 sig_type=std_logic lab=VCN0}
N 1380 890 1380 860 {lab=VCN0}
C {lab_pin.sym} 1380 860 0 1 {name=p73 sig_type=std_logic lab=VCN0}
N 1380 950 1380 980 {lab=SN}
C {lab_pin.sym} 1380 980 0 1 {name=p74 sig_type=std_logic lab=SN}
N 1380 920 1480 920 {lab=VSS}
C {lab_pin.sym} 1480 920 0 1 {name=p75 sig_type=std_logic lab=VSS}
T {MD1 at 1/200 width, Vov sets MM1 margin} 1290 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1680 920 0 0 {name=RNB w=2u l=36u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1680 890 1680 860 {lab=SN}
C {lab_pin.sym} 1680 860 0 1 {name=p76 sig_type=std_logic lab=SN}
N 1680 950 1680 980 {lab=VSS}
C {lab_pin.sym} 1680 980 0 1 {name=p77 sig_type=std_logic lab=VSS}
T {upper_ratio x R1 drop at 10 uA} 1610 1000 0 0 0.25 0.25 {}
T {Trim reference} 0 1180 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 1320 0 0 {name=MP4 l=4u w=1.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 1320 0 0 {name=p78 sig_type=std_logic lab=VBP}
N 100 1290 100 1260 {lab=VDD}
C {lab_pin.sym} 100 1260 0 1 {name=p79 sig_type=std_logic lab=VDD}
N 100 1350 100 1380 {lab=VBT}
C {lab_pin.sym} 100 1380 0 1 {name=p80 sig_type=std_logic lab=VBT}
N 100 1320 200 1320 {lab=VDD}
C {lab_pin.sym} 200 1320 0 1 {name=p81 sig_type=std_logic lab=VDD}
T {VBT feed, 0.7 uA, VBP diode / 14} 10 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1320 0 0 {name=MN4 l=20u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1320 0 0 {name=p82 sig_type=std_logic lab=VBT}
N 420 1290 420 1260 {lab=VBT}
C {lab_pin.sym} 420 1260 0 1 {name=p83 sig_type=std_logic lab=VBT}
N 420 1350 420 1380 {lab=VSS}
C {lab_pin.sym} 420 1380 0 1 {name=p84 sig_type=std_logic lab=VSS}
N 420 1320 520 1320 {lab=VSS}
C {lab_pin.sym} 520 1320 0 1 {name=p85 sig_type=std_logic lab=VSS}
T {VBT diode, 16 trim units fed 0.7 uA} 330 1400 0 0 0.25 0.25 {}
T {Cascode line filters} 960 1180 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 1040 1320 0 0 {name=RFP w=0.5u l=170u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1040 1290 1040 1260 {lab=VCP0}
C {lab_pin.sym} 1040 1260 0 1 {name=p200 sig_type=std_logic lab=VCP0}
N 1040 1350 1040 1380 {lab=VCP}
C {lab_pin.sym} 1040 1380 0 1 {name=p201 sig_type=std_logic lab=VCP}
T {500 kOhm, with DCP a 0.24 MHz pole on the diode's noise} 970 1400 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1680 1320 0 0 {name=RFN w=0.5u l=170u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1680 1290 1680 1260 {lab=VCN0}
C {lab_pin.sym} 1680 1260 0 1 {name=p202 sig_type=std_logic lab=VCN0}
N 1680 1350 1680 1380 {lab=VCN}
C {lab_pin.sym} 1680 1380 0 1 {name=p203 sig_type=std_logic lab=VCN}
T {as RFP, with DCN} 1610 1400 0 0 0.25 0.25 {}
T {Decoupling} 0 1580 0 0 0.5 0.5 {}
T {cap_cmim to the rail each line follows, so that bias noise above the loop bandwidth is shunted} 0 1615 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 80 1720 0 0 {name=DBP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 80 1690 80 1660 {lab=VBP}
C {lab_pin.sym} 80 1660 0 1 {name=p86 sig_type=std_logic lab=VBP}
N 80 1750 80 1780 {lab=VDD}
C {lab_pin.sym} 80 1780 0 1 {name=p87 sig_type=std_logic lab=VDD}
T {VBP to VDD, 1.4 pF} 10 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 1720 0 0 {name=DBS model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 400 1690 400 1660 {lab=VBS}
C {lab_pin.sym} 400 1660 0 1 {name=p88 sig_type=std_logic lab=VBS}
N 400 1750 400 1780 {lab=VDD}
C {lab_pin.sym} 400 1780 0 1 {name=p89 sig_type=std_logic lab=VDD}
T {VBS to VDD, 1.4 pF} 330 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 720 1720 0 0 {name=DCP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 720 1690 720 1660 {lab=VCP}
C {lab_pin.sym} 720 1660 0 1 {name=p90 sig_type=std_logic lab=VCP}
N 720 1750 720 1780 {lab=VDD}
C {lab_pin.sym} 720 1780 0 1 {name=p91 sig_type=std_logic lab=VDD}
T {VCP to VDD, 1.4 pF} 650 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1720 0 0 {name=DCN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1040 1690 1040 1660 {lab=VCN}
C {lab_pin.sym} 1040 1660 0 1 {name=p92 sig_type=std_logic lab=VCN}
N 1040 1750 1040 1780 {lab=VSS}
C {lab_pin.sym} 1040 1780 0 1 {name=p93 sig_type=std_logic lab=VSS}
T {VCN to VSS, 1.4 pF} 970 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1720 0 0 {name=DBN model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1360 1690 1360 1660 {lab=VBN}
C {lab_pin.sym} 1360 1660 0 1 {name=p94 sig_type=std_logic lab=VBN}
N 1360 1750 1360 1780 {lab=VSS}
C {lab_pin.sym} 1360 1780 0 1 {name=p95 sig_type=std_logic lab=VSS}
T {VBN to VSS, 1.4 pF} 1290 1800 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1720 0 0 {name=DTP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 1680 1690 1680 1660 {lab=VTP}
C {lab_pin.sym} 1680 1660 0 1 {name=p208 sig_type=std_logic lab=VTP}
N 1680 1750 1680 1780 {lab=VDD}
C {lab_pin.sym} 1680 1780 0 1 {name=p209 sig_type=std_logic lab=VDD}
T {VTP to VDD, 1.4 pF, so that the narrow tail's gate follows VDD ripple} 1610 1800 0 0 0.25 0.25 {}
T {Wire loads} 0 2000 0 0 0.5 0.5 {}
T {Bias lines leave the cell, VBP feeds six gates here} 0 2035 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 2140 0 0 {name=CW_VDD model=cparasitic C=30f spiceprefix=X}
N 40 2110 40 2090 {lab=VDD}
C {lab_pin.sym} 40 2090 0 1 {name=p96 sig_type=std_logic lab=VDD}
N 40 2170 40 2190 {lab=VSS}
C {lab_pin.sym} 40 2190 0 1 {name=p97 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 2140 0 0 {name=CW_IBIAS model=cparasitic C=10f spiceprefix=X}
N 160 2110 160 2090 {lab=IBIAS}
C {lab_pin.sym} 160 2090 0 1 {name=p98 sig_type=std_logic lab=IBIAS}
N 160 2170 160 2190 {lab=VSS}
C {lab_pin.sym} 160 2190 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 2140 0 0 {name=CW_VBP model=cparasitic C=30f spiceprefix=X}
N 280 2110 280 2090 {lab=VBP}
C {lab_pin.sym} 280 2090 0 1 {name=p100 sig_type=std_logic lab=VBP}
N 280 2170 280 2190 {lab=VSS}
C {lab_pin.sym} 280 2190 0 1 {name=p101 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2140 0 0 {name=CW_VBS model=cparasitic C=20f spiceprefix=X}
N 400 2110 400 2090 {lab=VBS}
C {lab_pin.sym} 400 2090 0 1 {name=p102 sig_type=std_logic lab=VBS}
N 400 2170 400 2190 {lab=VSS}
C {lab_pin.sym} 400 2190 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 2140 0 0 {name=CW_VCP model=cparasitic C=20f spiceprefix=X}
N 520 2110 520 2090 {lab=VCP}
C {lab_pin.sym} 520 2090 0 1 {name=p104 sig_type=std_logic lab=VCP}
N 520 2170 520 2190 {lab=VSS}
C {lab_pin.sym} 520 2190 0 1 {name=p105 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 2140 0 0 {name=CW_VCN model=cparasitic C=20f spiceprefix=X}
N 640 2110 640 2090 {lab=VCN}
C {lab_pin.sym} 640 2090 0 1 {name=p106 sig_type=std_logic lab=VCN}
N 640 2170 640 2190 {lab=VSS}
C {lab_pin.sym} 640 2190 0 1 {name=p107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 2140 0 0 {name=CW_VBN model=cparasitic C=20f spiceprefix=X}
N 760 2110 760 2090 {lab=VBN}
C {lab_pin.sym} 760 2090 0 1 {name=p108 sig_type=std_logic lab=VBN}
N 760 2170 760 2190 {lab=VSS}
C {lab_pin.sym} 760 2190 0 1 {name=p109 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 2140 0 0 {name=CW_VBT model=cparasitic C=20f spiceprefix=X}
N 880 2110 880 2090 {lab=VBT}
C {lab_pin.sym} 880 2090 0 1 {name=p110 sig_type=std_logic lab=VBT}
N 880 2170 880 2190 {lab=VSS}
C {lab_pin.sym} 880 2190 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2140 0 0 {name=CW_VTP model=cparasitic C=20f spiceprefix=X}
N 1000 2110 1000 2090 {lab=VTP}
C {lab_pin.sym} 1000 2090 0 1 {name=p112 sig_type=std_logic lab=VTP}
N 1000 2170 1000 2190 {lab=VSS}
C {lab_pin.sym} 1000 2190 0 1 {name=p113 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 2140 0 0 {name=CW_VTN model=cparasitic C=20f spiceprefix=X}
N 1120 2110 1120 2090 {lab=VTN}
C {lab_pin.sym} 1120 2090 0 1 {name=p114 sig_type=std_logic lab=VTN}
N 1120 2170 1120 2190 {lab=VSS}
C {lab_pin.sym} 1120 2190 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 2140 0 0 {name=CW_SB model=cparasitic C=5f spiceprefix=X}
N 1240 2110 1240 2090 {lab=SB}
C {lab_pin.sym} 1240 2090 0 1 {name=p116 sig_type=std_logic lab=SB}
N 1240 2170 1240 2190 {lab=VSS}
C {lab_pin.sym} 1240 2190 0 1 {name=p117 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 2140 0 0 {name=CW_SC model=cparasitic C=5f spiceprefix=X}
N 1360 2110 1360 2090 {lab=SC}
C {lab_pin.sym} 1360 2090 0 1 {name=p118 sig_type=std_logic lab=SC}
N 1360 2170 1360 2190 {lab=VSS}
C {lab_pin.sym} 1360 2190 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 2320 0 0 {name=CW_SN model=cparasitic C=5f spiceprefix=X}
N 40 2290 40 2270 {lab=SN}
C {lab_pin.sym} 40 2270 0 1 {name=p120 sig_type=std_logic lab=SN}
N 40 2350 40 2370 {lab=VSS}
C {lab_pin.sym} 40 2370 0 1 {name=p121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 2320 0 0 {name=CW_VCP0 model=cparasitic C=5f spiceprefix=X}
N 160 2290 160 2270 {lab=VCP0}
C {lab_pin.sym} 160 2270 0 1 {name=p204 sig_type=std_logic lab=VCP0}
N 160 2350 160 2370 {lab=VSS}
C {lab_pin.sym} 160 2370 0 1 {name=p205 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 2320 0 0 {name=CW_VCN0 model=cparasitic C=5f spiceprefix=X}
N 280 2290 280 2270 {lab=VCN0}
C {lab_pin.sym} 280 2270 0 1 {name=p206 sig_type=std_logic lab=VCN0}
N 280 2350 280 2370 {lab=VSS}
C {lab_pin.sym} 280 2370 0 1 {name=p207 sig_type=std_logic lab=VSS}
T {sizes written by make size (sizing/history.csv, seed 1): MPC, RCB, RNB, RSB} -480 -480 0 0 0.3 0.3 {}
