v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ducaro_bias beta multiplier} -700 -700 0 0 0.5 0.5 {}
C {opin.sym} -600 -560 0 0 {name=p1 lab=IREF}
C {ipin.sym} -600 -500 0 0 {name=p2 lab=EN}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p4 lab=VSS}
T {PMOS mirror and output} -60 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M10 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=pgate}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {mirror diode, W/L 4 at L 4u\nfor low Vsg and high rout} -60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -400 0 0 {name=M11 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -430 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -400 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 360 -370 0 1 {name=l7 lab=ngate}
C {lab_pin.sym} 360 -400 0 1 {name=l8 lab=VDD}
T {matches M10, so both\nbranches carry one current} 280 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -400 0 0 {name=M12 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 660 -400 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 700 -370 0 1 {name=l11 lab=IREF}
C {lab_pin.sym} 700 -400 0 1 {name=l12 lab=VDD}
T {IREF output, 1:1 with M10} 620 -350 0 0 0.2 0.2 {}
T {Start-up} 960 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -400 0 0 {name=M13 l=4u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1000 -400 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 1040 -370 0 1 {name=l15 lab=sense}
C {lab_pin.sym} 1040 -400 0 1 {name=l16 lab=VDD}
T {twice the core current,\nto overpower M15} 960 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 150 0 0 {name=M15 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 120 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 1000 150 0 0 {name=l22 lab=sense_n}
C {lab_pin.sym} 1040 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1040 150 0 1 {name=l24 lab=VSS}
T {weak pull-down, well under\nthe M13 and M14 current,\noff once sense_n falls} 960 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2020 -400 0 0 {name=l26 lab=sense}
C {lab_pin.sym} 2060 -370 0 1 {name=l27 lab=sense_n}
C {lab_pin.sym} 2060 -400 0 1 {name=l28 lab=VDD}
T {minimum inverter} 1980 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -150 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 -180 0 1 {name=l29 lab=sense_n}
C {lab_pin.sym} 2020 -150 0 0 {name=l30 lab=sense}
C {lab_pin.sym} 2060 -120 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2060 -150 0 1 {name=l32 lab=VSS}
T {minimum inverter} 1980 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=M18 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1680 -400 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} 1720 -370 0 1 {name=l35 lab=inject}
C {lab_pin.sym} 1720 -400 0 1 {name=l36 lab=VDD}
T {blocks the injector\nwhile EN is low} 1640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=M19 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l37 lab=inject}
C {lab_pin.sym} 1680 -150 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 1720 -120 0 1 {name=l39 lab=ngate}
C {lab_pin.sym} 1720 -150 0 1 {name=l40 lab=VDD}
T {injector, some 10 uA\ninto ngate until sense rises} 1640 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 150 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 120 0 1 {name=l41 lab=sense}
C {lab_pin.sym} 1340 150 0 0 {name=l42 lab=en_n}
C {lab_pin.sym} 1380 180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1380 150 0 1 {name=l44 lab=VSS}
T {clears sense while EN is low\nso the next enable restarts} 1300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 150 0 0 {name=C6 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 120 0 1 {name=l45 lab=sense}
C {lab_pin.sym} 1700 180 0 1 {name=l46 lab=VSS}
T {150 fF holds sense low while\nthe supply ramps, against the\nsubthreshold current of M13, M14} 1640 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 150 0 0 {name=C7 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 120 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 2040 180 0 1 {name=l48 lab=sense_n}
T {40 fF lifts sense_n with VDD\nbefore M16 can, so M15 holds} 1980 200 0 0 0.2 0.2 {}
T {Enable} 2320 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2360 -400 0 0 {name=l50 lab=EN}
C {lab_pin.sym} 2400 -370 0 1 {name=l51 lab=en_n}
C {lab_pin.sym} 2400 -400 0 1 {name=l52 lab=VDD}
T {minimum inverter} 2320 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -150 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -180 0 1 {name=l53 lab=en_n}
C {lab_pin.sym} 2360 -150 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 2400 -120 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2400 -150 0 1 {name=l56 lab=VSS}
T {minimum inverter} 2320 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 -430 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2700 -400 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 2740 -370 0 1 {name=l59 lab=pgate}
C {lab_pin.sym} 2740 -400 0 1 {name=l60 lab=VDD}
T {pulls the PMOS gates\nto VDD when off} 2660 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 -150 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 -180 0 1 {name=l61 lab=ngate}
C {lab_pin.sym} 2700 -150 0 0 {name=l62 lab=en_n}
C {lab_pin.sym} 2740 -120 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2740 -150 0 1 {name=l64 lab=VSS}
T {pulls the NMOS gates\nto VSS when off} 2660 -100 0 0 0.2 0.2 {}
T {NMOS pair, K = 8} -60 -10 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l65 lab=ngate}
C {lab_pin.sym} -20 150 0 0 {name=l66 lab=ngate}
C {lab_pin.sym} 20 180 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l68 lab=VSS}
T {unit, W/L 5 keeps 2 uA\nnear weak inversion} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M2 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l69 lab=pgate}
C {lab_pin.sym} -20 450 0 0 {name=l70 lab=ngate}
C {lab_pin.sym} 20 480 0 1 {name=l71 lab=rtop}
C {lab_pin.sym} 20 450 0 1 {name=l72 lab=VSS}
T {eight units of M1 as fingers,\nK = 8 for about 80 mV across R1} -60 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 450 0 0 {name=R1 w=1u l=40u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 2720 420 0 1 {name=l101 lab=rtop}
C {lab_pin.sym} 2720 480 0 1 {name=l102 lab=rbottom}
T {rppd for its +/-10% spread,\n160 squares for 1.9 uA at tt} 2660 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 750 0 0 {name=M25 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 720 0 1 {name=l103 lab=rbottom}
C {lab_pin.sym} 2700 750 0 0 {name=l104 lab=EN}
C {lab_pin.sym} 2740 780 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2740 750 0 1 {name=l106 lab=VSS}
T {cuts the leakage of M2 to M9\nwhile EN is low, about 150 ohm\n(0.4% of R1) when on} 2660 800 0 0 0.2 0.2 {}
T {Estimated wire loads} -60 940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1050 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=l107 lab=ngate}
C {lab_pin.sym} 0 1080 0 1 {name=l108 lab=VSS}
T {about 150 um across the\nnine NMOS gates} -60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 340 1050 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 340 1020 0 1 {name=l109 lab=pgate}
C {lab_pin.sym} 340 1080 0 1 {name=l110 lab=VSS}
T {about 150 um across the\nPMOS row and M2 to M9} 280 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 1050 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 1020 0 1 {name=l111 lab=rtop}
C {lab_pin.sym} 680 1080 0 1 {name=l112 lab=VSS}
T {eight sources to R1} 620 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 1050 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l113 lab=IREF}
C {lab_pin.sym} 1020 1080 0 1 {name=l114 lab=VSS}
T {route of about 200 um\nto ducaro_alc} 960 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1050 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1360 1020 0 1 {name=l115 lab=sense}
C {lab_pin.sym} 1360 1080 0 1 {name=l116 lab=VSS}
T {short local net} 1300 1100 0 0 0.2 0.2 {}
