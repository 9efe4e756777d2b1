v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Amplitude loop} 0 -700 0 0 0.6 0.6 {}
C {iopin.sym} 0 -600 0 0 {name=p_XI lab=XI}
C {opin.sym} 0 -550 0 0 {name=p_VCTRL lab=VCTRL}
C {opin.sym} 0 -500 0 0 {name=p_AMP_OK lab=AMP_OK}
C {iopin.sym} 0 -450 0 0 {name=p_IREF lab=IREF}
C {ipin.sym} 0 -400 0 0 {name=p_EN lab=EN}
C {iopin.sym} 0 -350 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 -300 0 0 {name=p_VSS lab=VSS}
T {Current sinks} 340 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -500 0 0 {name=MB w=16u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -530 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 830 -500 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 870 -470 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 870 -500 0 1 {name=l4 lab=VSS}
T {takes IREF, about 1.9 uA. W/L 2 in 4 um\nfingers keeps the sinks near weak inversion} 900 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -500 0 0 {name=MSD w=16u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l5 lab=VPK}
C {lab_pin.sym} 1280 -500 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 1320 -470 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1320 -500 0 1 {name=l8 lab=VSS}
T {detector sink, 1:1. Vdsat 0.16 V at ss_hot\nagainst 0.28 V at W/L 0.25} 1350 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -500 0 0 {name=MSR w=16u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -530 0 1 {name=l9 lab=VREP}
C {lab_pin.sym} 1730 -500 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 1770 -470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1770 -500 0 1 {name=l12 lab=VSS}
T {replica sink, 1:1} 1800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -500 0 0 {name=MS9 w=16u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l13 lab=VR9}
C {lab_pin.sym} 2180 -500 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 2220 -470 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2220 -500 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 -500 0 0 {name=MSP w=14u l=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 -530 0 1 {name=l17 lab=PB}
C {lab_pin.sym} 2630 -500 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 2670 -470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2670 -500 0 1 {name=l20 lab=VSS}
T {7/8 of MB, since at 0.7 V it carries\n1.14 times the diode current} 2700 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=PB}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VDD}
T {tails get 1/8 and 1/2 of it in whole 4 um fingers,\nbecause Vth moves by 60 mV between 5 and 32 um widths.\nW/L 1 keeps the tail Vdsat near 0.1 V at ss_cold} 450 -160 0 0 0.2 0.2 {}
T {Set point ladder} 790 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1300 -200 0 0 {name=R1 model=rhigh w=0.5e-6 l=445e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l25 lab=VLT}
C {lab_pin.sym} 1300 -170 0 0 {name=l26 lab=VRG}
C {sg13g2_pr/rhigh.sym} 1750 -200 0 0 {name=R2 model=rhigh w=0.5e-6 l=81.4e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1750 -230 0 0 {name=l27 lab=VRG}
C {lab_pin.sym} 1750 -170 0 0 {name=l28 lab=VR9G}
T {VRG - VR9G = 0.081 VDD puts the\nAMP_OK rise near 80% to 85% of the set point} 1800 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 -200 0 0 {name=R3 model=rhigh w=0.5e-6 l=118.6e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2200 -230 0 0 {name=l29 lab=VR9G}
C {lab_pin.sym} 2200 -170 0 0 {name=l30 lab=VB}
T {VRG - VB = 0.200 VDD. It counts the detector\ndeficit and the drawn DG load, about 335 mV at tt} 2250 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2650 -200 0 0 {name=R4 model=rhigh w=0.5e-6 l=355e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2650 -230 0 0 {name=l31 lab=VB}
C {lab_pin.sym} 2650 -170 0 0 {name=l32 lab=VSS}
T {VB at 0.355 VDD. Higher takes the tails\nout of saturation at 1.08 V} 2700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l33 lab=VB}
C {lab_pin.sym} 400 130 0 0 {name=l34 lab=VSS}
T {Peak detector} 790 0 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1300 100 0 0 {name=CD model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 70 0 0 {name=l35 lab=XI}
C {lab_pin.sym} 1300 130 0 0 {name=l36 lab=DG}
T {0.6 pF, 94% of XI at DG} 1350 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1750 100 0 0 {name=RD model=rhigh w=0.5e-6 l=36.8e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1750 70 0 0 {name=l37 lab=VB}
C {lab_pin.sym} 1750 130 0 0 {name=l38 lab=DG}
T {100 kohm from the shared bias. With CD\nit passes XI drift for only 60 ns} 1800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MD w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2180 100 0 0 {name=l40 lab=DG}
C {lab_pin.sym} 2220 130 0 1 {name=l41 lab=VPK}
C {lab_pin.sym} 2220 100 0 1 {name=l42 lab=VSS}
T {wide for weak inversion,\na small conduction deficit} 2250 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 100 0 0 {name=CH model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2650 70 0 0 {name=l43 lab=VPK}
C {lab_pin.sym} 2650 130 0 0 {name=l44 lab=VSS}
T {2 pF hold, 1 V/us droop} 2700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MR w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=VRG}
C {lab_pin.sym} 420 430 0 1 {name=l47 lab=VREP}
C {lab_pin.sym} 420 400 0 1 {name=l48 lab=VSS}
T {replica, same size} 450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 400 0 0 {name=CR model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 850 370 0 0 {name=l49 lab=VREP}
C {lab_pin.sym} 850 430 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MR9 w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l52 lab=VR9G}
C {lab_pin.sym} 1320 430 0 1 {name=l53 lab=VR9}
C {lab_pin.sym} 1320 400 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1750 400 0 0 {name=CR9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1750 370 0 0 {name=l55 lab=VR9}
C {lab_pin.sym} 1750 430 0 0 {name=l56 lab=VSS}
T {Transconductor and PI filter} 2140 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 400 0 0 {name=MPT w=4u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2630 400 0 0 {name=l58 lab=PB}
C {lab_pin.sym} 2670 430 0 1 {name=l59 lab=CS}
C {lab_pin.sym} 2670 400 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MP1 w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l61 lab=S1}
C {lab_pin.sym} 380 700 0 0 {name=l62 lab=VREP}
C {lab_pin.sym} 420 730 0 1 {name=l63 lab=N1}
C {lab_pin.sym} 420 700 0 1 {name=l64 lab=VDD}
T {PMOS pair suits the 0.4 V input level.\n8 um lowers Vsg, which MPT needs at ss_cold} 450 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 700 0 0 {name=MP2 w=8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l65 lab=S2}
C {lab_pin.sym} 830 700 0 0 {name=l66 lab=VPK}
C {lab_pin.sym} 870 730 0 1 {name=l67 lab=VCTRL}
C {lab_pin.sym} 870 700 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MN1 w=8u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l69 lab=N1}
C {lab_pin.sym} 1280 700 0 0 {name=l70 lab=N1}
C {lab_pin.sym} 1320 730 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1320 700 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 700 0 0 {name=MN2 w=8u l=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 670 0 1 {name=l73 lab=VCTRL}
C {lab_pin.sym} 1730 700 0 0 {name=l74 lab=N1}
C {lab_pin.sym} 1770 730 0 1 {name=l75 lab=VSS}
T {8 by 16 um. In weak inversion the mirror error is\ndVt/(n Ut), so 1 by 8 um gave 5.8% of the branch\ncurrent, 4% of swing. 128 um2 gives 1.5%, under 1%\nof swing at every corner, because the tail current\nfalls as n Ut does at ss_cold and rises with it at ff_hot} 1800 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1770 700 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2200 700 0 0 {name=RZ model=rhigh w=0.5e-6 l=1470e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2200 670 0 0 {name=l77 lab=VCTRL}
C {lab_pin.sym} 2200 730 0 0 {name=l78 lab=VF}
T {4 Mohm with 15 pF, zero near 2.7 kHz} 2250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 700 0 0 {name=CZ1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2650 670 0 0 {name=l79 lab=VF}
C {lab_pin.sym} 2650 730 0 0 {name=l80 lab=VSS}
T {3 x 5 pF} 2700 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CZ2 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l81 lab=VF}
C {lab_pin.sym} 400 1030 0 0 {name=l82 lab=VSS}
T {Swing comparator} 790 900 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MPT2 w=16u l=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1280 1000 0 0 {name=l84 lab=PB}
C {lab_pin.sym} 1320 1030 0 1 {name=l85 lab=CS2}
C {lab_pin.sym} 1320 1000 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1000 0 0 {name=MP3 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 1 {name=l87 lab=CS2}
C {lab_pin.sym} 1730 1000 0 0 {name=l88 lab=VPKF}
C {lab_pin.sym} 1770 1030 0 1 {name=l89 lab=N3}
C {lab_pin.sym} 1770 1000 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=MP4 w=4u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l91 lab=CS2}
C {lab_pin.sym} 2180 1000 0 0 {name=l92 lab=VR9}
C {lab_pin.sym} 2220 1030 0 1 {name=l93 lab=CMP}
C {lab_pin.sym} 2220 1000 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 1000 0 0 {name=MN3 w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 970 0 1 {name=l95 lab=N3}
C {lab_pin.sym} 2630 1000 0 0 {name=l96 lab=N3}
C {lab_pin.sym} 2670 1030 0 1 {name=l97 lab=VSS}
T {wide and long for a low Vgs, so MP3 stays\nsaturated with VPKF near 0.2 V at ss_cold} 2700 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2670 1000 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MN4 w=8u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l99 lab=CMP}
C {lab_pin.sym} 380 1300 0 0 {name=l100 lab=N3}
C {lab_pin.sym} 420 1330 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 420 1300 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1300 0 0 {name=MI1P w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1270 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 830 1300 0 0 {name=l104 lab=CMP}
C {lab_pin.sym} 870 1330 0 1 {name=l105 lab=CMPB}
C {lab_pin.sym} 870 1300 0 1 {name=l106 lab=VDD}
T {weak PMOS puts the trip\nnear the mirror level} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MI1N w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 1 {name=l107 lab=CMPB}
C {lab_pin.sym} 1280 1300 0 0 {name=l108 lab=CMP}
C {lab_pin.sym} 1320 1330 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1320 1300 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1300 0 0 {name=MI2P w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1270 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1730 1300 0 0 {name=l112 lab=CMPB}
C {lab_pin.sym} 1770 1330 0 1 {name=l113 lab=AMP_OK}
C {lab_pin.sym} 1770 1300 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1300 0 0 {name=MI2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l115 lab=AMP_OK}
C {lab_pin.sym} 2180 1300 0 0 {name=l116 lab=CMPB}
C {lab_pin.sym} 2220 1330 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2220 1300 0 1 {name=l118 lab=VSS}
T {Enable} 2590 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MEP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l120 lab=EN}
C {lab_pin.sym} 420 1630 0 1 {name=l121 lab=ENB}
C {lab_pin.sym} 420 1600 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1600 0 0 {name=MEN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1570 0 1 {name=l123 lab=ENB}
C {lab_pin.sym} 830 1600 0 0 {name=l124 lab=EN}
C {lab_pin.sym} 870 1630 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 870 1600 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MOFF w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l127 lab=VCTRL}
C {lab_pin.sym} 1280 1600 0 0 {name=l128 lab=ENB}
C {lab_pin.sym} 1320 1630 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1320 1600 0 1 {name=l130 lab=VSS}
T {EN low empties the filter and GOFF\nclamps VF. Narrow and short, because\nlonger devices leak more here} 1350 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1600 0 0 {name=MOFF2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1570 0 1 {name=l131 lab=VF}
C {lab_pin.sym} 1730 1600 0 0 {name=l132 lab=GOFF}
C {lab_pin.sym} 1770 1630 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1770 1600 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/rhigh.sym} 3100 700 0 0 {name=RS1 model=rhigh w=0.5e-6 l=368e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 3100 670 0 0 {name=l201 lab=CS}
C {lab_pin.sym} 3100 730 0 0 {name=l202 lab=S1}
T {1 Mohm degeneration and a 0.24 uA tail\nset Gm near 0.75 uS.\nA larger loop gain latches VCTRL at a rail,\nbecause XI falls at once as VCTRL rises} 3150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3550 700 0 0 {name=RS2 model=rhigh w=0.5e-6 l=368e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 3550 670 0 0 {name=l203 lab=CS}
C {lab_pin.sym} 3550 730 0 0 {name=l204 lab=S2}
C {sg13g2_pr/cap_cmim.sym} 3100 1000 0 0 {name=CZ3 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 970 0 0 {name=l205 lab=VF}
C {lab_pin.sym} 3100 1030 0 0 {name=l206 lab=VSS}
T {Power-down} 790 2100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2200 0 0 {name=MLS w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1280 2200 0 0 {name=l302 lab=ENB}
C {lab_pin.sym} 1320 2230 0 1 {name=l303 lab=VLT}
C {lab_pin.sym} 1320 2200 0 1 {name=l304 lab=VDD}
T {ladder switch, 0.1% of R1} 1350 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2200 0 0 {name=MIR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 2170 0 1 {name=l305 lab=IREF}
C {lab_pin.sym} 1730 2200 0 0 {name=l306 lab=ENB}
C {lab_pin.sym} 1770 2230 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1770 2200 0 1 {name=l308 lab=VSS}
T {holds the sinks off} 1800 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2200 0 0 {name=MPBU w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2170 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2180 2200 0 0 {name=l310 lab=EN}
C {lab_pin.sym} 2220 2230 0 1 {name=l311 lab=PB}
C {lab_pin.sym} 2220 2200 0 1 {name=l312 lab=VDD}
T {holds the tails off} 2250 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 2200 0 0 {name=MCMP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 2170 0 1 {name=l313 lab=CMP}
C {lab_pin.sym} 2630 2200 0 0 {name=l314 lab=ENB}
C {lab_pin.sym} 2670 2230 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 2670 2200 0 1 {name=l316 lab=VSS}
T {CMP low holds AMP_OK low} 2700 2240 0 0 0.2 0.2 {}
T {AMP_OK hysteresis} 790 2400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2500 0 0 {name=MP4H w=0.8u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2470 0 1 {name=l317 lab=CS2}
C {lab_pin.sym} 1280 2500 0 0 {name=l318 lab=VR9}
C {lab_pin.sym} 1320 2530 0 1 {name=l319 lab=HYS}
C {lab_pin.sym} 1320 2500 0 1 {name=l320 lab=VDD}
T {joins MP4 while AMP_OK is high and lowers\nthe fall by about 20 mV at VPKF. The pair\nruns in moderate inversion, so a 20% step is enough} 1350 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 2500 0 0 {name=MHS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 2470 0 1 {name=l321 lab=HYS}
C {lab_pin.sym} 1730 2500 0 0 {name=l322 lab=CMPB}
C {lab_pin.sym} 1770 2530 0 1 {name=l323 lab=CMP}
C {lab_pin.sym} 1770 2500 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/rhigh.sym} 2200 2500 0 0 {name=RF model=rhigh w=0.5e-6 l=184e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2200 2470 0 0 {name=l325 lab=VPK}
C {lab_pin.sym} 2200 2530 0 0 {name=l326 lab=VPKF}
T {0.5 Mohm and 0.3 pF take out the 24 mV\nhold ripple, which made AMP_OK toggle} 2250 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 2500 0 0 {name=CF model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2650 2470 0 0 {name=l327 lab=VPKF}
C {lab_pin.sym} 2650 2530 0 0 {name=l328 lab=VSS}
T {Filter clamp} 790 2700 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1300 2800 0 0 {name=RL model=rppd w=0.5e-6 l=615e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1300 2770 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 1300 2830 0 0 {name=l330 lab=CLD}
T {320 kohm rppd. Its current at the gate trip, 1.5 to 2.5 uA\nfrom ss_cold to ff_hot, follows the amplifier current\nthat the highest balance needs at each corner} 1350 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2800 0 0 {name=MCL w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 2770 0 1 {name=l331 lab=CLD}
C {lab_pin.sym} 1730 2800 0 0 {name=l332 lab=VF}
C {lab_pin.sym} 1770 2830 0 1 {name=l333 lab=CLS}
C {lab_pin.sym} 1770 2800 0 1 {name=l334 lab=VSS}
T {MC replica at 1/13.3 with its degeneration.\nGOFF rises once VF asks for 1.2 to 1.6 times\nthe highest balance current, VF 0.53 to 0.58 V} 1800 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 2800 0 0 {name=RCL model=rppd w=0.5e-6 l=102.5e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2200 2770 0 0 {name=l335 lab=CLS}
C {lab_pin.sym} 2200 2830 0 0 {name=l336 lab=VSS}
T {13.3 x 4 kohm} 2250 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3100 0 0 {name=MGP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3070 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 1280 3100 0 0 {name=l338 lab=EN}
C {lab_pin.sym} 1320 3130 0 1 {name=l339 lab=GOFF}
C {lab_pin.sym} 1320 3100 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 3100 0 0 {name=MGP2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 3070 0 1 {name=l341 lab=VDD}
C {lab_pin.sym} 1730 3100 0 0 {name=l342 lab=CLD}
C {lab_pin.sym} 1770 3130 0 1 {name=l343 lab=GOFF}
C {lab_pin.sym} 1770 3100 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 3100 0 0 {name=MGN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 3070 0 1 {name=l345 lab=GOFF}
C {lab_pin.sym} 2180 3100 0 0 {name=l346 lab=CLD}
C {lab_pin.sym} 2220 3130 0 1 {name=l347 lab=GX}
C {lab_pin.sym} 2220 3100 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 3100 0 0 {name=MGN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 3070 0 1 {name=l349 lab=GX}
C {lab_pin.sym} 2630 3100 0 0 {name=l350 lab=EN}
C {lab_pin.sym} 2670 3130 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2670 3100 0 1 {name=l352 lab=VSS}
T {GOFF = NAND(EN, CLD). The weak pull-up\nholds GOFF low until CLD is well down} 2700 3140 0 0 0.2 0.2 {}
