v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator, output inverters and NOR SR latch} -200 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 120 0 0 {name=p4 lab=DOUT}
C {opin.sym} -200 160 0 0 {name=p5 lab=DOUTB}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MT1
l=\{TAIL_L\}
w=\{TAIL_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 180 400 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 430 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MT2
l=\{TAIL_L\}
w=\{TAIL_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 400 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 420 430 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1A
l=\{PAIR_L\}
w=\{PAIR_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 230 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M1B
l=\{PAIR_L\}
w=\{PAIR_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l13 sig_type=std_logic lab=P}
C {lab_pin.sym} 380 200 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2A
l=\{PAIR_L\}
w=\{PAIR_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 230 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M2B
l=\{PAIR_L\}
w=\{PAIR_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l21 sig_type=std_logic lab=Q}
C {lab_pin.sym} 780 200 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 230 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3
l=\{LATN_L\}
w=\{LATN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 0 0 0 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 30 0 0 {name=l27 sig_type=std_logic lab=P}
C {lab_pin.sym} 320 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M4
l=\{LATN_L\}
w=\{LATN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 0 {name=l29 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 30 0 0 {name=l31 sig_type=std_logic lab=Q}
C {lab_pin.sym} 720 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M5
l=\{LATP_L\}
w=\{LATP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -230 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l34 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 -170 0 0 {name=l35 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 320 -200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M6
l=\{LATP_L\}
w=\{LATP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -200 0 0 {name=l38 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 720 -170 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 720 -200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MR1
l=\{RST_L\}
w=\{RST_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -230 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -170 0 0 {name=l43 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 120 -200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MR2
l=\{RST_L\}
w=\{RST_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l46 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 -170 0 0 {name=l47 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 -200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=MR3
l=\{RST_L\}
w=\{RST_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -430 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -370 0 0 {name=l51 sig_type=std_logic lab=P}
C {lab_pin.sym} 120 -400 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MR4
l=\{RST_L\}
w=\{RST_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l54 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 -370 0 0 {name=l55 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 -400 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MIP1
l=\{INVP_L\}
w=\{INVP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -230 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l58 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 -170 0 0 {name=l59 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1220 -200 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MIN1
l=\{INVN_L\}
w=\{INVN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l61 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1180 0 0 0 {name=l62 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1220 30 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MIP2
l=\{INVP_L\}
w=\{INVP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -230 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -200 0 0 {name=l66 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1420 -170 0 0 {name=l67 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1420 -200 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MIN2
l=\{INVN_L\}
w=\{INVN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l69 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1380 0 0 0 {name=l70 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1420 30 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MPA1
l=\{NORP_L\}
w=\{NORP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -430 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -400 0 0 {name=l74 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 1620 -370 0 0 {name=l75 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1620 -400 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPA2
l=\{NORP_L\}
w=\{NORP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -230 0 0 {name=l77 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1580 -200 0 0 {name=l78 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1620 -170 0 0 {name=l79 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1620 -200 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNA1
l=\{NORN_L\}
w=\{NORN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l81 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1580 0 0 0 {name=l82 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1620 30 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNA2
l=\{NORN_L\}
w=\{NORN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l85 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 1780 0 0 0 {name=l86 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 1820 30 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPB1
l=\{NORP_L\}
w=\{NORP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -430 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l90 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2020 -370 0 0 {name=l91 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2020 -400 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPB2
l=\{NORP_L\}
w=\{NORP_W\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -230 0 0 {name=l93 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1980 -200 0 0 {name=l94 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2020 -170 0 0 {name=l95 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 2020 -200 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNB1
l=\{NORN_L\}
w=\{NORN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 0 {name=l97 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 1980 0 0 0 {name=l98 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2020 30 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNB2
l=\{NORN_L\}
w=\{NORN_W\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 -30 0 0 {name=l101 sig_type=std_logic lab=DOUTB}
C {lab_pin.sym} 2180 0 0 0 {name=l102 sig_type=std_logic lab=DOUT}
C {lab_pin.sym} 2220 30 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
