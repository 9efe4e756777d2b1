v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ducaro clock squarer} -560 -420 0 0 0.6 0.6 {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=IN}
C {opin.sym} 1200 -300 0 0 {name=p2 lab=CLK}
C {iopin.sym} 1200 -260 0 0 {name=p3 lab=VDD}
C {iopin.sym} 1200 -220 0 0 {name=p4 lab=VSS}
C {ipin.sym} -700 -260 0 0 {name=p5 lab=EN}
C {sg13g2_pr/cap_cmim.sym} -620 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -620 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -620 30 0 0 {name=l2 lab=IN}
T {216 fF, about six times the
Miller-loaded gate, bottom plate on IN} -580 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -620 260 0 0 {name=R1 model=rhigh w=0.5e-6 l=50e-6 b=9 m=1 body=VSS spiceprefix=X}
C {lab_pin.sym} -620 230 0 0 {name=l3 lab=B}
C {lab_pin.sym} -620 290 0 0 {name=l4 lab=A}
T {10 x 50 um, about 1.5 Mohm, puts
the input high-pass near 8 MHz} -580 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -100 0 0 {name=M1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -130 0 1 {name=l5 lab=S1}
C {lab_pin.sym} -180 -100 0 0 {name=l6 lab=A}
C {lab_pin.sym} -140 -70 0 1 {name=l7 lab=B}
C {lab_pin.sym} -140 -100 0 1 {name=l8 lab=VDD}
T {1.5 x the NMOS holds the trip
point at VDD/2 at every corner} -70 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 100 0 0 {name=M1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 70 0 1 {name=l9 lab=B}
C {lab_pin.sym} -180 100 0 0 {name=l10 lab=A}
C {lab_pin.sym} -140 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -140 100 0 1 {name=l12 lab=VSS}
T {about 20 uA at the trip point (tt)} -70 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -100 0 0 {name=M2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -130 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l14 lab=B}
C {lab_pin.sym} 260 -70 0 1 {name=l15 lab=C}
C {lab_pin.sym} 260 -100 0 1 {name=l16 lab=VDD}
T {weak PMOS sets the trip about
50 mV low, so CLK rests high
with no swing} 330 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=M2N l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 70 0 1 {name=l17 lab=C}
C {lab_pin.sym} 220 100 0 0 {name=l18 lab=B}
C {lab_pin.sym} 260 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 260 100 0 1 {name=l20 lab=VSS}
T {small load on the first stage} 330 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=M3P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -130 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 620 -100 0 0 {name=l22 lab=C}
C {lab_pin.sym} 660 -70 0 1 {name=l23 lab=CLK}
C {lab_pin.sym} 660 -100 0 1 {name=l24 lab=VDD}
T {edges near 0.1 ns into 100 fF} 730 -125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l25 lab=CLK}
C {lab_pin.sym} 620 100 0 0 {name=l26 lab=C}
C {lab_pin.sym} 660 130 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 660 100 0 1 {name=l28 lab=VSS}
T {ratio of the first stage} 730 75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l29 lab=A}
C {lab_pin.sym} 1040 230 0 0 {name=l30 lab=VSS}
T {wire estimates} 1080 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1140 200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1140 170 0 0 {name=l31 lab=B}
C {lab_pin.sym} 1140 230 0 0 {name=l32 lab=VSS}
T {wire} 1180 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1240 200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l33 lab=C}
C {lab_pin.sym} 1240 230 0 0 {name=l34 lab=VSS}
T {wire} 1280 175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1340 170 0 0 {name=l35 lab=CLK}
C {lab_pin.sym} 1340 230 0 0 {name=l36 lab=VSS}
T {wire} 1380 175 0 0 0.2 0.2 {}
T {Enable} -560 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -640 0 0 {name=MENP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -670 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -520 -640 0 0 {name=l38 lab=EN}
C {lab_pin.sym} -480 -610 0 1 {name=l39 lab=EN_N}
C {lab_pin.sym} -480 -640 0 1 {name=l40 lab=VDD}
T {minimum inverter} -420 -665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -520 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 -550 0 1 {name=l41 lab=EN_N}
C {lab_pin.sym} -520 -520 0 0 {name=l42 lab=EN}
C {lab_pin.sym} -480 -490 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} -480 -520 0 1 {name=l44 lab=VSS}
T {minimum inverter} -420 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -300 0 0 {name=MH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -330 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -180 -300 0 0 {name=l46 lab=EN_N}
C {lab_pin.sym} -140 -270 0 1 {name=l47 lab=S1}
C {lab_pin.sym} -140 -300 0 1 {name=l48 lab=VDD}
T {cuts the first stage while EN is low,
4u drops about 3 mV at tt} -70 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MPD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l49 lab=B}
C {lab_pin.sym} 220 300 0 0 {name=l50 lab=EN_N}
C {lab_pin.sym} 260 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 260 300 0 1 {name=l52 lab=VSS}
T {holds B and A low while EN is low,
so C is high and CLK low} 330 275 0 0 0.2 0.2 {}
