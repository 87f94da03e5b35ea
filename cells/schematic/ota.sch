v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {opin.sym} -200 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VCM}
C {ipin.sym} -200 200 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=PHI2}
C {ipin.sym} -200 280 0 0 {name=p8 lab=VBN}
C {ipin.sym} -200 320 0 0 {name=p9 lab=VCN}
C {ipin.sym} -200 360 0 0 {name=p10 lab=VBP}
C {ipin.sym} -200 400 0 0 {name=p11 lab=VCP}
C {ipin.sym} -200 440 0 0 {name=p12 lab=VTAIL}
C {ipin.sym} -200 480 0 0 {name=p13 lab=VREFB}
C {iopin.sym} -200 520 0 0 {name=p14 lab=VDD}
C {iopin.sym} -200 560 0 0 {name=p15 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MT
l=\{TAIL_L\}
w=\{TAIL_W\}
ng=\{TAIL_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1
l=\{PAIR_L\}
w=\{PAIR_W\}
ng=\{PAIR_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2
l=\{PAIR_L\}
w=\{PAIR_W\}
ng=\{PAIR_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNS1
l=\{NSRC_L\}
w=\{NSRC_W\}
ng=\{NSRC_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l13 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNS2
l=\{NSRC_L\}
w=\{NSRC_W\}
ng=\{NSRC_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNC1
l=\{NCAS_L\}
w=\{NCAS_W\}
ng=\{NCAS_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=FOLDN}
C {lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNC2
l=\{NCAS_L\}
w=\{NCAS_W\}
ng=\{NCAS_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 180 200 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 230 0 0 {name=l27 sig_type=std_logic lab=FOLDP}
C {lab_pin.sym} 220 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPS1
l=\{PSRC_L\}
w=\{PSRC_W\}
ng=\{PSRC_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l30 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 420 230 0 0 {name=l31 sig_type=std_logic lab=SRCN}
C {lab_pin.sym} 420 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPS2
l=\{PSRC_L\}
w=\{PSRC_W\}
ng=\{PSRC_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l34 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 620 230 0 0 {name=l35 sig_type=std_logic lab=SRCP}
C {lab_pin.sym} 620 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPC1
l=\{PCAS_L\}
w=\{PCAS_W\}
ng=\{PCAS_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l37 sig_type=std_logic lab=SRCN}
C {lab_pin.sym} 780 200 0 0 {name=l38 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 820 230 0 0 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPC2
l=\{PCAS_L\}
w=\{PCAS_W\}
ng=\{PCAS_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l41 sig_type=std_logic lab=SRCP}
C {lab_pin.sym} 980 200 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1020 230 0 0 {name=l43 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1020 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MI1N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l45 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1220 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MI1P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 220 430 0 0 {name=l51 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MI2N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MI2P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 620 430 0 0 {name=l59 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MS1N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l61 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 780 400 0 0 {name=l62 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 820 430 0 0 {name=l63 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MS1P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l65 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 980 400 0 0 {name=l66 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 1020 430 0 0 {name=l67 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1020 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MS2N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l69 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1180 400 0 0 {name=l70 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1220 430 0 0 {name=l71 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MS2P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l73 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 180 600 0 0 {name=l74 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 220 630 0 0 {name=l75 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 220 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS3N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l77 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 380 600 0 0 {name=l78 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 420 630 0 0 {name=l79 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 420 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MS3P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 600 0 0 {name=l82 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 620 630 0 0 {name=l83 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 620 600 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MS4N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l85 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 780 600 0 0 {name=l86 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 820 630 0 0 {name=l87 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 820 600 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MS4P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l89 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 980 600 0 0 {name=l90 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1020 630 0 0 {name=l91 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1020 600 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS5N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l93 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 1180 600 0 0 {name=l94 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1220 630 0 0 {name=l95 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MS5P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l97 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 800 0 0 {name=l98 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 220 830 0 0 {name=l99 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 220 800 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MS6N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 770 0 0 {name=l101 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 380 800 0 0 {name=l102 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 420 830 0 0 {name=l103 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 800 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MS6P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l105 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 800 0 0 {name=l106 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 620 830 0 0 {name=l107 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 620 800 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MS7N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 770 0 0 {name=l109 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 780 800 0 0 {name=l110 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 820 830 0 0 {name=l111 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 800 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MS7P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 770 0 0 {name=l113 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 980 800 0 0 {name=l114 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1020 830 0 0 {name=l115 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 1020 800 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MS8N
l=\{SWN_L\}
w=\{SWN_W\}
ng=\{SWN_NG\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 0 {name=l117 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 1180 800 0 0 {name=l118 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1220 830 0 0 {name=l119 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 1220 800 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MS8P
l=\{SWP_L\}
w=\{SWP_W\}
ng=\{SWP_NG\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 0 {name=l121 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 180 1000 0 0 {name=l122 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 220 1030 0 0 {name=l123 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 220 1000 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CSP
model=cap_cmim
w=\{CMS_W\}
l=\{CMS_L\}
m=\{CMS_M\}
spiceprefix=X
}
C {lab_pin.sym} 200 1370 0 0 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 200 1430 0 0 {name=l126 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 400 1400 0 0 {name=CSN
model=cap_cmim
w=\{CMS_W\}
l=\{CMS_L\}
m=\{CMS_M\}
spiceprefix=X
}
C {lab_pin.sym} 400 1370 0 0 {name=l127 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 400 1430 0 0 {name=l128 sig_type=std_logic lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=CRP
model=cap_cmim
w=\{CMR_W\}
l=\{CMR_L\}
m=\{CMR_M\}
spiceprefix=X
}
C {lab_pin.sym} 600 1370 0 0 {name=l129 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 600 1430 0 0 {name=l130 sig_type=std_logic lab=RBP}
C {sg13g2_pr/cap_cmim.sym} 800 1400 0 0 {name=CRN
model=cap_cmim
w=\{CMR_W\}
l=\{CMR_L\}
m=\{CMR_M\}
spiceprefix=X
}
C {lab_pin.sym} 800 1370 0 0 {name=l131 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 800 1430 0 0 {name=l132 sig_type=std_logic lab=RBN}
