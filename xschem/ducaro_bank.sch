v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load-capacitance bank} 0 -500 0 0 0.6 0.6 {}
C {iopin.sym} 0 -350 0 0 {name=p1 lab=PIN}
C {ipin.sym} 0 -300 0 0 {name=p2 lab=CODE[4:0]}
C {ipin.sym} 0 -275 0 0 {name=p5 lab=EN}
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
C {lab_pin.sym} 120 170 0 1 {name=l7 lab=VDDC}
C {lab_pin.sym} 80 200 0 0 {name=l8 lab=CODE[0]}
C {lab_pin.sym} 120 230 0 1 {name=l9 lab=CODEB0}
C {lab_pin.sym} 120 200 0 1 {name=l10 lab=VDD}
T {1u, sources the divider current} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 350 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l11 lab=CODEB0}
C {lab_pin.sym} 80 350 0 0 {name=l12 lab=CODE[0]}
C {lab_pin.sym} 120 380 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 120 350 0 1 {name=l14 lab=VSS}
T {0.5u, small beside the switch gate} 160 300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 3000 200 0 0 {name=CU0_0 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l33 lab=PIN}
C {lab_pin.sym} 3000 230 0 0 {name=l34 lab=PLATE0}
T {0.22 pF, a span that keeps the running load inside 6 to 12 pF at every corner} 3020 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 350 0 0 {name=MS0_0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 320 0 1 {name=l35 lab=PLATE0}
C {lab_pin.sym} 2960 350 0 0 {name=l36 lab=CODE[0]}
C {lab_pin.sym} 3000 380 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3000 350 0 1 {name=l38 lab=VSS}
T {2 fingers, about 100 ohm for 1 units} 3040 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l39 lab=VDDC}
C {lab_pin.sym} 80 600 0 0 {name=l40 lab=CODE[1]}
C {lab_pin.sym} 120 630 0 1 {name=l41 lab=CODEB1}
C {lab_pin.sym} 120 600 0 1 {name=l42 lab=VDD}
T {1u, sources the divider current} 160 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 750 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 720 0 1 {name=l43 lab=CODEB1}
C {lab_pin.sym} 80 750 0 0 {name=l44 lab=CODE[1]}
C {lab_pin.sym} 120 780 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 120 750 0 1 {name=l46 lab=VSS}
T {0.5u, small beside the switch gate} 160 700 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 3000 600 0 0 {name=CU1_0 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l65 lab=PIN}
C {lab_pin.sym} 3000 630 0 0 {name=l66 lab=PLATE1}
T {0.23 pF, one LSB after the off-state residue} 3020 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 750 0 0 {name=MS1_0 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 720 0 1 {name=l67 lab=PLATE1}
C {lab_pin.sym} 2960 750 0 0 {name=l68 lab=CODE[1]}
C {lab_pin.sym} 3000 780 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 3000 750 0 1 {name=l70 lab=VSS}
T {4 fingers, about 50 ohm for 2 units} 3040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 600 0 0 {name=CU1_1 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 570 0 0 {name=l71 lab=PIN}
C {lab_pin.sym} 3450 630 0 0 {name=l72 lab=PLATE1}
T {0.23 pF, one LSB after the off-state residue} 3470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l77 lab=VDDC}
C {lab_pin.sym} 80 1000 0 0 {name=l78 lab=CODE[2]}
C {lab_pin.sym} 120 1030 0 1 {name=l79 lab=CODEB2}
C {lab_pin.sym} 120 1000 0 1 {name=l80 lab=VDD}
T {1u, sources the divider current} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1150 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1120 0 1 {name=l81 lab=CODEB2}
C {lab_pin.sym} 80 1150 0 0 {name=l82 lab=CODE[2]}
C {lab_pin.sym} 120 1180 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 120 1150 0 1 {name=l84 lab=VSS}
T {0.5u, small beside the switch gate} 160 1100 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=CU2_0 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l101 lab=PIN}
C {lab_pin.sym} 3000 1030 0 0 {name=l102 lab=PLATE2}
T {0.23 pF, one LSB after the off-state residue} 3020 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1150 0 0 {name=MS2_0 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1120 0 1 {name=l103 lab=PLATE2}
C {lab_pin.sym} 2960 1150 0 0 {name=l104 lab=CODE[2]}
C {lab_pin.sym} 3000 1180 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 3000 1150 0 1 {name=l106 lab=VSS}
T {8 fingers, about 25 ohm for 4 units} 3040 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 1000 0 0 {name=CU2_1 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 970 0 0 {name=l107 lab=PIN}
C {lab_pin.sym} 3450 1030 0 0 {name=l108 lab=PLATE2}
T {0.23 pF, one LSB after the off-state residue} 3470 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1000 0 0 {name=CU2_2 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 970 0 0 {name=l113 lab=PIN}
C {lab_pin.sym} 3900 1030 0 0 {name=l114 lab=PLATE2}
T {0.23 pF, one LSB after the off-state residue} 3920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 1000 0 0 {name=CU2_3 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 970 0 0 {name=l119 lab=PIN}
C {lab_pin.sym} 4350 1030 0 0 {name=l120 lab=PLATE2}
T {0.23 pF, one LSB after the off-state residue} 4370 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l125 lab=VDDC}
C {lab_pin.sym} 80 1400 0 0 {name=l126 lab=CODE[3]}
C {lab_pin.sym} 120 1430 0 1 {name=l127 lab=CODEB3}
C {lab_pin.sym} 120 1400 0 1 {name=l128 lab=VDD}
T {1u, sources the divider current} 160 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1550 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1520 0 1 {name=l129 lab=CODEB3}
C {lab_pin.sym} 80 1550 0 0 {name=l130 lab=CODE[3]}
C {lab_pin.sym} 120 1580 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 120 1550 0 1 {name=l132 lab=VSS}
T {0.5u, small beside the switch gate} 160 1500 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 3000 1400 0 0 {name=CU3_0 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1370 0 0 {name=l147 lab=PIN}
C {lab_pin.sym} 3000 1430 0 0 {name=l148 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 3020 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1550 0 0 {name=MS3_0 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1520 0 1 {name=l149 lab=PLATE3}
C {lab_pin.sym} 2960 1550 0 0 {name=l150 lab=CODE[3]}
C {lab_pin.sym} 3000 1580 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3000 1550 0 1 {name=l152 lab=VSS}
T {16 fingers, about 12.5 ohm for 8 units} 3040 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 1400 0 0 {name=CU3_1 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 1370 0 0 {name=l153 lab=PIN}
C {lab_pin.sym} 3450 1430 0 0 {name=l154 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 3470 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1400 0 0 {name=CU3_2 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 1370 0 0 {name=l159 lab=PIN}
C {lab_pin.sym} 3900 1430 0 0 {name=l160 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 3920 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 1400 0 0 {name=CU3_3 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 1370 0 0 {name=l165 lab=PIN}
C {lab_pin.sym} 4350 1430 0 0 {name=l166 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 4370 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1400 0 0 {name=CU3_4 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 1370 0 0 {name=l171 lab=PIN}
C {lab_pin.sym} 4800 1430 0 0 {name=l172 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 4820 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 1400 0 0 {name=CU3_5 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 5250 1370 0 0 {name=l177 lab=PIN}
C {lab_pin.sym} 5250 1430 0 0 {name=l178 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 5270 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 1400 0 0 {name=CU3_6 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 1370 0 0 {name=l183 lab=PIN}
C {lab_pin.sym} 5700 1430 0 0 {name=l184 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 5720 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6150 1400 0 0 {name=CU3_7 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 6150 1370 0 0 {name=l189 lab=PIN}
C {lab_pin.sym} 6150 1430 0 0 {name=l190 lab=PLATE3}
T {0.23 pF, one LSB after the off-state residue} 6170 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1770 0 1 {name=l195 lab=VDDC}
C {lab_pin.sym} 80 1800 0 0 {name=l196 lab=CODE[4]}
C {lab_pin.sym} 120 1830 0 1 {name=l197 lab=CODEB4}
C {lab_pin.sym} 120 1800 0 1 {name=l198 lab=VDD}
T {1u, sources the divider current} 160 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1950 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1920 0 1 {name=l199 lab=CODEB4}
C {lab_pin.sym} 80 1950 0 0 {name=l200 lab=CODE[4]}
C {lab_pin.sym} 120 1980 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 120 1950 0 1 {name=l202 lab=VSS}
T {0.5u, small beside the switch gate} 160 1900 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 3000 1800 0 0 {name=CU4_0 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 0 {name=l217 lab=PIN}
C {lab_pin.sym} 3000 1830 0 0 {name=l218 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 3020 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1950 0 0 {name=MS4_0 l=0.13u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3000 1920 0 1 {name=l219 lab=PLATE4}
C {lab_pin.sym} 2960 1950 0 0 {name=l220 lab=CODE[4]}
C {lab_pin.sym} 3000 1980 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 3000 1950 0 1 {name=l222 lab=VSS}
T {32 fingers, about 6.25 ohm for 16 units} 3040 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 1800 0 0 {name=CU4_1 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 1770 0 0 {name=l223 lab=PIN}
C {lab_pin.sym} 3450 1830 0 0 {name=l224 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 3470 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 1800 0 0 {name=CU4_2 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 1770 0 0 {name=l229 lab=PIN}
C {lab_pin.sym} 3900 1830 0 0 {name=l230 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 3920 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 1800 0 0 {name=CU4_3 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 1770 0 0 {name=l235 lab=PIN}
C {lab_pin.sym} 4350 1830 0 0 {name=l236 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 4370 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1800 0 0 {name=CU4_4 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 1770 0 0 {name=l241 lab=PIN}
C {lab_pin.sym} 4800 1830 0 0 {name=l242 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 4820 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 1800 0 0 {name=CU4_5 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 5250 1770 0 0 {name=l247 lab=PIN}
C {lab_pin.sym} 5250 1830 0 0 {name=l248 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 5270 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 1800 0 0 {name=CU4_6 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 1770 0 0 {name=l253 lab=PIN}
C {lab_pin.sym} 5700 1830 0 0 {name=l254 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 5720 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6150 1800 0 0 {name=CU4_7 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 6150 1770 0 0 {name=l259 lab=PIN}
C {lab_pin.sym} 6150 1830 0 0 {name=l260 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 6170 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 2200 0 0 {name=CU4_8 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 2170 0 0 {name=l265 lab=PIN}
C {lab_pin.sym} 3000 2230 0 0 {name=l266 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 3020 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 2200 0 0 {name=CU4_9 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3450 2170 0 0 {name=l271 lab=PIN}
C {lab_pin.sym} 3450 2230 0 0 {name=l272 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 3470 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3900 2200 0 0 {name=CU4_10 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 3900 2170 0 0 {name=l277 lab=PIN}
C {lab_pin.sym} 3900 2230 0 0 {name=l278 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 3920 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4350 2200 0 0 {name=CU4_11 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 4350 2170 0 0 {name=l283 lab=PIN}
C {lab_pin.sym} 4350 2230 0 0 {name=l284 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 4370 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 2200 0 0 {name=CU4_12 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 2170 0 0 {name=l289 lab=PIN}
C {lab_pin.sym} 4800 2230 0 0 {name=l290 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 4820 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5250 2200 0 0 {name=CU4_13 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 5250 2170 0 0 {name=l295 lab=PIN}
C {lab_pin.sym} 5250 2230 0 0 {name=l296 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 5270 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5700 2200 0 0 {name=CU4_14 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 5700 2170 0 0 {name=l301 lab=PIN}
C {lab_pin.sym} 5700 2230 0 0 {name=l302 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 5720 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6150 2200 0 0 {name=CU4_15 model=cap_cmim w=11.9u l=11.9u m=1 spiceprefix=X}
C {lab_pin.sym} 6150 2170 0 0 {name=l307 lab=PIN}
C {lab_pin.sym} 6150 2230 0 0 {name=l308 lab=PLATE4}
T {0.23 pF, one LSB after the off-state residue} 6170 2190 0 0 0.2 0.2 {}
T {Enable} 0 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -850 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -880 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 80 -850 0 0 {name=l401 lab=EN}
C {lab_pin.sym} 120 -820 0 1 {name=l402 lab=EN_N}
C {lab_pin.sym} 120 -850 0 1 {name=l403 lab=VDD}
T {minimum inverter} 160 -875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -700 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -730 0 1 {name=l404 lab=EN_N}
C {lab_pin.sym} 80 -700 0 0 {name=l405 lab=EN}
C {lab_pin.sym} 120 -670 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 120 -700 0 1 {name=l407 lab=VSS}
T {minimum inverter} 160 -725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -850 0 0 {name=MH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -880 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 580 -850 0 0 {name=l409 lab=EN_N}
C {lab_pin.sym} 620 -820 0 1 {name=l410 lab=VDDC}
C {lab_pin.sym} 620 -850 0 1 {name=l411 lab=VDD}
T {supplies the five code inverters, so EN low
takes every divider to VSS and the off plates
with it. 2u drops under 5 mV at the 4 uA of code 0} 660 -875 0 0 0.2 0.2 {}
