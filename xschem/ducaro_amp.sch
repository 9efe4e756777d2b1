v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sustaining amplifier} 0 -700 0 0 0.6 0.6 {}
C {iopin.sym} 0 -600 0 0 {name=p_XI lab=XI}
C {iopin.sym} 0 -550 0 0 {name=p_XO lab=XO}
C {ipin.sym} 0 -500 0 0 {name=p_VCTRL lab=VCTRL}
C {ipin.sym} 0 -450 0 0 {name=p_EN lab=EN}
C {iopin.sym} 0 -400 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} 0 -350 0 0 {name=p_VSS lab=VSS}
T {Current control} 340 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -500 0 0 {name=MC w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -530 0 1 {name=l1 lab=PD}
C {lab_pin.sym} 830 -500 0 0 {name=l2 lab=VCTRL}
C {lab_pin.sym} 870 -470 0 1 {name=l3 lab=SDEG}
C {lab_pin.sym} 870 -500 0 1 {name=l4 lab=VSS}
T {L 1u for a steady gm/I against VCTRL} 900 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -500 0 0 {name=RDEG model=rppd w=1e-6 l=15.4e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1300 -530 0 0 {name=l5 lab=SDEG}
C {lab_pin.sym} 1300 -470 0 0 {name=l6 lab=SEN}
T {4 kohm sets about 1.1 mA/V\nat the inverter} 1350 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -500 0 0 {name=MEN w=10u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -530 0 1 {name=l7 lab=SEN}
C {lab_pin.sym} 1730 -500 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 1770 -470 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1770 -500 0 1 {name=l10 lab=VSS}
T {off with EN low} 1800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -500 0 0 {name=MPD w=30u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 2180 -500 0 0 {name=l12 lab=PD}
C {lab_pin.sym} 2220 -470 0 1 {name=l13 lab=PD}
C {lab_pin.sym} 2220 -500 0 1 {name=l14 lab=VDD}
T {mirror input, 10u fingers\nlike MPS} 2250 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -500 0 0 {name=MPS w=600u l=0.5u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 -530 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 2630 -500 0 0 {name=l16 lab=PD}
C {lab_pin.sym} 2670 -470 0 1 {name=l17 lab=VDDI}
C {lab_pin.sym} 2670 -500 0 1 {name=l18 lab=VDD}
T {starving device, 20 x MPD.\nIt runs in triode at full current at ss,\nand the width leaves the inverter headroom} 2700 -460 0 0 0.2 0.2 {}
T {Inner rail bypass} 340 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -200 0 0 {name=MB w=5400u l=3u ng=540 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 830 -200 0 0 {name=l20 lab=VDDI}
C {lab_pin.sym} 870 -170 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 870 -200 0 1 {name=l22 lab=VSS}
T {MOS capacitor, about 190 pF,\nkeeps VDDI still at 40 MHz and\nbuys Rneg at ss_hot without\nadding reactance. Short fingers\nkeep its channel resistance\nto a few ohm} 900 -160 0 0 0.2 0.2 {}
T {Inverter} 1240 -300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -200 0 0 {name=MP w=210u l=0.35u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -230 0 1 {name=l23 lab=VDDI}
C {lab_pin.sym} 1730 -200 0 0 {name=l24 lab=GP}
C {lab_pin.sym} 1770 -170 0 1 {name=l25 lab=XO}
C {lab_pin.sym} 1770 -200 0 1 {name=l26 lab=VDD}
T {saturated above XO,\nwide for gm at ss_hot} 1800 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -200 0 0 {name=MN w=168u l=0.5u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l27 lab=XO}
C {lab_pin.sym} 2180 -200 0 0 {name=l28 lab=GN}
C {lab_pin.sym} 2220 -170 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l30 lab=VSS}
T {gm for ss_hot, and most\nof the large-signal drive.\nL 0.5u keeps its output\nconductance, and so the\nreactive part, small} 2250 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 -200 0 0 {name=CCP model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2650 -230 0 0 {name=l31 lab=GP}
C {lab_pin.sym} 2650 -170 0 0 {name=l32 lab=XI}
T {3.75 pF, 8x the gate.\nGP on the top plate, away\nfrom the substrate} 2700 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=CCN model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l33 lab=GN}
C {lab_pin.sym} 400 130 0 0 {name=l34 lab=XI}
T {3.75 pF, 8x the gate.\nGN on the top plate} 450 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 850 100 0 0 {name=RFB model=rhigh w=0.5e-6 l=73.5e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 850 70 0 0 {name=l35 lab=XO}
C {lab_pin.sym} 850 130 0 0 {name=l36 lab=XI}
T {200 kohm, so XI follows the XO level\nin 4 us. A slow XI drifts the detector.\nIt adds about 1 ohm to Rm} 900 140 0 0 0.2 0.2 {}
T {NMOS gate bias} 1240 0 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1750 100 0 0 {name=RLP model=rhigh w=0.5e-6 l=370e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1750 70 0 0 {name=l37 lab=XO}
C {lab_pin.sym} 1750 130 0 0 {name=l38 lab=XF}
T {1 Mohm with CF averages XO} 1800 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 100 0 0 {name=CF model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 70 0 0 {name=l39 lab=XF}
C {lab_pin.sym} 2200 130 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 100 0 0 {name=MF w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2630 100 0 0 {name=l42 lab=XF}
C {lab_pin.sym} 2670 130 0 1 {name=l43 lab=GB}
C {lab_pin.sym} 2670 100 0 1 {name=l44 lab=VSS}
T {level shift of about 0.3 V.\nXO must sit that far above the\ngate, or it swings into triode\nat 325 mV} 2700 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RPD model=rhigh w=0.5e-6 l=75e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l45 lab=GB}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=GB_FOOT}
T {200 kohm, 1.5 uA, fast pull-down} 450 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 850 400 0 0 {name=RBN model=rhigh w=0.5e-6 l=18.5e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 850 370 0 0 {name=l47 lab=GB}
C {lab_pin.sym} 850 430 0 0 {name=l48 lab=GN}
T {50 kohm, settles with CCN in 0.2 us} 900 440 0 0 0.2 0.2 {}
T {PMOS gate bias} 1240 300 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1750 400 0 0 {name=RBT model=rhigh w=0.5e-6 l=637e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 1750 370 0 0 {name=l49 lab=VBP_HEAD}
C {lab_pin.sym} 1750 430 0 0 {name=l50 lab=VBP}
T {VBP at 0.35 VDD} 1800 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2200 400 0 0 {name=RBB model=rhigh w=0.5e-6 l=343e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l51 lab=VBP}
C {lab_pin.sym} 2200 430 0 0 {name=l52 lab=VSS}
T {Below 0.35 VDD, XO pushes\nMP into triode} 2250 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2650 400 0 0 {name=RBP model=rhigh w=0.5e-6 l=18.5e-6 b=0 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} 2650 370 0 0 {name=l53 lab=VBP}
C {lab_pin.sym} 2650 430 0 0 {name=l54 lab=GP}
T {Power-down} 340 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1300 0 0 {name=MENF w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 1270 0 1 {name=l67 lab=GB_FOOT}
C {lab_pin.sym} 830 1300 0 0 {name=l68 lab=EN}
C {lab_pin.sym} 870 1330 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 870 1300 0 1 {name=l70 lab=VSS}
T {cuts the follower current with EN low.\nUnder 1 kohm against RPD} 900 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1300 0 0 {name=MENB w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1270 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1730 1300 0 0 {name=l72 lab=EN_N}
C {lab_pin.sym} 1770 1330 0 1 {name=l73 lab=VBP_HEAD}
C {lab_pin.sym} 1770 1300 0 1 {name=l74 lab=VDD}
T {cuts the VBP divider with EN low.\nVBP rests at VSS, so that it settles\ntogether with XI after EN rises} 1800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 1600 0 0 {name=MPI w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 870 1570 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 830 1600 0 0 {name=l80 lab=EN}
C {lab_pin.sym} 870 1630 0 1 {name=l81 lab=EN_N}
C {lab_pin.sym} 870 1600 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MNI w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l83 lab=EN_N}
C {lab_pin.sym} 1280 1600 0 0 {name=l84 lab=EN}
C {lab_pin.sym} 1320 1630 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1320 1600 0 1 {name=l86 lab=VSS}
T {EN inverter} 1350 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 1300 0 0 {name=MPU w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2670 1270 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2630 1300 0 0 {name=l76 lab=EN}
C {lab_pin.sym} 2670 1330 0 1 {name=l77 lab=PD}
C {lab_pin.sym} 2670 1300 0 1 {name=l78 lab=VDD}
T {pulls PD to VDD with EN low.\nThe diode alone leaves MPS\nleaking 2 uA at ff_hot} 2700 1340 0 0 0.2 0.2 {}
