v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------
davit_trim.sch    Six-bit offset trim current DAC
-------------------------------------------------} -600 -560 0 0 0.5 0.5 {}
T {Ports} -600 -380 0 0 0.5 0.5 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 -220 0 0 {name=p3 lab=T0}
C {ipin.sym} -480 -180 0 0 {name=p4 lab=T1}
C {ipin.sym} -480 -140 0 0 {name=p5 lab=T2}
C {ipin.sym} -480 -100 0 0 {name=p6 lab=T3}
C {ipin.sym} -480 -60 0 0 {name=p7 lab=T4}
C {ipin.sym} -480 -20 0 0 {name=p8 lab=T5}
C {ipin.sym} -480 20 0 0 {name=p9 lab=VBT}
C {opin.sym} -480 60 0 0 {name=p10 lab=FT1}
C {opin.sym} -480 100 0 0 {name=p11 lab=FT2}
T {Bit drivers} 0 -420 0 0 0.5 0.5 {}
T {inverter and buffer per bit, logic only, minimum size} 0 -385 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -280 0 0 {name=I0N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p12 sig_type=std_logic lab=T0}
N 100 -310 100 -340 {lab=T0N}
C {lab_pin.sym} 100 -340 0 1 {name=p13 sig_type=std_logic lab=T0N}
N 100 -250 100 -220 {lab=VSS}
C {lab_pin.sym} 100 -220 0 1 {name=p14 sig_type=std_logic lab=VSS}
N 100 -280 200 -280 {lab=VSS}
C {lab_pin.sym} 200 -280 0 1 {name=p15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=I0P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p16 sig_type=std_logic lab=T0}
N 420 -310 420 -340 {lab=VDD}
C {lab_pin.sym} 420 -340 0 1 {name=p17 sig_type=std_logic lab=VDD}
N 420 -250 420 -220 {lab=T0N}
C {lab_pin.sym} 420 -220 0 1 {name=p18 sig_type=std_logic lab=T0N}
N 420 -280 520 -280 {lab=VDD}
C {lab_pin.sym} 520 -280 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -280 0 0 {name=B0N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=p20 sig_type=std_logic lab=T0N}
N 740 -310 740 -340 {lab=T0B}
C {lab_pin.sym} 740 -340 0 1 {name=p21 sig_type=std_logic lab=T0B}
N 740 -250 740 -220 {lab=VSS}
C {lab_pin.sym} 740 -220 0 1 {name=p22 sig_type=std_logic lab=VSS}
N 740 -280 840 -280 {lab=VSS}
C {lab_pin.sym} 840 -280 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -280 0 0 {name=B0P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=p24 sig_type=std_logic lab=T0N}
N 1060 -310 1060 -340 {lab=VDD}
C {lab_pin.sym} 1060 -340 0 1 {name=p25 sig_type=std_logic lab=VDD}
N 1060 -250 1060 -220 {lab=T0B}
C {lab_pin.sym} 1060 -220 0 1 {name=p26 sig_type=std_logic lab=T0B}
N 1060 -280 1160 -280 {lab=VDD}
C {lab_pin.sym} 1160 -280 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -280 0 0 {name=I1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -280 0 0 {name=p28 sig_type=std_logic lab=T1}
N 1380 -310 1380 -340 {lab=T1N}
C {lab_pin.sym} 1380 -340 0 1 {name=p29 sig_type=std_logic lab=T1N}
N 1380 -250 1380 -220 {lab=VSS}
C {lab_pin.sym} 1380 -220 0 1 {name=p30 sig_type=std_logic lab=VSS}
N 1380 -280 1480 -280 {lab=VSS}
C {lab_pin.sym} 1480 -280 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -280 0 0 {name=I1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -280 0 0 {name=p32 sig_type=std_logic lab=T1}
N 1700 -310 1700 -340 {lab=VDD}
C {lab_pin.sym} 1700 -340 0 1 {name=p33 sig_type=std_logic lab=VDD}
N 1700 -250 1700 -220 {lab=T1N}
C {lab_pin.sym} 1700 -220 0 1 {name=p34 sig_type=std_logic lab=T1N}
N 1700 -280 1800 -280 {lab=VDD}
C {lab_pin.sym} 1800 -280 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -280 0 0 {name=B1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -280 0 0 {name=p36 sig_type=std_logic lab=T1N}
N 2020 -310 2020 -340 {lab=T1B}
C {lab_pin.sym} 2020 -340 0 1 {name=p37 sig_type=std_logic lab=T1B}
N 2020 -250 2020 -220 {lab=VSS}
C {lab_pin.sym} 2020 -220 0 1 {name=p38 sig_type=std_logic lab=VSS}
N 2020 -280 2120 -280 {lab=VSS}
C {lab_pin.sym} 2120 -280 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -280 0 0 {name=B1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -280 0 0 {name=p40 sig_type=std_logic lab=T1N}
N 2340 -310 2340 -340 {lab=VDD}
C {lab_pin.sym} 2340 -340 0 1 {name=p41 sig_type=std_logic lab=VDD}
N 2340 -250 2340 -220 {lab=T1B}
C {lab_pin.sym} 2340 -220 0 1 {name=p42 sig_type=std_logic lab=T1B}
N 2340 -280 2440 -280 {lab=VDD}
C {lab_pin.sym} 2440 -280 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -280 0 0 {name=I2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 0 {name=p44 sig_type=std_logic lab=T2}
N 2660 -310 2660 -340 {lab=T2N}
C {lab_pin.sym} 2660 -340 0 1 {name=p45 sig_type=std_logic lab=T2N}
N 2660 -250 2660 -220 {lab=VSS}
C {lab_pin.sym} 2660 -220 0 1 {name=p46 sig_type=std_logic lab=VSS}
N 2660 -280 2760 -280 {lab=VSS}
C {lab_pin.sym} 2760 -280 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -280 0 0 {name=I2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -280 0 0 {name=p48 sig_type=std_logic lab=T2}
N 2980 -310 2980 -340 {lab=VDD}
C {lab_pin.sym} 2980 -340 0 1 {name=p49 sig_type=std_logic lab=VDD}
N 2980 -250 2980 -220 {lab=T2N}
C {lab_pin.sym} 2980 -220 0 1 {name=p50 sig_type=std_logic lab=T2N}
N 2980 -280 3080 -280 {lab=VDD}
C {lab_pin.sym} 3080 -280 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -280 0 0 {name=B2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -280 0 0 {name=p52 sig_type=std_logic lab=T2N}
N 3300 -310 3300 -340 {lab=T2B}
C {lab_pin.sym} 3300 -340 0 1 {name=p53 sig_type=std_logic lab=T2B}
N 3300 -250 3300 -220 {lab=VSS}
C {lab_pin.sym} 3300 -220 0 1 {name=p54 sig_type=std_logic lab=VSS}
N 3300 -280 3400 -280 {lab=VSS}
C {lab_pin.sym} 3400 -280 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -280 0 0 {name=B2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -280 0 0 {name=p56 sig_type=std_logic lab=T2N}
N 3620 -310 3620 -340 {lab=VDD}
C {lab_pin.sym} 3620 -340 0 1 {name=p57 sig_type=std_logic lab=VDD}
N 3620 -250 3620 -220 {lab=T2B}
C {lab_pin.sym} 3620 -220 0 1 {name=p58 sig_type=std_logic lab=T2B}
N 3620 -280 3720 -280 {lab=VDD}
C {lab_pin.sym} 3720 -280 0 1 {name=p59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -60 0 0 {name=I3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -60 0 0 {name=p60 sig_type=std_logic lab=T3}
N 100 -90 100 -120 {lab=T3N}
C {lab_pin.sym} 100 -120 0 1 {name=p61 sig_type=std_logic lab=T3N}
N 100 -30 100 0 {lab=VSS}
C {lab_pin.sym} 100 0 0 1 {name=p62 sig_type=std_logic lab=VSS}
N 100 -60 200 -60 {lab=VSS}
C {lab_pin.sym} 200 -60 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -60 0 0 {name=I3P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -60 0 0 {name=p64 sig_type=std_logic lab=T3}
N 420 -90 420 -120 {lab=VDD}
C {lab_pin.sym} 420 -120 0 1 {name=p65 sig_type=std_logic lab=VDD}
N 420 -30 420 0 {lab=T3N}
C {lab_pin.sym} 420 0 0 1 {name=p66 sig_type=std_logic lab=T3N}
N 420 -60 520 -60 {lab=VDD}
C {lab_pin.sym} 520 -60 0 1 {name=p67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -60 0 0 {name=B3N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -60 0 0 {name=p68 sig_type=std_logic lab=T3N}
N 740 -90 740 -120 {lab=T3B}
C {lab_pin.sym} 740 -120 0 1 {name=p69 sig_type=std_logic lab=T3B}
N 740 -30 740 0 {lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=p70 sig_type=std_logic lab=VSS}
N 740 -60 840 -60 {lab=VSS}
C {lab_pin.sym} 840 -60 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=B3P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 0 {name=p72 sig_type=std_logic lab=T3N}
N 1060 -90 1060 -120 {lab=VDD}
C {lab_pin.sym} 1060 -120 0 1 {name=p73 sig_type=std_logic lab=VDD}
N 1060 -30 1060 0 {lab=T3B}
C {lab_pin.sym} 1060 0 0 1 {name=p74 sig_type=std_logic lab=T3B}
N 1060 -60 1160 -60 {lab=VDD}
C {lab_pin.sym} 1160 -60 0 1 {name=p75 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -60 0 0 {name=I4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -60 0 0 {name=p76 sig_type=std_logic lab=T4}
N 1380 -90 1380 -120 {lab=T4N}
C {lab_pin.sym} 1380 -120 0 1 {name=p77 sig_type=std_logic lab=T4N}
N 1380 -30 1380 0 {lab=VSS}
C {lab_pin.sym} 1380 0 0 1 {name=p78 sig_type=std_logic lab=VSS}
N 1380 -60 1480 -60 {lab=VSS}
C {lab_pin.sym} 1480 -60 0 1 {name=p79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -60 0 0 {name=I4P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 -60 0 0 {name=p80 sig_type=std_logic lab=T4}
N 1700 -90 1700 -120 {lab=VDD}
C {lab_pin.sym} 1700 -120 0 1 {name=p81 sig_type=std_logic lab=VDD}
N 1700 -30 1700 0 {lab=T4N}
C {lab_pin.sym} 1700 0 0 1 {name=p82 sig_type=std_logic lab=T4N}
N 1700 -60 1800 -60 {lab=VDD}
C {lab_pin.sym} 1800 -60 0 1 {name=p83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=B4N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -60 0 0 {name=p84 sig_type=std_logic lab=T4N}
N 2020 -90 2020 -120 {lab=T4B}
C {lab_pin.sym} 2020 -120 0 1 {name=p85 sig_type=std_logic lab=T4B}
N 2020 -30 2020 0 {lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=p86 sig_type=std_logic lab=VSS}
N 2020 -60 2120 -60 {lab=VSS}
C {lab_pin.sym} 2120 -60 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -60 0 0 {name=B4P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -60 0 0 {name=p88 sig_type=std_logic lab=T4N}
N 2340 -90 2340 -120 {lab=VDD}
C {lab_pin.sym} 2340 -120 0 1 {name=p89 sig_type=std_logic lab=VDD}
N 2340 -30 2340 0 {lab=T4B}
C {lab_pin.sym} 2340 0 0 1 {name=p90 sig_type=std_logic lab=T4B}
N 2340 -60 2440 -60 {lab=VDD}
C {lab_pin.sym} 2440 -60 0 1 {name=p91 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -60 0 0 {name=I5N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -60 0 0 {name=p92 sig_type=std_logic lab=T5}
N 2660 -90 2660 -120 {lab=T5N}
C {lab_pin.sym} 2660 -120 0 1 {name=p93 sig_type=std_logic lab=T5N}
N 2660 -30 2660 0 {lab=VSS}
C {lab_pin.sym} 2660 0 0 1 {name=p94 sig_type=std_logic lab=VSS}
N 2660 -60 2760 -60 {lab=VSS}
C {lab_pin.sym} 2760 -60 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -60 0 0 {name=I5P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -60 0 0 {name=p96 sig_type=std_logic lab=T5}
N 2980 -90 2980 -120 {lab=VDD}
C {lab_pin.sym} 2980 -120 0 1 {name=p97 sig_type=std_logic lab=VDD}
N 2980 -30 2980 0 {lab=T5N}
C {lab_pin.sym} 2980 0 0 1 {name=p98 sig_type=std_logic lab=T5N}
N 2980 -60 3080 -60 {lab=VDD}
C {lab_pin.sym} 3080 -60 0 1 {name=p99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 -60 0 0 {name=B5N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 -60 0 0 {name=p100 sig_type=std_logic lab=T5N}
N 3300 -90 3300 -120 {lab=T5B}
C {lab_pin.sym} 3300 -120 0 1 {name=p101 sig_type=std_logic lab=T5B}
N 3300 -30 3300 0 {lab=VSS}
C {lab_pin.sym} 3300 0 0 1 {name=p102 sig_type=std_logic lab=VSS}
N 3300 -60 3400 -60 {lab=VSS}
C {lab_pin.sym} 3400 -60 0 1 {name=p103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -60 0 0 {name=B5P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 -60 0 0 {name=p104 sig_type=std_logic lab=T5N}
N 3620 -90 3620 -120 {lab=VDD}
C {lab_pin.sym} 3620 -120 0 1 {name=p105 sig_type=std_logic lab=VDD}
N 3620 -30 3620 0 {lab=T5B}
C {lab_pin.sym} 3620 0 0 1 {name=p106 sig_type=std_logic lab=T5B}
N 3620 -60 3720 -60 {lab=VDD}
C {lab_pin.sym} 3720 -60 0 1 {name=p107 sig_type=std_logic lab=VDD}
T {Unit sinks} 0 240 0 0 0.5 0.5 {}
T {unit sink 44 nA, L 20u for matching, m = 1 to 32} 0 275 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 380 0 0 {name=U0 l=20u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 380 0 0 {name=p108 sig_type=std_logic lab=VBT}
N 100 350 100 320 {lab=D0}
C {lab_pin.sym} 100 320 0 1 {name=p109 sig_type=std_logic lab=D0}
N 100 410 100 440 {lab=VSS}
C {lab_pin.sym} 100 440 0 1 {name=p110 sig_type=std_logic lab=VSS}
N 100 380 200 380 {lab=VSS}
C {lab_pin.sym} 200 380 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 380 0 0 {name=U1 l=20u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 380 0 0 {name=p112 sig_type=std_logic lab=VBT}
N 420 350 420 320 {lab=D1}
C {lab_pin.sym} 420 320 0 1 {name=p113 sig_type=std_logic lab=D1}
N 420 410 420 440 {lab=VSS}
C {lab_pin.sym} 420 440 0 1 {name=p114 sig_type=std_logic lab=VSS}
N 420 380 520 380 {lab=VSS}
C {lab_pin.sym} 520 380 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 380 0 0 {name=U2 l=20u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 380 0 0 {name=p116 sig_type=std_logic lab=VBT}
N 740 350 740 320 {lab=D2}
C {lab_pin.sym} 740 320 0 1 {name=p117 sig_type=std_logic lab=D2}
N 740 410 740 440 {lab=VSS}
C {lab_pin.sym} 740 440 0 1 {name=p118 sig_type=std_logic lab=VSS}
N 740 380 840 380 {lab=VSS}
C {lab_pin.sym} 840 380 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 380 0 0 {name=U3 l=20u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 380 0 0 {name=p120 sig_type=std_logic lab=VBT}
N 1060 350 1060 320 {lab=D3}
C {lab_pin.sym} 1060 320 0 1 {name=p121 sig_type=std_logic lab=D3}
N 1060 410 1060 440 {lab=VSS}
C {lab_pin.sym} 1060 440 0 1 {name=p122 sig_type=std_logic lab=VSS}
N 1060 380 1160 380 {lab=VSS}
C {lab_pin.sym} 1160 380 0 1 {name=p123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 380 0 0 {name=U4 l=20u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 380 0 0 {name=p124 sig_type=std_logic lab=VBT}
N 1380 350 1380 320 {lab=D4}
C {lab_pin.sym} 1380 320 0 1 {name=p125 sig_type=std_logic lab=D4}
N 1380 410 1380 440 {lab=VSS}
C {lab_pin.sym} 1380 440 0 1 {name=p126 sig_type=std_logic lab=VSS}
N 1380 380 1480 380 {lab=VSS}
C {lab_pin.sym} 1480 380 0 1 {name=p127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 380 0 0 {name=U5 l=20u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 380 0 0 {name=p128 sig_type=std_logic lab=VBT}
N 1700 350 1700 320 {lab=D5}
C {lab_pin.sym} 1700 320 0 1 {name=p129 sig_type=std_logic lab=D5}
N 1700 410 1700 440 {lab=VSS}
C {lab_pin.sym} 1700 440 0 1 {name=p130 sig_type=std_logic lab=VSS}
N 1700 380 1800 380 {lab=VSS}
C {lab_pin.sym} 1800 380 0 1 {name=p131 sig_type=std_logic lab=VSS}
T {Steering} 0 680 0 0 0.5 0.5 {}
T {bit high steers to FT2, so a higher code raises OUT} 0 715 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 820 0 0 {name=S0A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 820 0 0 {name=p132 sig_type=std_logic lab=T0B}
N 100 790 100 760 {lab=FT2}
C {lab_pin.sym} 100 760 0 1 {name=p133 sig_type=std_logic lab=FT2}
N 100 850 100 880 {lab=D0}
C {lab_pin.sym} 100 880 0 1 {name=p134 sig_type=std_logic lab=D0}
N 100 820 200 820 {lab=VSS}
C {lab_pin.sym} 200 820 0 1 {name=p135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 820 0 0 {name=S0B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 820 0 0 {name=p136 sig_type=std_logic lab=T0N}
N 420 790 420 760 {lab=FT1}
C {lab_pin.sym} 420 760 0 1 {name=p137 sig_type=std_logic lab=FT1}
N 420 850 420 880 {lab=D0}
C {lab_pin.sym} 420 880 0 1 {name=p138 sig_type=std_logic lab=D0}
N 420 820 520 820 {lab=VSS}
C {lab_pin.sym} 520 820 0 1 {name=p139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 820 0 0 {name=S1A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=p140 sig_type=std_logic lab=T1B}
N 740 790 740 760 {lab=FT2}
C {lab_pin.sym} 740 760 0 1 {name=p141 sig_type=std_logic lab=FT2}
N 740 850 740 880 {lab=D1}
C {lab_pin.sym} 740 880 0 1 {name=p142 sig_type=std_logic lab=D1}
N 740 820 840 820 {lab=VSS}
C {lab_pin.sym} 840 820 0 1 {name=p143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 820 0 0 {name=S1B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 0 {name=p144 sig_type=std_logic lab=T1N}
N 1060 790 1060 760 {lab=FT1}
C {lab_pin.sym} 1060 760 0 1 {name=p145 sig_type=std_logic lab=FT1}
N 1060 850 1060 880 {lab=D1}
C {lab_pin.sym} 1060 880 0 1 {name=p146 sig_type=std_logic lab=D1}
N 1060 820 1160 820 {lab=VSS}
C {lab_pin.sym} 1160 820 0 1 {name=p147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 820 0 0 {name=S2A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 820 0 0 {name=p148 sig_type=std_logic lab=T2B}
N 1380 790 1380 760 {lab=FT2}
C {lab_pin.sym} 1380 760 0 1 {name=p149 sig_type=std_logic lab=FT2}
N 1380 850 1380 880 {lab=D2}
C {lab_pin.sym} 1380 880 0 1 {name=p150 sig_type=std_logic lab=D2}
N 1380 820 1480 820 {lab=VSS}
C {lab_pin.sym} 1480 820 0 1 {name=p151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 820 0 0 {name=S2B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 820 0 0 {name=p152 sig_type=std_logic lab=T2N}
N 1700 790 1700 760 {lab=FT1}
C {lab_pin.sym} 1700 760 0 1 {name=p153 sig_type=std_logic lab=FT1}
N 1700 850 1700 880 {lab=D2}
C {lab_pin.sym} 1700 880 0 1 {name=p154 sig_type=std_logic lab=D2}
N 1700 820 1800 820 {lab=VSS}
C {lab_pin.sym} 1800 820 0 1 {name=p155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 820 0 0 {name=S3A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 820 0 0 {name=p156 sig_type=std_logic lab=T3B}
N 2020 790 2020 760 {lab=FT2}
C {lab_pin.sym} 2020 760 0 1 {name=p157 sig_type=std_logic lab=FT2}
N 2020 850 2020 880 {lab=D3}
C {lab_pin.sym} 2020 880 0 1 {name=p158 sig_type=std_logic lab=D3}
N 2020 820 2120 820 {lab=VSS}
C {lab_pin.sym} 2120 820 0 1 {name=p159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 820 0 0 {name=S3B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 820 0 0 {name=p160 sig_type=std_logic lab=T3N}
N 2340 790 2340 760 {lab=FT1}
C {lab_pin.sym} 2340 760 0 1 {name=p161 sig_type=std_logic lab=FT1}
N 2340 850 2340 880 {lab=D3}
C {lab_pin.sym} 2340 880 0 1 {name=p162 sig_type=std_logic lab=D3}
N 2340 820 2440 820 {lab=VSS}
C {lab_pin.sym} 2440 820 0 1 {name=p163 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 820 0 0 {name=S4A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 820 0 0 {name=p164 sig_type=std_logic lab=T4B}
N 2660 790 2660 760 {lab=FT2}
C {lab_pin.sym} 2660 760 0 1 {name=p165 sig_type=std_logic lab=FT2}
N 2660 850 2660 880 {lab=D4}
C {lab_pin.sym} 2660 880 0 1 {name=p166 sig_type=std_logic lab=D4}
N 2660 820 2760 820 {lab=VSS}
C {lab_pin.sym} 2760 820 0 1 {name=p167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 820 0 0 {name=S4B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 820 0 0 {name=p168 sig_type=std_logic lab=T4N}
N 2980 790 2980 760 {lab=FT1}
C {lab_pin.sym} 2980 760 0 1 {name=p169 sig_type=std_logic lab=FT1}
N 2980 850 2980 880 {lab=D4}
C {lab_pin.sym} 2980 880 0 1 {name=p170 sig_type=std_logic lab=D4}
N 2980 820 3080 820 {lab=VSS}
C {lab_pin.sym} 3080 820 0 1 {name=p171 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 820 0 0 {name=S5A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3260 820 0 0 {name=p172 sig_type=std_logic lab=T5B}
N 3300 790 3300 760 {lab=FT2}
C {lab_pin.sym} 3300 760 0 1 {name=p173 sig_type=std_logic lab=FT2}
N 3300 850 3300 880 {lab=D5}
C {lab_pin.sym} 3300 880 0 1 {name=p174 sig_type=std_logic lab=D5}
N 3300 820 3400 820 {lab=VSS}
C {lab_pin.sym} 3400 820 0 1 {name=p175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 820 0 0 {name=S5B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 820 0 0 {name=p176 sig_type=std_logic lab=T5N}
N 3620 790 3620 760 {lab=FT1}
C {lab_pin.sym} 3620 760 0 1 {name=p177 sig_type=std_logic lab=FT1}
N 3620 850 3620 880 {lab=D5}
C {lab_pin.sym} 3620 880 0 1 {name=p178 sig_type=std_logic lab=D5}
N 3620 820 3720 820 {lab=VSS}
C {lab_pin.sym} 3720 820 0 1 {name=p179 sig_type=std_logic lab=VSS}
T {Wire loads} 0 1120 0 0 0.5 0.5 {}
T {Bit nodes 5f, VBT and FT lines run along the sink row} 0 1155 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 40 1260 0 0 {name=CW_VDD model=cparasitic C=30f spiceprefix=X}
N 40 1230 40 1210 {lab=VDD}
C {lab_pin.sym} 40 1210 0 1 {name=p180 sig_type=std_logic lab=VDD}
N 40 1290 40 1310 {lab=VSS}
C {lab_pin.sym} 40 1310 0 1 {name=p181 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1260 0 0 {name=CW_T0 model=cparasitic C=5f spiceprefix=X}
N 160 1230 160 1210 {lab=T0}
C {lab_pin.sym} 160 1210 0 1 {name=p182 sig_type=std_logic lab=T0}
N 160 1290 160 1310 {lab=VSS}
C {lab_pin.sym} 160 1310 0 1 {name=p183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 1260 0 0 {name=CW_T1 model=cparasitic C=5f spiceprefix=X}
N 280 1230 280 1210 {lab=T1}
C {lab_pin.sym} 280 1210 0 1 {name=p184 sig_type=std_logic lab=T1}
N 280 1290 280 1310 {lab=VSS}
C {lab_pin.sym} 280 1310 0 1 {name=p185 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1260 0 0 {name=CW_T2 model=cparasitic C=5f spiceprefix=X}
N 400 1230 400 1210 {lab=T2}
C {lab_pin.sym} 400 1210 0 1 {name=p186 sig_type=std_logic lab=T2}
N 400 1290 400 1310 {lab=VSS}
C {lab_pin.sym} 400 1310 0 1 {name=p187 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1260 0 0 {name=CW_T3 model=cparasitic C=5f spiceprefix=X}
N 520 1230 520 1210 {lab=T3}
C {lab_pin.sym} 520 1210 0 1 {name=p188 sig_type=std_logic lab=T3}
N 520 1290 520 1310 {lab=VSS}
C {lab_pin.sym} 520 1310 0 1 {name=p189 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1260 0 0 {name=CW_T4 model=cparasitic C=5f spiceprefix=X}
N 640 1230 640 1210 {lab=T4}
C {lab_pin.sym} 640 1210 0 1 {name=p190 sig_type=std_logic lab=T4}
N 640 1290 640 1310 {lab=VSS}
C {lab_pin.sym} 640 1310 0 1 {name=p191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 1260 0 0 {name=CW_T5 model=cparasitic C=5f spiceprefix=X}
N 760 1230 760 1210 {lab=T5}
C {lab_pin.sym} 760 1210 0 1 {name=p192 sig_type=std_logic lab=T5}
N 760 1290 760 1310 {lab=VSS}
C {lab_pin.sym} 760 1310 0 1 {name=p193 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 1260 0 0 {name=CW_VBT model=cparasitic C=20f spiceprefix=X}
N 880 1230 880 1210 {lab=VBT}
C {lab_pin.sym} 880 1210 0 1 {name=p194 sig_type=std_logic lab=VBT}
N 880 1290 880 1310 {lab=VSS}
C {lab_pin.sym} 880 1310 0 1 {name=p195 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1260 0 0 {name=CW_FT1 model=cparasitic C=20f spiceprefix=X}
N 1000 1230 1000 1210 {lab=FT1}
C {lab_pin.sym} 1000 1210 0 1 {name=p196 sig_type=std_logic lab=FT1}
N 1000 1290 1000 1310 {lab=VSS}
C {lab_pin.sym} 1000 1310 0 1 {name=p197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1260 0 0 {name=CW_FT2 model=cparasitic C=20f spiceprefix=X}
N 1120 1230 1120 1210 {lab=FT2}
C {lab_pin.sym} 1120 1210 0 1 {name=p198 sig_type=std_logic lab=FT2}
N 1120 1290 1120 1310 {lab=VSS}
C {lab_pin.sym} 1120 1310 0 1 {name=p199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1260 0 0 {name=CW_T0N model=cparasitic C=5f spiceprefix=X}
N 1240 1230 1240 1210 {lab=T0N}
C {lab_pin.sym} 1240 1210 0 1 {name=p200 sig_type=std_logic lab=T0N}
N 1240 1290 1240 1310 {lab=VSS}
C {lab_pin.sym} 1240 1310 0 1 {name=p201 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 1260 0 0 {name=CW_T1N model=cparasitic C=5f spiceprefix=X}
N 1360 1230 1360 1210 {lab=T1N}
C {lab_pin.sym} 1360 1210 0 1 {name=p202 sig_type=std_logic lab=T1N}
N 1360 1290 1360 1310 {lab=VSS}
C {lab_pin.sym} 1360 1310 0 1 {name=p203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 1440 0 0 {name=CW_T2N model=cparasitic C=5f spiceprefix=X}
N 40 1410 40 1390 {lab=T2N}
C {lab_pin.sym} 40 1390 0 1 {name=p204 sig_type=std_logic lab=T2N}
N 40 1470 40 1490 {lab=VSS}
C {lab_pin.sym} 40 1490 0 1 {name=p205 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1440 0 0 {name=CW_T3N model=cparasitic C=5f spiceprefix=X}
N 160 1410 160 1390 {lab=T3N}
C {lab_pin.sym} 160 1390 0 1 {name=p206 sig_type=std_logic lab=T3N}
N 160 1470 160 1490 {lab=VSS}
C {lab_pin.sym} 160 1490 0 1 {name=p207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 1440 0 0 {name=CW_T4N model=cparasitic C=5f spiceprefix=X}
N 280 1410 280 1390 {lab=T4N}
C {lab_pin.sym} 280 1390 0 1 {name=p208 sig_type=std_logic lab=T4N}
N 280 1470 280 1490 {lab=VSS}
C {lab_pin.sym} 280 1490 0 1 {name=p209 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1440 0 0 {name=CW_T5N model=cparasitic C=5f spiceprefix=X}
N 400 1410 400 1390 {lab=T5N}
C {lab_pin.sym} 400 1390 0 1 {name=p210 sig_type=std_logic lab=T5N}
N 400 1470 400 1490 {lab=VSS}
C {lab_pin.sym} 400 1490 0 1 {name=p211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 520 1440 0 0 {name=CW_T0B model=cparasitic C=5f spiceprefix=X}
N 520 1410 520 1390 {lab=T0B}
C {lab_pin.sym} 520 1390 0 1 {name=p212 sig_type=std_logic lab=T0B}
N 520 1470 520 1490 {lab=VSS}
C {lab_pin.sym} 520 1490 0 1 {name=p213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 1440 0 0 {name=CW_T1B model=cparasitic C=5f spiceprefix=X}
N 640 1410 640 1390 {lab=T1B}
C {lab_pin.sym} 640 1390 0 1 {name=p214 sig_type=std_logic lab=T1B}
N 640 1470 640 1490 {lab=VSS}
C {lab_pin.sym} 640 1490 0 1 {name=p215 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 760 1440 0 0 {name=CW_T2B model=cparasitic C=5f spiceprefix=X}
N 760 1410 760 1390 {lab=T2B}
C {lab_pin.sym} 760 1390 0 1 {name=p216 sig_type=std_logic lab=T2B}
N 760 1470 760 1490 {lab=VSS}
C {lab_pin.sym} 760 1490 0 1 {name=p217 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 1440 0 0 {name=CW_T3B model=cparasitic C=5f spiceprefix=X}
N 880 1410 880 1390 {lab=T3B}
C {lab_pin.sym} 880 1390 0 1 {name=p218 sig_type=std_logic lab=T3B}
N 880 1470 880 1490 {lab=VSS}
C {lab_pin.sym} 880 1490 0 1 {name=p219 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1440 0 0 {name=CW_T4B model=cparasitic C=5f spiceprefix=X}
N 1000 1410 1000 1390 {lab=T4B}
C {lab_pin.sym} 1000 1390 0 1 {name=p220 sig_type=std_logic lab=T4B}
N 1000 1470 1000 1490 {lab=VSS}
C {lab_pin.sym} 1000 1490 0 1 {name=p221 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 1440 0 0 {name=CW_T5B model=cparasitic C=5f spiceprefix=X}
N 1120 1410 1120 1390 {lab=T5B}
C {lab_pin.sym} 1120 1390 0 1 {name=p222 sig_type=std_logic lab=T5B}
N 1120 1470 1120 1490 {lab=VSS}
C {lab_pin.sym} 1120 1490 0 1 {name=p223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1440 0 0 {name=CW_D0 model=cparasitic C=5f spiceprefix=X}
N 1240 1410 1240 1390 {lab=D0}
C {lab_pin.sym} 1240 1390 0 1 {name=p224 sig_type=std_logic lab=D0}
N 1240 1470 1240 1490 {lab=VSS}
C {lab_pin.sym} 1240 1490 0 1 {name=p225 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1360 1440 0 0 {name=CW_D1 model=cparasitic C=5f spiceprefix=X}
N 1360 1410 1360 1390 {lab=D1}
C {lab_pin.sym} 1360 1390 0 1 {name=p226 sig_type=std_logic lab=D1}
N 1360 1470 1360 1490 {lab=VSS}
C {lab_pin.sym} 1360 1490 0 1 {name=p227 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 40 1620 0 0 {name=CW_D2 model=cparasitic C=5f spiceprefix=X}
N 40 1590 40 1570 {lab=D2}
C {lab_pin.sym} 40 1570 0 1 {name=p228 sig_type=std_logic lab=D2}
N 40 1650 40 1670 {lab=VSS}
C {lab_pin.sym} 40 1670 0 1 {name=p229 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 1620 0 0 {name=CW_D3 model=cparasitic C=5f spiceprefix=X}
N 160 1590 160 1570 {lab=D3}
C {lab_pin.sym} 160 1570 0 1 {name=p230 sig_type=std_logic lab=D3}
N 160 1650 160 1670 {lab=VSS}
C {lab_pin.sym} 160 1670 0 1 {name=p231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 280 1620 0 0 {name=CW_D4 model=cparasitic C=5f spiceprefix=X}
N 280 1590 280 1570 {lab=D4}
C {lab_pin.sym} 280 1570 0 1 {name=p232 sig_type=std_logic lab=D4}
N 280 1650 280 1670 {lab=VSS}
C {lab_pin.sym} 280 1670 0 1 {name=p233 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1620 0 0 {name=CW_D5 model=cparasitic C=10f spiceprefix=X}
N 400 1590 400 1570 {lab=D5}
C {lab_pin.sym} 400 1570 0 1 {name=p234 sig_type=std_logic lab=D5}
N 400 1650 400 1670 {lab=VSS}
C {lab_pin.sym} 400 1670 0 1 {name=p235 sig_type=std_logic lab=VSS}
