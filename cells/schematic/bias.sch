v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -180 0 0 {name=MNI
l=\{L_MNS\}
w=\{W_MNS\}
ng=\{NG_MNS\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -210 2 1 {name=l_220_-210 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 -150 2 1 {name=l_220_-150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l_180_-180 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 220 -180 2 1 {name=l_220_-180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 0 {name=MNS1
l=\{L_NSP\}
w=\{W_NSP\}
ng=\{NG_NSP\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -210 2 1 {name=l_440_-210 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 440 -150 2 1 {name=l_440_-150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l_400_-180 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 440 -180 2 1 {name=l_440_-180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -320 0 0 {name=MNC1
l=\{L_NCP\}
w=\{W_NCP\}
ng=\{NG_NCP\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -350 2 1 {name=l_440_-350 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -290 2 1 {name=l_440_-290 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l_400_-320 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 440 -320 2 1 {name=l_440_-320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=MPD1
l=\{L_DP\}
w=\{W_DP\}
ng=\{NG_DP\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -570 2 1 {name=l_440_-570 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -630 2 1 {name=l_440_-630 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -600 0 0 {name=l_400_-600 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -600 2 1 {name=l_440_-600 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -600 0 0 {name=MPS2
l=\{L_MPS\}
w=\{W_MPS\}
ng=\{NG_MPS\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -570 2 1 {name=l_660_-570 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 660 -630 2 1 {name=l_660_-630 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l_620_-600 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 660 -600 2 1 {name=l_660_-600 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -320 0 0 {name=MNB
l=\{L_NB\}
w=\{W_NB\}
ng=\{NG_NB\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -350 2 1 {name=l_660_-350 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 660 -290 2 1 {name=l_660_-290 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l_620_-320 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 660 -320 2 1 {name=l_660_-320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=MNA
l=\{L_NA\}
w=\{W_NA\}
ng=\{NG_NA\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -210 2 1 {name=l_660_-210 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 660 -150 2 1 {name=l_660_-150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l_620_-180 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 660 -180 2 1 {name=l_660_-180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -600 0 0 {name=MPS3
l=\{L_MPN\}
w=\{W_MPN\}
ng=\{NG_MPN\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -570 2 1 {name=l_880_-570 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 -630 2 1 {name=l_880_-630 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -600 0 0 {name=l_840_-600 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 880 -600 2 1 {name=l_880_-600 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -180 0 0 {name=MNB3
l=\{L_DN\}
w=\{W_DN\}
ng=\{NG_DN\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -210 2 1 {name=l_880_-210 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 -150 2 1 {name=l_880_-150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -180 0 0 {name=l_840_-180 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 -180 2 1 {name=l_880_-180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -180 0 0 {name=MNS4
l=\{L_NSS\}
w=\{W_NSS\}
ng=\{NG_NSS\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -210 2 1 {name=l_1100_-210 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1100 -150 2 1 {name=l_1100_-150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l_1060_-180 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1100 -180 2 1 {name=l_1100_-180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -320 0 0 {name=MNC4
l=\{L_NCS\}
w=\{W_NCS\}
ng=\{NG_NCS\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -350 2 1 {name=l_1100_-350 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1100 -290 2 1 {name=l_1100_-290 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1060 -320 0 0 {name=l_1060_-320 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1100 -320 2 1 {name=l_1100_-320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -460 0 0 {name=MPB
l=\{L_PB\}
w=\{W_PB\}
ng=\{NG_PB\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -430 2 1 {name=l_1100_-430 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1100 -490 2 1 {name=l_1100_-490 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1060 -460 0 0 {name=l_1060_-460 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1100 -460 2 1 {name=l_1100_-460 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -600 0 0 {name=MPA
l=\{L_PA\}
w=\{W_PA\}
ng=\{NG_PA\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -570 2 1 {name=l_1100_-570 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1100 -630 2 1 {name=l_1100_-630 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l_1060_-600 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1100 -600 2 1 {name=l_1100_-600 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MNS5
l=\{L_NST\}
w=\{W_NST\}
ng=\{NG_NST\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -210 2 1 {name=l_1320_-210 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1320 -150 2 1 {name=l_1320_-150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l_1280_-180 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1320 -180 2 1 {name=l_1320_-180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -320 0 0 {name=MNC5
l=\{L_NCT\}
w=\{W_NCT\}
ng=\{NG_NCT\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -350 2 1 {name=l_1320_-350 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 1320 -290 2 1 {name=l_1320_-290 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1280 -320 0 0 {name=l_1280_-320 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1320 -320 2 1 {name=l_1320_-320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MPT
l=\{L_DT\}
w=\{W_DT\}
ng=\{NG_DT\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -570 2 1 {name=l_1320_-570 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 1320 -630 2 1 {name=l_1320_-630 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l_1280_-600 sig_type=std_logic lab=VTAIL}
C {devices/lab_pin.sym} 1320 -600 2 1 {name=l_1320_-600 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -600 0 0 {name=MPS6
l=\{L_MPC\}
w=\{W_MPC\}
ng=\{NG_MPC\}
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -570 2 1 {name=l_1540_-570 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1540 -630 2 1 {name=l_1540_-630 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -600 0 0 {name=l_1500_-600 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1540 -600 2 1 {name=l_1540_-600 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -180 0 0 {name=MCM
l=\{L_CM\}
w=\{W_CM\}
ng=\{NG_CM\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 -210 2 1 {name=l_1540_-210 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1540 -150 2 1 {name=l_1540_-150 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 -180 0 0 {name=l_1500_-180 sig_type=std_logic lab=VCMI}
C {devices/lab_pin.sym} 1540 -180 2 1 {name=l_1540_-180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -320 0 0 {name=MSU
l=\{L_SU\}
w=\{W_SU\}
ng=\{NG_SU\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -350 2 1 {name=l_1760_-350 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1760 -290 2 1 {name=l_1760_-290 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1720 -320 0 0 {name=l_1720_-320 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1760 -320 2 1 {name=l_1760_-320 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 40 -800 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} 40 -760 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} 40 -720 0 0 {name=p3 lab=VCN}
C {devices/opin.sym} 40 -680 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} 40 -640 0 0 {name=p5 lab=VCP}
C {devices/opin.sym} 40 -600 0 0 {name=p6 lab=VTAIL}
C {devices/opin.sym} 40 -560 0 0 {name=p7 lab=VREFB}
C {devices/opin.sym} 40 -520 0 0 {name=p8 lab=VCMI}
C {devices/iopin.sym} 40 -480 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} 40 -440 0 0 {name=p10 lab=VSS}
