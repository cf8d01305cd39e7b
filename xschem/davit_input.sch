v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------
davit_input.sch    Complementary input pairs with tails
-------------------------------------------------------} -600 -560 0 0 0.5 0.5 {}
T {Ports} -600 -380 0 0 0.5 0.5 {}
C {iopin.sym} -480 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 -260 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 -220 0 0 {name=p3 lab=INP}
C {ipin.sym} -480 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -480 -140 0 0 {name=p5 lab=VBN}
C {ipin.sym} -480 -100 0 0 {name=p6 lab=VBP}
C {opin.sym} -480 -60 0 0 {name=p7 lab=FT1}
C {opin.sym} -480 -20 0 0 {name=p8 lab=FT2}
C {opin.sym} -480 20 0 0 {name=p9 lab=FB1}
C {opin.sym} -480 60 0 0 {name=p10 lab=FB2}
T {NMOS pair} 0 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -280 0 0 {name=MNT l=2u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -280 0 0 {name=p11 sig_type=std_logic lab=VBN}
N 100 -310 100 -340 {lab=TN}
C {lab_pin.sym} 100 -340 0 1 {name=p12 sig_type=std_logic lab=TN}
N 100 -250 100 -220 {lab=VSS}
C {lab_pin.sym} 100 -220 0 1 {name=p13 sig_type=std_logic lab=VSS}
N 100 -280 200 -280 {lab=VSS}
C {lab_pin.sym} 200 -280 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {NMOS tail, tail_ratio x VTN diode, 80 uA floor} 10 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -280 0 0 {name=MN1 l=2u w=230u ng=23 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -280 0 0 {name=p15 sig_type=std_logic lab=INN}
N 420 -310 420 -340 {lab=FT1}
C {lab_pin.sym} 420 -340 0 1 {name=p16 sig_type=std_logic lab=FT1}
N 420 -250 420 -220 {lab=TN}
C {lab_pin.sym} 420 -220 0 1 {name=p17 sig_type=std_logic lab=TN}
N 420 -280 520 -280 {lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {NMOS pair, WL 400 um2 matching floor} 330 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -280 0 0 {name=MN2 l=2u w=230u ng=23 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=p19 sig_type=std_logic lab=INP}
N 740 -310 740 -340 {lab=FT2}
C {lab_pin.sym} 740 -340 0 1 {name=p20 sig_type=std_logic lab=FT2}
N 740 -250 740 -220 {lab=TN}
C {lab_pin.sym} 740 -220 0 1 {name=p21 sig_type=std_logic lab=TN}
N 740 -280 840 -280 {lab=VSS}
C {lab_pin.sym} 840 -280 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {NMOS pair, WL 400 um2 matching floor} 650 -200 0 0 0.25 0.25 {}
T {PMOS pair} 0 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 140 0 0 {name=MPT l=4u w=45u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 140 0 0 {name=p23 sig_type=std_logic lab=VBP}
N 100 110 100 80 {lab=VDD}
C {lab_pin.sym} 100 80 0 1 {name=p24 sig_type=std_logic lab=VDD}
N 100 170 100 200 {lab=TP}
C {lab_pin.sym} 100 200 0 1 {name=p25 sig_type=std_logic lab=TP}
N 100 140 200 140 {lab=VDD}
C {lab_pin.sym} 200 140 0 1 {name=p26 sig_type=std_logic lab=VDD}
T {PMOS tail, tail_ratio x VTP diode, 80 uA floor, narrow fingers for a gradual turn-off} 10 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 140 0 0 {name=MP1 l=1u w=370u ng=37 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=p27 sig_type=std_logic lab=INN}
N 420 110 420 80 {lab=TP}
C {lab_pin.sym} 420 80 0 1 {name=p28 sig_type=std_logic lab=TP}
N 420 170 420 200 {lab=FB1}
C {lab_pin.sym} 420 200 0 1 {name=p29 sig_type=std_logic lab=FB1}
N 420 140 520 140 {lab=TP}
C {lab_pin.sym} 520 140 0 1 {name=p30 sig_type=std_logic lab=TP}
T {PMOS pair, L 1u, gm near NMOS pair, WL 240 um2 floor} 330 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 140 0 0 {name=MP2 l=1u w=370u ng=37 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 700 140 0 0 {name=p31 sig_type=std_logic lab=INP}
N 740 110 740 80 {lab=TP}
C {lab_pin.sym} 740 80 0 1 {name=p32 sig_type=std_logic lab=TP}
N 740 170 740 200 {lab=FB2}
C {lab_pin.sym} 740 200 0 1 {name=p33 sig_type=std_logic lab=FB2}
N 740 140 840 140 {lab=TP}
C {lab_pin.sym} 840 140 0 1 {name=p34 sig_type=std_logic lab=TP}
T {PMOS pair, L 1u, gm near NMOS pair, WL 240 um2 floor} 650 220 0 0 0.25 0.25 {}
T {sizes written by make size (sizing/history.csv, seed 1): MN1, MN2, MNT, MP1, MP2, MPT} -480 -480 0 0 0.3 0.3 {}
