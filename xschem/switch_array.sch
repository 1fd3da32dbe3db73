v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_array: one sg13_lv PMOS switch at the electrical centre of each switched stripe, a[b]-b[b]; n-well at VDD,
L = 0.13 um (the least Ron.Coff). On (W high): gate at VGON, which switch_bias holds so that Ron follows the metal's law;
off: gate at VDD. Widths keep the ratios of the stripe weights (model/fit_stripes.py --widths) and are all 1.10x the
first landing's, so that with VGON about 55 mV at ss, 1.08 V, -20 C (the weakest corner) bit 13's Ron is no higher
than the first landing's with its gate at VSS (2.65 ohm). Fingers of at most 5 um, as the replica in switch_bias.
Gate driver per bit: a kit buffer from the W pin (CMOS levels), then an inverter of this block whose NMOS source is
VGON (body VSS) and whose PMOS pulls to VDD. The inverter is sized with its gate (NMOS 0.18 x, PMOS 0.2 x the switch
width): bit 13's 1.1 to 1.5 pF gate moves in about 40 to 60 ps; the kit buffer's output is at least 1/4 of the inverter's input width;
bits 10 to 13: two kit inv_16 in parallel, then an inverter of 0.06 / 0.04 x the switch width.} -600 -700 0 0 0.25 0.25 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=W13}
C {ipin.sym} -900 -580 0 0 {name=p2 lab=W12}
C {ipin.sym} -900 -560 0 0 {name=p3 lab=W11}
C {ipin.sym} -900 -540 0 0 {name=p4 lab=W10}
C {ipin.sym} -900 -520 0 0 {name=p5 lab=W9}
C {ipin.sym} -900 -500 0 0 {name=p6 lab=W8}
C {ipin.sym} -900 -480 0 0 {name=p7 lab=W7}
C {ipin.sym} -900 -460 0 0 {name=p8 lab=W6}
C {ipin.sym} -900 -440 0 0 {name=p9 lab=W5}
C {ipin.sym} -900 -420 0 0 {name=p10 lab=W4}
C {ipin.sym} -900 -400 0 0 {name=p11 lab=W3}
C {ipin.sym} -900 -380 0 0 {name=p12 lab=W2}
C {ipin.sym} -900 -360 0 0 {name=p13 lab=W1}
C {ipin.sym} -900 -340 0 0 {name=p14 lab=W0}
C {iopin.sym} -900 -320 0 0 {name=p15 lab=a13}
C {iopin.sym} -900 -300 0 0 {name=p16 lab=a12}
C {iopin.sym} -900 -280 0 0 {name=p17 lab=a11}
C {iopin.sym} -900 -260 0 0 {name=p18 lab=a10}
C {iopin.sym} -900 -240 0 0 {name=p19 lab=a9}
C {iopin.sym} -900 -220 0 0 {name=p20 lab=a8}
C {iopin.sym} -900 -200 0 0 {name=p21 lab=a7}
C {iopin.sym} -900 -180 0 0 {name=p22 lab=a6}
C {iopin.sym} -900 -160 0 0 {name=p23 lab=a5}
C {iopin.sym} -900 -140 0 0 {name=p24 lab=a4}
C {iopin.sym} -900 -120 0 0 {name=p25 lab=a3}
C {iopin.sym} -900 -100 0 0 {name=p26 lab=a2}
C {iopin.sym} -900 -80 0 0 {name=p27 lab=a1}
C {iopin.sym} -900 -60 0 0 {name=p28 lab=a0}
C {iopin.sym} -900 -40 0 0 {name=p29 lab=b13}
C {iopin.sym} -900 -20 0 0 {name=p30 lab=b12}
C {iopin.sym} -900 0 0 0 {name=p31 lab=b11}
C {iopin.sym} -900 20 0 0 {name=p32 lab=b10}
C {iopin.sym} -900 40 0 0 {name=p33 lab=b9}
C {iopin.sym} -900 60 0 0 {name=p34 lab=b8}
C {iopin.sym} -900 80 0 0 {name=p35 lab=b7}
C {iopin.sym} -900 100 0 0 {name=p36 lab=b6}
C {iopin.sym} -900 120 0 0 {name=p37 lab=b5}
C {iopin.sym} -900 140 0 0 {name=p38 lab=b4}
C {iopin.sym} -900 160 0 0 {name=p39 lab=b3}
C {iopin.sym} -900 180 0 0 {name=p40 lab=b2}
C {iopin.sym} -900 200 0 0 {name=p41 lab=b1}
C {iopin.sym} -900 220 0 0 {name=p42 lab=b0}
C {iopin.sym} -900 240 0 0 {name=p43 lab=VGON}
C {iopin.sym} -900 260 0 0 {name=p44 lab=VDD}
C {iopin.sym} -900 280 0 0 {name=p45 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=0.13u w=7.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l46 sig_type=std_logic lab=b0}
C {lab_pin.sym} -20 0 0 0 {name=l47 sig_type=std_logic lab=g0}
C {lab_pin.sym} 20 -30 0 1 {name=l48 sig_type=std_logic lab=a0}
C {lab_pin.sym} 20 0 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {bit 0: switch 7.4 um, 2 fingers} 40 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 420 0 0 0 {name=xb0 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 0 0 0 {name=l50 sig_type=std_logic lab=W0}
C {lab_pin.sym} 460 0 0 1 {name=l51 sig_type=std_logic lab=d0}
T {bit 0: buf_2} 380 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP0 l=0.13u w=1.48u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l52 sig_type=std_logic lab=g0}
C {lab_pin.sym} 820 0 0 0 {name=l53 sig_type=std_logic lab=d0}
C {lab_pin.sym} 860 -30 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {bit 0: driver pull-up 1.48 um} 880 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN0 l=0.13u w=1.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l56 sig_type=std_logic lab=g0}
C {lab_pin.sym} 1240 0 0 0 {name=l57 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1280 30 0 1 {name=l58 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 1280 0 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {bit 0: driver pull-down 1.33 um to VGON} 1300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M1 l=0.13u w=10.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l60 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1660 0 0 0 {name=l61 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1700 -30 0 1 {name=l62 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1700 0 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {bit 1: switch 10.9 um, 3 fingers} 1720 40 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2100 0 0 0 {name=xb1 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 0 0 0 {name=l64 sig_type=std_logic lab=W1}
C {lab_pin.sym} 2140 0 0 1 {name=l65 sig_type=std_logic lab=d1}
T {bit 1: buf_2} 2060 30 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP1 l=0.13u w=2.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l66 sig_type=std_logic lab=g1}
C {lab_pin.sym} -20 260 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {bit 1: driver pull-up 2.18 um} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MN1 l=0.13u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l70 sig_type=std_logic lab=g1}
C {lab_pin.sym} 400 260 0 0 {name=l71 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 290 0 1 {name=l72 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 440 260 0 1 {name=l73 sig_type=std_logic lab=VSS}
T {bit 1: driver pull-down 1.96 um to VGON} 460 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M2 l=0.13u w=16.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l74 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 260 0 0 {name=l75 sig_type=std_logic lab=g2}
C {lab_pin.sym} 860 230 0 1 {name=l76 sig_type=std_logic lab=a2}
C {lab_pin.sym} 860 260 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {bit 2: switch 16.0 um, 4 fingers} 880 300 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1260 260 0 0 {name=xb2 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 260 0 0 {name=l78 sig_type=std_logic lab=W2}
C {lab_pin.sym} 1300 260 0 1 {name=l79 sig_type=std_logic lab=d2}
T {bit 2: buf_2} 1220 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MP2 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l80 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1660 260 0 0 {name=l81 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1700 230 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 260 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {bit 2: driver pull-up 3.2 um} 1720 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MN2 l=0.13u w=2.88u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l84 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2080 260 0 0 {name=l85 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2120 290 0 1 {name=l86 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 2120 260 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {bit 2: driver pull-down 2.88 um to VGON} 2140 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 l=0.13u w=23.4u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l88 sig_type=std_logic lab=b3}
C {lab_pin.sym} -20 520 0 0 {name=l89 sig_type=std_logic lab=g3}
C {lab_pin.sym} 20 490 0 1 {name=l90 sig_type=std_logic lab=a3}
C {lab_pin.sym} 20 520 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {bit 3: switch 23.4 um, 5 fingers} 40 560 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 420 520 0 0 {name=xb3 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 520 0 0 {name=l92 sig_type=std_logic lab=W3}
C {lab_pin.sym} 460 520 0 1 {name=l93 sig_type=std_logic lab=d3}
T {bit 3: buf_4} 380 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MP3 l=0.13u w=4.68u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 550 0 1 {name=l94 sig_type=std_logic lab=g3}
C {lab_pin.sym} 820 520 0 0 {name=l95 sig_type=std_logic lab=d3}
C {lab_pin.sym} 860 490 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 520 0 1 {name=l97 sig_type=std_logic lab=VDD}
T {bit 3: driver pull-up 4.68 um} 880 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MN3 l=0.13u w=4.21u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l98 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1240 520 0 0 {name=l99 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1280 550 0 1 {name=l100 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 1280 520 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {bit 3: driver pull-down 4.21 um to VGON} 1300 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=M4 l=0.13u w=34.3u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l102 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1660 520 0 0 {name=l103 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1700 490 0 1 {name=l104 sig_type=std_logic lab=a4}
C {lab_pin.sym} 1700 520 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {bit 4: switch 34.3 um, 7 fingers} 1720 560 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 2100 520 0 0 {name=xb4 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 520 0 0 {name=l106 sig_type=std_logic lab=W4}
C {lab_pin.sym} 2140 520 0 1 {name=l107 sig_type=std_logic lab=d4}
T {bit 4: buf_4} 2060 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MP4 l=0.13u w=6.86u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l108 sig_type=std_logic lab=g4}
C {lab_pin.sym} -20 780 0 0 {name=l109 sig_type=std_logic lab=d4}
C {lab_pin.sym} 20 750 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {bit 4: driver pull-up 6.86 um} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MN4 l=0.13u w=6.17u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l112 sig_type=std_logic lab=g4}
C {lab_pin.sym} 400 780 0 0 {name=l113 sig_type=std_logic lab=d4}
C {lab_pin.sym} 440 810 0 1 {name=l114 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 440 780 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {bit 4: driver pull-down 6.17 um to VGON} 460 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M5 l=0.13u w=50.3u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l116 sig_type=std_logic lab=b5}
C {lab_pin.sym} 820 780 0 0 {name=l117 sig_type=std_logic lab=g5}
C {lab_pin.sym} 860 750 0 1 {name=l118 sig_type=std_logic lab=a5}
C {lab_pin.sym} 860 780 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {bit 5: switch 50.3 um, 11 fingers} 880 820 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1260 780 0 0 {name=xb5 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 780 0 0 {name=l120 sig_type=std_logic lab=W5}
C {lab_pin.sym} 1300 780 0 1 {name=l121 sig_type=std_logic lab=d5}
T {bit 5: buf_8} 1220 810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MP5 l=0.13u w=10.06u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 810 0 1 {name=l122 sig_type=std_logic lab=g5}
C {lab_pin.sym} 1660 780 0 0 {name=l123 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1700 750 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 780 0 1 {name=l125 sig_type=std_logic lab=VDD}
T {bit 5: driver pull-up 10.06 um} 1720 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MN5 l=0.13u w=9.05u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l126 sig_type=std_logic lab=g5}
C {lab_pin.sym} 2080 780 0 0 {name=l127 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2120 810 0 1 {name=l128 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 2120 780 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {bit 5: driver pull-down 9.05 um to VGON} 2140 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M6 l=0.13u w=73.7u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l130 sig_type=std_logic lab=b6}
C {lab_pin.sym} -20 1040 0 0 {name=l131 sig_type=std_logic lab=g6}
C {lab_pin.sym} 20 1010 0 1 {name=l132 sig_type=std_logic lab=a6}
C {lab_pin.sym} 20 1040 0 1 {name=l133 sig_type=std_logic lab=VDD}
T {bit 6: switch 73.7 um, 15 fingers} 40 1080 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 420 1040 0 0 {name=xb6 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 1040 0 0 {name=l134 sig_type=std_logic lab=W6}
C {lab_pin.sym} 460 1040 0 1 {name=l135 sig_type=std_logic lab=d6}
T {bit 6: buf_8} 380 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MP6 l=0.13u w=14.74u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l136 sig_type=std_logic lab=g6}
C {lab_pin.sym} 820 1040 0 0 {name=l137 sig_type=std_logic lab=d6}
C {lab_pin.sym} 860 1010 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1040 0 1 {name=l139 sig_type=std_logic lab=VDD}
T {bit 6: driver pull-up 14.74 um} 880 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MN6 l=0.13u w=13.27u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l140 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1240 1040 0 0 {name=l141 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1280 1070 0 1 {name=l142 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 1280 1040 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {bit 6: driver pull-down 13.27 um to VGON} 1300 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=M7 l=0.13u w=108.0u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l144 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1660 1040 0 0 {name=l145 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1700 1010 0 1 {name=l146 sig_type=std_logic lab=a7}
C {lab_pin.sym} 1700 1040 0 1 {name=l147 sig_type=std_logic lab=VDD}
T {bit 7: switch 108.0 um, 22 fingers} 1720 1080 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 2100 1040 0 0 {name=xb7 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 1040 0 0 {name=l148 sig_type=std_logic lab=W7}
C {lab_pin.sym} 2140 1040 0 1 {name=l149 sig_type=std_logic lab=d7}
T {bit 7: buf_8} 2060 1070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP7 l=0.13u w=21.6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l150 sig_type=std_logic lab=g7}
C {lab_pin.sym} -20 1300 0 0 {name=l151 sig_type=std_logic lab=d7}
C {lab_pin.sym} 20 1270 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l153 sig_type=std_logic lab=VDD}
T {bit 7: driver pull-up 21.6 um} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MN7 l=0.13u w=19.44u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l154 sig_type=std_logic lab=g7}
C {lab_pin.sym} 400 1300 0 0 {name=l155 sig_type=std_logic lab=d7}
C {lab_pin.sym} 440 1330 0 1 {name=l156 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 440 1300 0 1 {name=l157 sig_type=std_logic lab=VSS}
T {bit 7: driver pull-down 19.44 um to VGON} 460 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M8 l=0.13u w=158.4u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=l158 sig_type=std_logic lab=b8}
C {lab_pin.sym} 820 1300 0 0 {name=l159 sig_type=std_logic lab=g8}
C {lab_pin.sym} 860 1270 0 1 {name=l160 sig_type=std_logic lab=a8}
C {lab_pin.sym} 860 1300 0 1 {name=l161 sig_type=std_logic lab=VDD}
T {bit 8: switch 158.4 um, 32 fingers} 880 1340 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1260 1300 0 0 {name=xb8 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 1300 0 0 {name=l162 sig_type=std_logic lab=W8}
C {lab_pin.sym} 1300 1300 0 1 {name=l163 sig_type=std_logic lab=d8}
T {bit 8: buf_16} 1220 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=MP8 l=0.13u w=31.68u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 1 {name=l164 sig_type=std_logic lab=g8}
C {lab_pin.sym} 1660 1300 0 0 {name=l165 sig_type=std_logic lab=d8}
C {lab_pin.sym} 1700 1270 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 1300 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {bit 8: driver pull-up 31.68 um} 1720 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MN8 l=0.13u w=28.51u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l168 sig_type=std_logic lab=g8}
C {lab_pin.sym} 2080 1300 0 0 {name=l169 sig_type=std_logic lab=d8}
C {lab_pin.sym} 2120 1330 0 1 {name=l170 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 2120 1300 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {bit 8: driver pull-down 28.51 um to VGON} 2140 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M9 l=0.13u w=232.3u ng=47 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l172 sig_type=std_logic lab=b9}
C {lab_pin.sym} -20 1560 0 0 {name=l173 sig_type=std_logic lab=g9}
C {lab_pin.sym} 20 1530 0 1 {name=l174 sig_type=std_logic lab=a9}
C {lab_pin.sym} 20 1560 0 1 {name=l175 sig_type=std_logic lab=VDD}
T {bit 9: switch 232.3 um, 47 fingers} 40 1600 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 420 1560 0 0 {name=xb9 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 1560 0 0 {name=l176 sig_type=std_logic lab=W9}
C {lab_pin.sym} 460 1560 0 1 {name=l177 sig_type=std_logic lab=d9}
T {bit 9: buf_16} 380 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=MP9 l=0.13u w=46.46u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l178 sig_type=std_logic lab=g9}
C {lab_pin.sym} 820 1560 0 0 {name=l179 sig_type=std_logic lab=d9}
C {lab_pin.sym} 860 1530 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1560 0 1 {name=l181 sig_type=std_logic lab=VDD}
T {bit 9: driver pull-up 46.46 um} 880 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MN9 l=0.13u w=41.81u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l182 sig_type=std_logic lab=g9}
C {lab_pin.sym} 1240 1560 0 0 {name=l183 sig_type=std_logic lab=d9}
C {lab_pin.sym} 1280 1590 0 1 {name=l184 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 1280 1560 0 1 {name=l185 sig_type=std_logic lab=VSS}
T {bit 9: driver pull-down 41.81 um to VGON} 1300 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=M10 l=0.13u w=340.6u ng=69 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l186 sig_type=std_logic lab=b10}
C {lab_pin.sym} 1660 1560 0 0 {name=l187 sig_type=std_logic lab=g10}
C {lab_pin.sym} 1700 1530 0 1 {name=l188 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1700 1560 0 1 {name=l189 sig_type=std_logic lab=VDD}
T {bit 10: switch 340.6 um, 69 fingers} 1720 1600 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2100 1560 0 0 {name=xb10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2060 1560 0 0 {name=l190 sig_type=std_logic lab=W10}
C {lab_pin.sym} 2140 1560 0 1 {name=l191 sig_type=std_logic lab=e10}
T {bit 10: inv_16} 2060 1590 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 1820 0 0 {name=xc10 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 1820 0 0 {name=l192 sig_type=std_logic lab=W10}
C {lab_pin.sym} 40 1820 0 1 {name=l193 sig_type=std_logic lab=e10}
T {bit 10: second inv_16 in parallel} -40 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1820 0 0 {name=MPM10 l=0.13u w=20.4u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1850 0 1 {name=l194 sig_type=std_logic lab=d10}
C {lab_pin.sym} 400 1820 0 0 {name=l195 sig_type=std_logic lab=e10}
C {lab_pin.sym} 440 1790 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1820 0 1 {name=l197 sig_type=std_logic lab=VDD}
T {bit 10: pre-driver pull-up 20.4 um} 460 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MNM10 l=0.13u w=13.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l198 sig_type=std_logic lab=d10}
C {lab_pin.sym} 820 1820 0 0 {name=l199 sig_type=std_logic lab=e10}
C {lab_pin.sym} 860 1850 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1820 0 1 {name=l201 sig_type=std_logic lab=VSS}
T {bit 10: pre-driver pull-down 13.6 um} 880 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1820 0 0 {name=MP10 l=0.13u w=68.12u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1850 0 1 {name=l202 sig_type=std_logic lab=g10}
C {lab_pin.sym} 1240 1820 0 0 {name=l203 sig_type=std_logic lab=d10}
C {lab_pin.sym} 1280 1790 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1820 0 1 {name=l205 sig_type=std_logic lab=VDD}
T {bit 10: driver pull-up 68.12 um} 1300 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=MN10 l=0.13u w=61.31u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l206 sig_type=std_logic lab=g10}
C {lab_pin.sym} 1660 1820 0 0 {name=l207 sig_type=std_logic lab=d10}
C {lab_pin.sym} 1700 1850 0 1 {name=l208 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 1700 1820 0 1 {name=l209 sig_type=std_logic lab=VSS}
T {bit 10: driver pull-down 61.31 um to VGON} 1720 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=M11 l=0.13u w=499.4u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1850 0 1 {name=l210 sig_type=std_logic lab=b11}
C {lab_pin.sym} 2080 1820 0 0 {name=l211 sig_type=std_logic lab=g11}
C {lab_pin.sym} 2120 1790 0 1 {name=l212 sig_type=std_logic lab=a11}
C {lab_pin.sym} 2120 1820 0 1 {name=l213 sig_type=std_logic lab=VDD}
T {bit 11: switch 499.4 um, 100 fingers} 2140 1860 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 2080 0 0 {name=xb11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} -40 2080 0 0 {name=l214 sig_type=std_logic lab=W11}
C {lab_pin.sym} 40 2080 0 1 {name=l215 sig_type=std_logic lab=e11}
T {bit 11: inv_16} -40 2110 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 420 2080 0 0 {name=xc11 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 2080 0 0 {name=l216 sig_type=std_logic lab=W11}
C {lab_pin.sym} 460 2080 0 1 {name=l217 sig_type=std_logic lab=e11}
T {bit 11: second inv_16 in parallel} 380 2110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=MPM11 l=0.13u w=30.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2110 0 1 {name=l218 sig_type=std_logic lab=d11}
C {lab_pin.sym} 820 2080 0 0 {name=l219 sig_type=std_logic lab=e11}
C {lab_pin.sym} 860 2050 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 2080 0 1 {name=l221 sig_type=std_logic lab=VDD}
T {bit 11: pre-driver pull-up 30.0 um} 880 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2080 0 0 {name=MNM11 l=0.13u w=20.0u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 1 {name=l222 sig_type=std_logic lab=d11}
C {lab_pin.sym} 1240 2080 0 0 {name=l223 sig_type=std_logic lab=e11}
C {lab_pin.sym} 1280 2110 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2080 0 1 {name=l225 sig_type=std_logic lab=VSS}
T {bit 11: pre-driver pull-down 20.0 um} 1300 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2080 0 0 {name=MP11 l=0.13u w=99.88u ng=25 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2110 0 1 {name=l226 sig_type=std_logic lab=g11}
C {lab_pin.sym} 1660 2080 0 0 {name=l227 sig_type=std_logic lab=d11}
C {lab_pin.sym} 1700 2050 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2080 0 1 {name=l229 sig_type=std_logic lab=VDD}
T {bit 11: driver pull-up 99.88 um} 1720 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=MN11 l=0.13u w=89.89u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=l230 sig_type=std_logic lab=g11}
C {lab_pin.sym} 2080 2080 0 0 {name=l231 sig_type=std_logic lab=d11}
C {lab_pin.sym} 2120 2110 0 1 {name=l232 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 2120 2080 0 1 {name=l233 sig_type=std_logic lab=VSS}
T {bit 11: driver pull-down 89.89 um to VGON} 2140 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=M12 l=0.13u w=732.3u ng=147 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l234 sig_type=std_logic lab=b12}
C {lab_pin.sym} -20 2340 0 0 {name=l235 sig_type=std_logic lab=g12}
C {lab_pin.sym} 20 2310 0 1 {name=l236 sig_type=std_logic lab=a12}
C {lab_pin.sym} 20 2340 0 1 {name=l237 sig_type=std_logic lab=VDD}
T {bit 12: switch 732.3 um, 147 fingers} 40 2380 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 420 2340 0 0 {name=xb12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 380 2340 0 0 {name=l238 sig_type=std_logic lab=W12}
C {lab_pin.sym} 460 2340 0 1 {name=l239 sig_type=std_logic lab=e12}
T {bit 12: inv_16} 380 2370 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 840 2340 0 0 {name=xc12 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 800 2340 0 0 {name=l240 sig_type=std_logic lab=W12}
C {lab_pin.sym} 880 2340 0 1 {name=l241 sig_type=std_logic lab=e12}
T {bit 12: second inv_16 in parallel} 800 2370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2340 0 0 {name=MPM12 l=0.13u w=43.9u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l242 sig_type=std_logic lab=d12}
C {lab_pin.sym} 1240 2340 0 0 {name=l243 sig_type=std_logic lab=e12}
C {lab_pin.sym} 1280 2310 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2340 0 1 {name=l245 sig_type=std_logic lab=VDD}
T {bit 12: pre-driver pull-up 43.9 um} 1300 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MNM12 l=0.13u w=29.3u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2310 0 1 {name=l246 sig_type=std_logic lab=d12}
C {lab_pin.sym} 1660 2340 0 0 {name=l247 sig_type=std_logic lab=e12}
C {lab_pin.sym} 1700 2370 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 2340 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {bit 12: pre-driver pull-down 29.3 um} 1720 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=MP12 l=0.13u w=146.46u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l250 sig_type=std_logic lab=g12}
C {lab_pin.sym} 2080 2340 0 0 {name=l251 sig_type=std_logic lab=d12}
C {lab_pin.sym} 2120 2310 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 2340 0 1 {name=l253 sig_type=std_logic lab=VDD}
T {bit 12: driver pull-up 146.46 um} 2140 2380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN12 l=0.13u w=131.81u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l254 sig_type=std_logic lab=g12}
C {lab_pin.sym} -20 2600 0 0 {name=l255 sig_type=std_logic lab=d12}
C {lab_pin.sym} 20 2630 0 1 {name=l256 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 20 2600 0 1 {name=l257 sig_type=std_logic lab=VSS}
T {bit 12: driver pull-down 131.81 um to VGON} 40 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2600 0 0 {name=M13 l=0.13u w=1073.6u ng=215 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2630 0 1 {name=l258 sig_type=std_logic lab=b13}
C {lab_pin.sym} 400 2600 0 0 {name=l259 sig_type=std_logic lab=g13}
C {lab_pin.sym} 440 2570 0 1 {name=l260 sig_type=std_logic lab=a13}
C {lab_pin.sym} 440 2600 0 1 {name=l261 sig_type=std_logic lab=VDD}
T {bit 13: switch 1073.6 um, 215 fingers} 460 2640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 840 2600 0 0 {name=xb13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 800 2600 0 0 {name=l262 sig_type=std_logic lab=W13}
C {lab_pin.sym} 880 2600 0 1 {name=l263 sig_type=std_logic lab=e13}
T {bit 13: inv_16} 800 2630 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1260 2600 0 0 {name=xc13 VDD=VDD VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1220 2600 0 0 {name=l264 sig_type=std_logic lab=W13}
C {lab_pin.sym} 1300 2600 0 1 {name=l265 sig_type=std_logic lab=e13}
T {bit 13: second inv_16 in parallel} 1220 2630 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2600 0 0 {name=MPM13 l=0.13u w=64.4u ng=17 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2630 0 1 {name=l266 sig_type=std_logic lab=d13}
C {lab_pin.sym} 1660 2600 0 0 {name=l267 sig_type=std_logic lab=e13}
C {lab_pin.sym} 1700 2570 0 1 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 2600 0 1 {name=l269 sig_type=std_logic lab=VDD}
T {bit 13: pre-driver pull-up 64.4 um} 1720 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MNM13 l=0.13u w=42.9u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l270 sig_type=std_logic lab=d13}
C {lab_pin.sym} 2080 2600 0 0 {name=l271 sig_type=std_logic lab=e13}
C {lab_pin.sym} 2120 2630 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 2600 0 1 {name=l273 sig_type=std_logic lab=VSS}
T {bit 13: pre-driver pull-down 42.9 um} 2140 2640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MP13 l=0.13u w=214.72u ng=54 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l274 sig_type=std_logic lab=g13}
C {lab_pin.sym} -20 2860 0 0 {name=l275 sig_type=std_logic lab=d13}
C {lab_pin.sym} 20 2830 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2860 0 1 {name=l277 sig_type=std_logic lab=VDD}
T {bit 13: driver pull-up 214.72 um} 40 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2860 0 0 {name=MN13 l=0.13u w=193.25u ng=49 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l278 sig_type=std_logic lab=g13}
C {lab_pin.sym} 400 2860 0 0 {name=l279 sig_type=std_logic lab=d13}
C {lab_pin.sym} 440 2890 0 1 {name=l280 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 440 2860 0 1 {name=l281 sig_type=std_logic lab=VSS}
T {bit 13: driver pull-down 193.25 um to VGON} 460 2900 0 0 0.15 0.15 {}
