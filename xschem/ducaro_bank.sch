v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load-capacitance bank} 0 -500 0 0 0.6 0.6 {}
C {iopin.sym} 0 -350 0 0 {name=p1 lab=PIN}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=CODE[4:0]}
C {iopin.sym} 0 -250 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 -200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CF1 model=cap_cmim w=66u l=66u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 0 {name=l1 lab=PIN}
C {lab_pin.sym} 400 -270 0 0 {name=l2 lab=VSS}
T {6.5 pF, sets 14.0 pF per pin at code 0 with the off units and 0.6 pF of core} 420 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=CF2 model=cap_cmim w=66u l=66u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -180 0 0 {name=l3 lab=PIN}
C {lab_pin.sym} 400 -120 0 0 {name=l4 lab=VSS}
T {second half, 13 pF does not fit one 75u cell} 420 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 -300 0 0 {name=CW model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 0 {name=l5 lab=PIN}
C {lab_pin.sym} 1100 -270 0 0 {name=l6 lab=VSS}
T {wire estimate for the top-plate route} 1120 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=CODE[0]}
C {lab_pin.sym} 120 230 0 1 {name=l9 lab=CODEB0}
C {lab_pin.sym} 120 200 0 1 {name=l10 lab=VDD}
T {1u, sources the divider current} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l11 lab=CODEB0}
C {lab_pin.sym} 80 350 0 0 {name=l12 lab=CODE[0]}
C {lab_pin.sym} 120 380 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 120 350 0 1 {name=l14 lab=VSS}
T {0.5u, the code line sees one small gate} 160 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=CODEB0}
C {lab_pin.sym} 620 230 0 1 {name=l17 lab=GATE0}
C {lab_pin.sym} 620 200 0 1 {name=l18 lab=VDD}
T {2u, twice the NMOS} 660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 350 0 0 {name=MNB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l19 lab=GATE0}
C {lab_pin.sym} 580 350 0 0 {name=l20 lab=CODEB0}
C {lab_pin.sym} 620 380 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l22 lab=VSS}
T {1u holds off gates within 4 mV of VSS} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=RA0 w=0.5e-6 l=541.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l23 lab=CODEB0}
C {lab_pin.sym} 1100 230 0 0 {name=l24 lab=MID0}
T {1.6M, sets the bias current} 1120 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 350 0 0 {name=RB0 w=0.5e-6 l=541.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 320 0 0 {name=l25 lab=MID0}
C {lab_pin.sym} 1100 380 0 0 {name=l26 lab=VSS}
T {equal to RA for mid-supply} 1120 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1550 275 0 0 {name=RS0_0 w=0.5e-6 l=236.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 245 0 0 {name=l27 lab=MID0}
C {lab_pin.sym} 1550 305 0 0 {name=l28 lab=BIAS0_0}
T {700k, hides the divider capacitance from the plate} 1570 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 275 0 0 {name=RS0_1 w=0.5e-6 l=236.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 245 0 0 {name=l29 lab=BIAS0_0}
C {lab_pin.sym} 2000 305 0 0 {name=l30 lab=PLATE0}
T {700k, hides the divider capacitance from the plate} 2020 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 275 0 0 {name=CP0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 245 0 0 {name=l31 lab=PLATE0}
C {lab_pin.sym} 2500 305 0 0 {name=l32 lab=VSS}
T {wire estimate, 3 fF per unit} 2520 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 200 0 0 {name=CU0_0 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l33 lab=PIN}
C {lab_pin.sym} 3000 230 0 0 {name=l34 lab=PLATE0}
T {0.24 pF, one LSB after the off-state residue} 3020 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 350 0 0 {name=MS0_0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 320 0 1 {name=l35 lab=PLATE0}
C {lab_pin.sym} 2960 350 0 0 {name=l36 lab=GATE0}
C {lab_pin.sym} 3000 380 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3000 350 0 1 {name=l38 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 80 600 0 0 {name=l40 lab=CODE[1]}
C {lab_pin.sym} 120 630 0 1 {name=l41 lab=CODEB1}
C {lab_pin.sym} 120 600 0 1 {name=l42 lab=VDD}
T {1u, sources the divider current} 160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 1 {name=l43 lab=CODEB1}
C {lab_pin.sym} 80 750 0 0 {name=l44 lab=CODE[1]}
C {lab_pin.sym} 120 780 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 120 750 0 1 {name=l46 lab=VSS}
T {0.5u, the code line sees one small gate} 160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=CODEB1}
C {lab_pin.sym} 620 630 0 1 {name=l49 lab=GATE1}
C {lab_pin.sym} 620 600 0 1 {name=l50 lab=VDD}
T {2u, twice the NMOS} 660 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=MNB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l51 lab=GATE1}
C {lab_pin.sym} 580 750 0 0 {name=l52 lab=CODEB1}
C {lab_pin.sym} 620 780 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l54 lab=VSS}
T {1u holds off gates within 4 mV of VSS} 660 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 600 0 0 {name=RA1 w=0.5e-6 l=405.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 0 {name=l55 lab=CODEB1}
C {lab_pin.sym} 1100 630 0 0 {name=l56 lab=MID1}
T {1.2M, sets the bias current} 1120 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 750 0 0 {name=RB1 w=0.5e-6 l=405.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 720 0 0 {name=l57 lab=MID1}
C {lab_pin.sym} 1100 780 0 0 {name=l58 lab=VSS}
T {equal to RA for mid-supply} 1120 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1550 675 0 0 {name=RS1_0 w=0.5e-6 l=169.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 645 0 0 {name=l59 lab=MID1}
C {lab_pin.sym} 1550 705 0 0 {name=l60 lab=BIAS1_0}
T {500k, hides the divider capacitance from the plate} 1570 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 675 0 0 {name=RS1_1 w=0.5e-6 l=169.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 645 0 0 {name=l61 lab=BIAS1_0}
C {lab_pin.sym} 2000 705 0 0 {name=l62 lab=PLATE1}
T {500k, hides the divider capacitance from the plate} 2020 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 675 0 0 {name=CP1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2500 645 0 0 {name=l63 lab=PLATE1}
C {lab_pin.sym} 2500 705 0 0 {name=l64 lab=VSS}
T {wire estimate, 3 fF per unit} 2520 665 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 600 0 0 {name=CU1_0 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l65 lab=PIN}
C {lab_pin.sym} 3000 630 0 0 {name=l66 lab=PLATE1}
T {0.24 pF, one LSB after the off-state residue} 3020 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 750 0 0 {name=MS1_0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 720 0 1 {name=l67 lab=PLATE1}
C {lab_pin.sym} 2960 750 0 0 {name=l68 lab=GATE1}
C {lab_pin.sym} 3000 780 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 3000 750 0 1 {name=l70 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 600 0 0 {name=CU1_1 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 570 0 0 {name=l71 lab=PIN}
C {lab_pin.sym} 3450 630 0 0 {name=l72 lab=PLATE1}
T {0.24 pF, one LSB after the off-state residue} 3470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 750 0 0 {name=MS1_1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 720 0 1 {name=l73 lab=PLATE1}
C {lab_pin.sym} 3410 750 0 0 {name=l74 lab=GATE1}
C {lab_pin.sym} 3450 780 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 3450 750 0 1 {name=l76 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3490 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 80 1000 0 0 {name=l78 lab=CODE[2]}
C {lab_pin.sym} 120 1030 0 1 {name=l79 lab=CODEB2}
C {lab_pin.sym} 120 1000 0 1 {name=l80 lab=VDD}
T {1u, sources the divider current} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1150 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1120 0 1 {name=l81 lab=CODEB2}
C {lab_pin.sym} 80 1150 0 0 {name=l82 lab=CODE[2]}
C {lab_pin.sym} 120 1180 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 120 1150 0 1 {name=l84 lab=VSS}
T {0.5u, the code line sees one small gate} 160 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l86 lab=CODEB2}
C {lab_pin.sym} 620 1030 0 1 {name=l87 lab=GATE2}
C {lab_pin.sym} 620 1000 0 1 {name=l88 lab=VDD}
T {2u, twice the NMOS} 660 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1150 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l89 lab=GATE2}
C {lab_pin.sym} 580 1150 0 0 {name=l90 lab=CODEB2}
C {lab_pin.sym} 620 1180 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 620 1150 0 1 {name=l92 lab=VSS}
T {1u holds off gates within 4 mV of VSS} 660 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 1000 0 0 {name=RA2 w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 970 0 0 {name=l93 lab=CODEB2}
C {lab_pin.sym} 1100 1030 0 0 {name=l94 lab=MID2}
T {1.0M, sets the bias current} 1120 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 1150 0 0 {name=RB2 w=0.5e-6 l=338.1e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1120 0 0 {name=l95 lab=MID2}
C {lab_pin.sym} 1100 1180 0 0 {name=l96 lab=VSS}
T {equal to RA for mid-supply} 1120 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1550 1075 0 0 {name=RS2_0 w=0.5e-6 l=94.6e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 1045 0 0 {name=l97 lab=MID2}
C {lab_pin.sym} 1550 1105 0 0 {name=l98 lab=PLATE2}
T {280k, hides the divider capacitance from the plate} 1570 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1075 0 0 {name=CP2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 2500 1045 0 0 {name=l99 lab=PLATE2}
C {lab_pin.sym} 2500 1105 0 0 {name=l100 lab=VSS}
T {wire estimate, 3 fF per unit} 2520 1065 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=CU2_0 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l101 lab=PIN}
C {lab_pin.sym} 3000 1030 0 0 {name=l102 lab=PLATE2}
T {0.24 pF, one LSB after the off-state residue} 3020 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1150 0 0 {name=MS2_0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1120 0 1 {name=l103 lab=PLATE2}
C {lab_pin.sym} 2960 1150 0 0 {name=l104 lab=GATE2}
C {lab_pin.sym} 3000 1180 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3000 1150 0 1 {name=l106 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3040 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 1000 0 0 {name=CU2_1 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 970 0 0 {name=l107 lab=PIN}
C {lab_pin.sym} 3450 1030 0 0 {name=l108 lab=PLATE2}
T {0.24 pF, one LSB after the off-state residue} 3470 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 1150 0 0 {name=MS2_1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 1120 0 1 {name=l109 lab=PLATE2}
C {lab_pin.sym} 3410 1150 0 0 {name=l110 lab=GATE2}
C {lab_pin.sym} 3450 1180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3450 1150 0 1 {name=l112 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3490 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1000 0 0 {name=CU2_2 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 970 0 0 {name=l113 lab=PIN}
C {lab_pin.sym} 3900 1030 0 0 {name=l114 lab=PLATE2}
T {0.24 pF, one LSB after the off-state residue} 3920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1150 0 0 {name=MS2_2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1120 0 1 {name=l115 lab=PLATE2}
C {lab_pin.sym} 3860 1150 0 0 {name=l116 lab=GATE2}
C {lab_pin.sym} 3900 1180 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3900 1150 0 1 {name=l118 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3940 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 1000 0 0 {name=CU2_3 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 970 0 0 {name=l119 lab=PIN}
C {lab_pin.sym} 4350 1030 0 0 {name=l120 lab=PLATE2}
T {0.24 pF, one LSB after the off-state residue} 4370 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4330 1150 0 0 {name=MS2_3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4350 1120 0 1 {name=l121 lab=PLATE2}
C {lab_pin.sym} 4310 1150 0 0 {name=l122 lab=GATE2}
C {lab_pin.sym} 4350 1180 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 4350 1150 0 1 {name=l124 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 4390 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 80 1400 0 0 {name=l126 lab=CODE[3]}
C {lab_pin.sym} 120 1430 0 1 {name=l127 lab=CODEB3}
C {lab_pin.sym} 120 1400 0 1 {name=l128 lab=VDD}
T {1u, sources the divider current} 160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1550 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1520 0 1 {name=l129 lab=CODEB3}
C {lab_pin.sym} 80 1550 0 0 {name=l130 lab=CODE[3]}
C {lab_pin.sym} 120 1580 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 120 1550 0 1 {name=l132 lab=VSS}
T {0.5u, the code line sees one small gate} 160 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l134 lab=CODEB3}
C {lab_pin.sym} 620 1430 0 1 {name=l135 lab=GATE3}
C {lab_pin.sym} 620 1400 0 1 {name=l136 lab=VDD}
T {2u, twice the NMOS} 660 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1550 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1520 0 1 {name=l137 lab=GATE3}
C {lab_pin.sym} 580 1550 0 0 {name=l138 lab=CODEB3}
C {lab_pin.sym} 620 1580 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 620 1550 0 1 {name=l140 lab=VSS}
T {1u holds off gates within 4 mV of VSS} 660 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 1400 0 0 {name=RA3 w=0.5e-6 l=263.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1370 0 0 {name=l141 lab=CODEB3}
C {lab_pin.sym} 1100 1430 0 0 {name=l142 lab=PLATE3}
T {780k, holds the plate within 40 mV at ff_hot} 1120 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 1550 0 0 {name=RB3 w=0.5e-6 l=263.7e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1520 0 0 {name=l143 lab=PLATE3}
C {lab_pin.sym} 1100 1580 0 0 {name=l144 lab=VSS}
T {equal to RA for mid-supply} 1120 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1475 0 0 {name=CP3 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 2500 1445 0 0 {name=l145 lab=PLATE3}
C {lab_pin.sym} 2500 1505 0 0 {name=l146 lab=VSS}
T {wire estimate, 3 fF per unit} 2520 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1400 0 0 {name=CU3_0 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=l147 lab=PIN}
C {lab_pin.sym} 3000 1430 0 0 {name=l148 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 3020 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1550 0 0 {name=MS3_0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1520 0 1 {name=l149 lab=PLATE3}
C {lab_pin.sym} 2960 1550 0 0 {name=l150 lab=GATE3}
C {lab_pin.sym} 3000 1580 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3000 1550 0 1 {name=l152 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 1400 0 0 {name=CU3_1 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 1370 0 0 {name=l153 lab=PIN}
C {lab_pin.sym} 3450 1430 0 0 {name=l154 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 3470 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 1550 0 0 {name=MS3_1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 1520 0 1 {name=l155 lab=PLATE3}
C {lab_pin.sym} 3410 1550 0 0 {name=l156 lab=GATE3}
C {lab_pin.sym} 3450 1580 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 3450 1550 0 1 {name=l158 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3490 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1400 0 0 {name=CU3_2 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 1370 0 0 {name=l159 lab=PIN}
C {lab_pin.sym} 3900 1430 0 0 {name=l160 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 3920 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1550 0 0 {name=MS3_2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1520 0 1 {name=l161 lab=PLATE3}
C {lab_pin.sym} 3860 1550 0 0 {name=l162 lab=GATE3}
C {lab_pin.sym} 3900 1580 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3900 1550 0 1 {name=l164 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3940 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 1400 0 0 {name=CU3_3 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 1370 0 0 {name=l165 lab=PIN}
C {lab_pin.sym} 4350 1430 0 0 {name=l166 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 4370 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4330 1550 0 0 {name=MS3_3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4350 1520 0 1 {name=l167 lab=PLATE3}
C {lab_pin.sym} 4310 1550 0 0 {name=l168 lab=GATE3}
C {lab_pin.sym} 4350 1580 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 4350 1550 0 1 {name=l170 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 4390 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1400 0 0 {name=CU3_4 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 1370 0 0 {name=l171 lab=PIN}
C {lab_pin.sym} 4800 1430 0 0 {name=l172 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 4820 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 1550 0 0 {name=MS3_4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 1520 0 1 {name=l173 lab=PLATE3}
C {lab_pin.sym} 4760 1550 0 0 {name=l174 lab=GATE3}
C {lab_pin.sym} 4800 1580 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 4800 1550 0 1 {name=l176 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 4840 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 1400 0 0 {name=CU3_5 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 5250 1370 0 0 {name=l177 lab=PIN}
C {lab_pin.sym} 5250 1430 0 0 {name=l178 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 5270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5230 1550 0 0 {name=MS3_5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5250 1520 0 1 {name=l179 lab=PLATE3}
C {lab_pin.sym} 5210 1550 0 0 {name=l180 lab=GATE3}
C {lab_pin.sym} 5250 1580 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 5250 1550 0 1 {name=l182 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 5290 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 1400 0 0 {name=CU3_6 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 1370 0 0 {name=l183 lab=PIN}
C {lab_pin.sym} 5700 1430 0 0 {name=l184 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 5720 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5680 1550 0 0 {name=MS3_6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5700 1520 0 1 {name=l185 lab=PLATE3}
C {lab_pin.sym} 5660 1550 0 0 {name=l186 lab=GATE3}
C {lab_pin.sym} 5700 1580 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 5700 1550 0 1 {name=l188 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 5740 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6150 1400 0 0 {name=CU3_7 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 6150 1370 0 0 {name=l189 lab=PIN}
C {lab_pin.sym} 6150 1430 0 0 {name=l190 lab=PLATE3}
T {0.24 pF, one LSB after the off-state residue} 6170 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6130 1550 0 0 {name=MS3_7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6150 1520 0 1 {name=l191 lab=PLATE3}
C {lab_pin.sym} 6110 1550 0 0 {name=l192 lab=GATE3}
C {lab_pin.sym} 6150 1580 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 6150 1550 0 1 {name=l194 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 6190 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1770 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 80 1800 0 0 {name=l196 lab=CODE[4]}
C {lab_pin.sym} 120 1830 0 1 {name=l197 lab=CODEB4}
C {lab_pin.sym} 120 1800 0 1 {name=l198 lab=VDD}
T {1u, sources the divider current} 160 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1950 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1920 0 1 {name=l199 lab=CODEB4}
C {lab_pin.sym} 80 1950 0 0 {name=l200 lab=CODE[4]}
C {lab_pin.sym} 120 1980 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 120 1950 0 1 {name=l202 lab=VSS}
T {0.5u, the code line sees one small gate} 160 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MPB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 580 1800 0 0 {name=l204 lab=CODEB4}
C {lab_pin.sym} 620 1830 0 1 {name=l205 lab=GATE4}
C {lab_pin.sym} 620 1800 0 1 {name=l206 lab=VDD}
T {2u, twice the NMOS} 660 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1950 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l207 lab=GATE4}
C {lab_pin.sym} 580 1950 0 0 {name=l208 lab=CODEB4}
C {lab_pin.sym} 620 1980 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 620 1950 0 1 {name=l210 lab=VSS}
T {1u holds off gates within 4 mV of VSS} 660 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 1800 0 0 {name=RA4 w=0.5e-6 l=131.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1770 0 0 {name=l211 lab=CODEB4}
C {lab_pin.sym} 1100 1830 0 0 {name=l212 lab=PLATE4}
T {390k, holds the plate within 40 mV at ff_hot} 1120 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 1950 0 0 {name=RB4 w=0.5e-6 l=131.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1920 0 0 {name=l213 lab=PLATE4}
C {lab_pin.sym} 1100 1980 0 0 {name=l214 lab=VSS}
T {equal to RA for mid-supply} 1120 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2500 1875 0 0 {name=CP4 model=cparasitic C=48f spiceprefix=X}
C {lab_pin.sym} 2500 1845 0 0 {name=l215 lab=PLATE4}
C {lab_pin.sym} 2500 1905 0 0 {name=l216 lab=VSS}
T {wire estimate, 3 fF per unit} 2520 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1800 0 0 {name=CU4_0 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 0 {name=l217 lab=PIN}
C {lab_pin.sym} 3000 1830 0 0 {name=l218 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 3020 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1950 0 0 {name=MS4_0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1920 0 1 {name=l219 lab=PLATE4}
C {lab_pin.sym} 2960 1950 0 0 {name=l220 lab=GATE4}
C {lab_pin.sym} 3000 1980 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 3000 1950 0 1 {name=l222 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3040 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 1800 0 0 {name=CU4_1 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 1770 0 0 {name=l223 lab=PIN}
C {lab_pin.sym} 3450 1830 0 0 {name=l224 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 3470 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 1950 0 0 {name=MS4_1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 1920 0 1 {name=l225 lab=PLATE4}
C {lab_pin.sym} 3410 1950 0 0 {name=l226 lab=GATE4}
C {lab_pin.sym} 3450 1980 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 3450 1950 0 1 {name=l228 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3490 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1800 0 0 {name=CU4_2 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 1770 0 0 {name=l229 lab=PIN}
C {lab_pin.sym} 3900 1830 0 0 {name=l230 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 3920 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 1950 0 0 {name=MS4_2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 1920 0 1 {name=l231 lab=PLATE4}
C {lab_pin.sym} 3860 1950 0 0 {name=l232 lab=GATE4}
C {lab_pin.sym} 3900 1980 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 3900 1950 0 1 {name=l234 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3940 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 1800 0 0 {name=CU4_3 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 1770 0 0 {name=l235 lab=PIN}
C {lab_pin.sym} 4350 1830 0 0 {name=l236 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 4370 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4330 1950 0 0 {name=MS4_3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4350 1920 0 1 {name=l237 lab=PLATE4}
C {lab_pin.sym} 4310 1950 0 0 {name=l238 lab=GATE4}
C {lab_pin.sym} 4350 1980 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 4350 1950 0 1 {name=l240 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 4390 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1800 0 0 {name=CU4_4 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 1770 0 0 {name=l241 lab=PIN}
C {lab_pin.sym} 4800 1830 0 0 {name=l242 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 4820 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 1950 0 0 {name=MS4_4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 1920 0 1 {name=l243 lab=PLATE4}
C {lab_pin.sym} 4760 1950 0 0 {name=l244 lab=GATE4}
C {lab_pin.sym} 4800 1980 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 4800 1950 0 1 {name=l246 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 4840 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 1800 0 0 {name=CU4_5 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 5250 1770 0 0 {name=l247 lab=PIN}
C {lab_pin.sym} 5250 1830 0 0 {name=l248 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 5270 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5230 1950 0 0 {name=MS4_5 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5250 1920 0 1 {name=l249 lab=PLATE4}
C {lab_pin.sym} 5210 1950 0 0 {name=l250 lab=GATE4}
C {lab_pin.sym} 5250 1980 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 5250 1950 0 1 {name=l252 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 5290 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 1800 0 0 {name=CU4_6 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 1770 0 0 {name=l253 lab=PIN}
C {lab_pin.sym} 5700 1830 0 0 {name=l254 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 5720 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5680 1950 0 0 {name=MS4_6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5700 1920 0 1 {name=l255 lab=PLATE4}
C {lab_pin.sym} 5660 1950 0 0 {name=l256 lab=GATE4}
C {lab_pin.sym} 5700 1980 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 5700 1950 0 1 {name=l258 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 5740 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6150 1800 0 0 {name=CU4_7 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 6150 1770 0 0 {name=l259 lab=PIN}
C {lab_pin.sym} 6150 1830 0 0 {name=l260 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 6170 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6130 1950 0 0 {name=MS4_7 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6150 1920 0 1 {name=l261 lab=PLATE4}
C {lab_pin.sym} 6110 1950 0 0 {name=l262 lab=GATE4}
C {lab_pin.sym} 6150 1980 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 6150 1950 0 1 {name=l264 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 6190 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 2200 0 0 {name=CU4_8 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 2170 0 0 {name=l265 lab=PIN}
C {lab_pin.sym} 3000 2230 0 0 {name=l266 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 3020 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 2350 0 0 {name=MS4_8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 2320 0 1 {name=l267 lab=PLATE4}
C {lab_pin.sym} 2960 2350 0 0 {name=l268 lab=GATE4}
C {lab_pin.sym} 3000 2380 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 3000 2350 0 1 {name=l270 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3040 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 2200 0 0 {name=CU4_9 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 2170 0 0 {name=l271 lab=PIN}
C {lab_pin.sym} 3450 2230 0 0 {name=l272 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 3470 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3430 2350 0 0 {name=MS4_9 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3450 2320 0 1 {name=l273 lab=PLATE4}
C {lab_pin.sym} 3410 2350 0 0 {name=l274 lab=GATE4}
C {lab_pin.sym} 3450 2380 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 3450 2350 0 1 {name=l276 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3490 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 2200 0 0 {name=CU4_10 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 2170 0 0 {name=l277 lab=PIN}
C {lab_pin.sym} 3900 2230 0 0 {name=l278 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 3920 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 2350 0 0 {name=MS4_10 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3900 2320 0 1 {name=l279 lab=PLATE4}
C {lab_pin.sym} 3860 2350 0 0 {name=l280 lab=GATE4}
C {lab_pin.sym} 3900 2380 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 3900 2350 0 1 {name=l282 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 3940 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 2200 0 0 {name=CU4_11 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 2170 0 0 {name=l283 lab=PIN}
C {lab_pin.sym} 4350 2230 0 0 {name=l284 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 4370 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4330 2350 0 0 {name=MS4_11 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4350 2320 0 1 {name=l285 lab=PLATE4}
C {lab_pin.sym} 4310 2350 0 0 {name=l286 lab=GATE4}
C {lab_pin.sym} 4350 2380 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 4350 2350 0 1 {name=l288 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 4390 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 2200 0 0 {name=CU4_12 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 2170 0 0 {name=l289 lab=PIN}
C {lab_pin.sym} 4800 2230 0 0 {name=l290 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 4820 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 2350 0 0 {name=MS4_12 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4800 2320 0 1 {name=l291 lab=PLATE4}
C {lab_pin.sym} 4760 2350 0 0 {name=l292 lab=GATE4}
C {lab_pin.sym} 4800 2380 0 1 {name=l293 lab=VSS}
C {lab_pin.sym} 4800 2350 0 1 {name=l294 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 4840 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 2200 0 0 {name=CU4_13 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 5250 2170 0 0 {name=l295 lab=PIN}
C {lab_pin.sym} 5250 2230 0 0 {name=l296 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 5270 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5230 2350 0 0 {name=MS4_13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5250 2320 0 1 {name=l297 lab=PLATE4}
C {lab_pin.sym} 5210 2350 0 0 {name=l298 lab=GATE4}
C {lab_pin.sym} 5250 2380 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 5250 2350 0 1 {name=l300 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 5290 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 2200 0 0 {name=CU4_14 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 2170 0 0 {name=l301 lab=PIN}
C {lab_pin.sym} 5700 2230 0 0 {name=l302 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 5720 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5680 2350 0 0 {name=MS4_14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5700 2320 0 1 {name=l303 lab=PLATE4}
C {lab_pin.sym} 5660 2350 0 0 {name=l304 lab=GATE4}
C {lab_pin.sym} 5700 2380 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 5700 2350 0 1 {name=l306 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 5740 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6150 2200 0 0 {name=CU4_15 model=cap_cmim w=12.6u l=12.6u m=1 spiceprefix=X}
C {lab_pin.sym} 6150 2170 0 0 {name=l307 lab=PIN}
C {lab_pin.sym} 6150 2230 0 0 {name=l308 lab=PLATE4}
T {0.24 pF, one LSB after the off-state residue} 6170 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6130 2350 0 0 {name=MS4_15 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6150 2320 0 1 {name=l309 lab=PLATE4}
C {lab_pin.sym} 6110 2350 0 0 {name=l310 lab=GATE4}
C {lab_pin.sym} 6150 2380 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 6150 2350 0 1 {name=l312 lab=VSS}
T {about 100 ohm, half the leakage of a 50 ohm switch} 6190 2300 0 0 0.2 0.2 {}
