v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_bias: holds VGON, the on-level of the stripe switches' gates, so that a replica switch's Ron equals a metal
reference (the kit's rsil, TC1 3.1e-3): every switch's Ron then follows the metal law at every
process, supply and temperature. Runs whenever VBS (the bias block's PTAT diode) is up; no enable.
Comparator: the replica (MR) and the reference (RF) each feed a common-gate PMOS (MCR, MCF) whose gates sit one Vsg
below VDD - Vx (bias arm RB, MCB, unit UB), so both see the same small drop (about 7 to 25 mV); an NMOS cascode mirror
(N1/NC1, N2/NC2) subtracts the replica arm's current from the reference arm's at OUT (the loop's dominant pole, CC).
Translator: MC turns OUT into a current through RPD, so VIN sits a few hundred mV below VDD and tracks it.
Driver: a flipped follower (M1 common gate, M2 shunt, RX, level shift RS/CS with unit US) holds VGON = VIN - Vgs(M1)
with 20 to 70 mS of pull-down, against the gate charge that a word change dumps; CD and the RC snubber CSN/RSN decouple it.
VBS is mirrored only by units of w=4u l=1u (UB, US: 100 uA each at 27 C).} -600 -700 0 0 0.25 0.25 {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=VBS}
C {iopin.sym} -900 -580 0 0 {name=p2 lab=VGON}
C {iopin.sym} -900 -560 0 0 {name=p3 lab=VDD}
C {iopin.sym} -900 -540 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RB w=10u l=2.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=XB}
T {RB: Vx = I(UB) x RB, about 8 mV; rppd's negative TC\nholds Vx within about +/-20% over temperature} 20 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MCB l=0.5u w=110u ng=22 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=VC}
C {lab_pin.sym} 440 -30 0 1 {name=l9 sig_type=std_logic lab=XB}
C {lab_pin.sym} 440 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {MCB: diode of the common-gate devices,\nabout their current density (100 uA vs 70-90 uA)} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RC w=1u l=7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l11 sig_type=std_logic lab=VC}
C {lab_pin.sym} 840 30 0 0 {name=l12 sig_type=std_logic lab=VC2}
T {RC: cascode gate VC2 about 0.18 V below VC} 860 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=UB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {UB: VBS unit, 100 uA PTAT} 1300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MR l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=NR}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MR: the replica, two 5 um fingers of the switches' kind\n(bit 13 is 215 of them); source and n-well at VDD} 1720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MCR l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l21 sig_type=std_logic lab=DR1}
C {lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=VC}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MCR: common gate, wide for gm} 2140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MCR2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=DR}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=DR1}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MCR2: cascode} 40 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 420 260 0 0 {name=RF w=1u l=41.7u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 290 0 0 {name=l30 sig_type=std_logic lab=NF}
T {RF: rsil, about 300 ohm at 27 C (TC1 3.1e-3, the metal-like law);\nsets Ron(replica), so that bit 13 at ss, 1.08 V, -20 C has the\nfirst landing's Ron (2.65 ohm) with VGON about 55 mV} 440 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MCF l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l31 sig_type=std_logic lab=OF1}
C {lab_pin.sym} 820 260 0 0 {name=l32 sig_type=std_logic lab=VC}
C {lab_pin.sym} 860 230 0 1 {name=l33 sig_type=std_logic lab=NF}
C {lab_pin.sym} 860 260 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {MCF: as MCR} 880 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MCF2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 260 0 0 {name=l36 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=OF1}
C {lab_pin.sym} 1280 260 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {MCF2: as MCR2} 1300 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=RN w=1u l=31u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 230 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 290 0 0 {name=l40 sig_type=std_logic lab=VBNC}
T {RN, RNB, NB: cascode bias = Vgs(N) + 0.15 V,\nso N1/N2 keep 0.25-0.35 V of drain and the\ncascodes 0.1-0.2 V at every corner} 1700 300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=RNB w=1u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 0 {name=l41 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 2100 290 0 0 {name=l42 sig_type=std_logic lab=NBB}
T {} 2120 300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=NB l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l43 sig_type=std_logic lab=NBB}
C {lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=NBB}
C {lab_pin.sym} 20 550 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {NB: as N1} 40 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=NC1 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l47 sig_type=std_logic lab=DR}
C {lab_pin.sym} 400 520 0 0 {name=l48 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 440 550 0 1 {name=l49 sig_type=std_logic lab=S1}
C {lab_pin.sym} 440 520 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {NC1: cascode} 460 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=N1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l51 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 520 0 0 {name=l52 sig_type=std_logic lab=DR}
C {lab_pin.sym} 860 550 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {N1: mirror input, long for ro} 880 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=NC2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l55 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 520 0 0 {name=l56 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1280 550 0 1 {name=l57 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1280 520 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {NC2: cascode} 1300 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=N2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l59 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1660 520 0 0 {name=l60 sig_type=std_logic lab=DR}
C {lab_pin.sym} 1700 550 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {N2: mirror output} 1720 560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 520 0 0 {name=CC model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l63 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2100 550 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {CC: 1.9 pF, the loop's dominant pole} 2120 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MC l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l65 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 780 0 0 {name=l66 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 810 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MC: like N1, so OUT sits near DR at balance\n(the mirror then sees equal drains)} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=RPD w=1u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 750 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 810 0 0 {name=l70 sig_type=std_logic lab=VIN}
T {RPD: VIN = VDD - I(MC) x 4.5 kohm} 440 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M1 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 780 0 0 {name=l72 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 860 810 0 1 {name=l73 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 860 780 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {M1: common gate, senses VGON; wide for gm\nat 0.2-0.6 mA} 880 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=RX w=4u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 750 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 810 0 0 {name=l76 sig_type=std_logic lab=X}
T {RX: about 700 ohm, sets the follower's current\nand keeps its internal pole above 500 MHz} 1280 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=RS w=2u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 0 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 1680 810 0 0 {name=l78 sig_type=std_logic lab=G2}
T {RS, US: 0.2 V level shift, so M1 keeps drain\nheadroom when VGON is 0.5 V (ff) and X stays\nbelow VDD - 0.3 V at ss, 1.08 V} 1700 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=CS model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l79 sig_type=std_logic lab=X}
C {lab_pin.sym} 2100 810 0 0 {name=l80 sig_type=std_logic lab=G2}
T {CS: 1.5 pF bypass of RS} 2120 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=US l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 sig_type=std_logic lab=G2}
C {lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 20 1070 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {US: VBS unit, 100 uA PTAT} 40 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M2 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l85 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 400 1040 0 0 {name=l86 sig_type=std_logic lab=G2}
C {lab_pin.sym} 440 1070 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {M2: the pull-down; in triode at 55 mV (ss, -20 C)} 460 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=CD model=cap_cmim w=115u l=115u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1010 0 0 {name=l89 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 840 1070 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {CD: 20 pF on VGON} 860 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=CSN model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 0 {name=l91 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 1260 1070 0 0 {name=l92 sig_type=std_logic lab=SN}
T {CSN, RSN: 10 pF with about 70 ohm,\ndamps the follower's ring after a word change} 1280 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 1040 0 0 {name=RSN w=20u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1010 0 0 {name=l93 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1680 1070 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {} 1700 1080 0 0 0.15 0.15 {}
