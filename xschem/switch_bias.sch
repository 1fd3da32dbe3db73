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
Two flipped followers from VIN, built of one unit (common gate 60u, shunt 60u, RX 2u/10u, level shift RS 1u/15u with
a 2u/1u VBS unit, about 0.38 mA at 27 C): rail A (one unit, VGA) drives only the replica's gate and closes the loop;
rail B (six units, the port VGON) drives the switch drivers, with about 120 to 250 mS of pull-down against the gate
charge that a word change dumps. B is A's copy, so VGON = VGA at DC (the loop trims the replica through A), but
the charge lands on B alone: the loop never sees it and has no slow tail to unwind (its unity gain is near 4 MHz).
B's gate line VINB is VIN through RF1 with CF1 to VDD: without it M1's Cgs carried two thirds of VGON's bump onto
VIN (4.5 kohm), and VGON followed VIN down for several ns. CD and the RC snubber CSN/RSN decouple VGON.
VBS is mirrored by units of w=4u l=1u (UB: 100 uA at 27 C) and by the followers' 2u/1u units.} -600 -700 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=VGA}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M1 l=0.13u w=360u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 780 0 0 {name=l72 sig_type=std_logic lab=VINB}
C {lab_pin.sym} 860 810 0 1 {name=l73 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 860 780 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {M1: rail B common gate, six units (6 x 60u),\nsenses VGON; 1.5-3.4 mA} 880 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 780 0 0 {name=RX w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 750 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 810 0 0 {name=l76 sig_type=std_logic lab=X}
T {RX, RX1-RX5: one unit each, about 1.3 kohm; set\nthe follower's current and keep its internal pole\nabove 500 MHz} 1280 820 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=RS w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 0 {name=l77 sig_type=std_logic lab=X}
C {lab_pin.sym} 1680 810 0 0 {name=l78 sig_type=std_logic lab=G2}
T {RS, RS1-RS5 with US: 0.2 V level shift, so M1 keeps\ndrain headroom when VGON is 0.5 V (ff) and X stays\nbelow VDD - 0.3 V at ss, 1.08 V} 1700 820 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=CS model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l79 sig_type=std_logic lab=X}
C {lab_pin.sym} 2100 810 0 0 {name=l80 sig_type=std_logic lab=G2}
T {CS: 4.7 pF bypass of RS} 2120 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=US l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 sig_type=std_logic lab=G2}
C {lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 20 1070 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {US: six 2u/1u fingers, one per unit} 40 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M2 l=0.13u w=360u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l85 sig_type=std_logic lab=VGON}
C {lab_pin.sym} 400 1040 0 0 {name=l86 sig_type=std_logic lab=G2}
C {lab_pin.sym} 440 1070 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {M2: rail B pull-down, six units; in triode\nat 55 mV (ss, -20 C)} 460 1080 0 0 0.15 0.15 {}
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
C {sg13g2_pr/rppd.sym} 1680 1300 0 0 {name=RX1 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1270 0 0 {name=lf1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 1330 0 0 {name=lf2 sig_type=std_logic lab=X}
T {as RX (one unit each)} 1700 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1300 0 0 {name=RX2 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=lf3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 1330 0 0 {name=lf4 sig_type=std_logic lab=X}
T {as RX (one unit each)} 2120 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RX3 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=lf5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1590 0 0 {name=lf6 sig_type=std_logic lab=X}
T {as RX (one unit each)} 20 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1560 0 0 {name=RS1 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1530 0 0 {name=lf7 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 1590 0 0 {name=lf8 sig_type=std_logic lab=G2}
T {as RS (one unit each)} 440 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1560 0 0 {name=RS2 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1530 0 0 {name=lf9 sig_type=std_logic lab=X}
C {lab_pin.sym} 840 1590 0 0 {name=lf10 sig_type=std_logic lab=G2}
T {as RS (one unit each)} 860 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 1560 0 0 {name=RS3 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1530 0 0 {name=lf11 sig_type=std_logic lab=X}
C {lab_pin.sym} 1260 1590 0 0 {name=lf12 sig_type=std_logic lab=G2}
T {as RS (one unit each)} 1280 1600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M1A l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=lf13 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 1820 0 0 {name=lf14 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 1850 0 1 {name=lf15 sig_type=std_logic lab=VGA}
C {lab_pin.sym} 20 1820 0 1 {name=lf16 sig_type=std_logic lab=VSS}
T {M1A: rail A common gate, one unit;\nsenses the replica's gate VGA} 40 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1820 0 0 {name=RXA w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1790 0 0 {name=lf17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1850 0 0 {name=lf18 sig_type=std_logic lab=XA}
T {RXA: one unit, as RX} 440 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1820 0 0 {name=RSA w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1790 0 0 {name=lf19 sig_type=std_logic lab=XA}
C {lab_pin.sym} 840 1850 0 0 {name=lf20 sig_type=std_logic lab=G2A}
T {RSA: one unit, as RS} 860 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1820 0 0 {name=CSA model=cap_cmim w=23u l=23u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 0 {name=lf21 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1260 1850 0 0 {name=lf22 sig_type=std_logic lab=G2A}
T {CSA: 0.8 pF bypass of RSA} 1280 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=USA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=lf23 sig_type=std_logic lab=G2A}
C {lab_pin.sym} 1660 1820 0 0 {name=lf24 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1700 1850 0 1 {name=lf25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1820 0 1 {name=lf26 sig_type=std_logic lab=VSS}
T {USA: one 2u/1u VBS unit, as\neach finger of US} 1720 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=M2A l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=lf27 sig_type=std_logic lab=VGA}
C {lab_pin.sym} 2080 1820 0 0 {name=lf28 sig_type=std_logic lab=G2A}
C {lab_pin.sym} 2120 1850 0 1 {name=lf29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1820 0 1 {name=lf30 sig_type=std_logic lab=VSS}
T {M2A: rail A pull-down, one unit} 2140 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=CDA model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=lf31 sig_type=std_logic lab=VGA}
C {lab_pin.sym} 0 2110 0 0 {name=lf32 sig_type=std_logic lab=VSS}
T {CDA: 5 pF on VGA; rail A\nsees only the loop's own signals} 20 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 2080 0 0 {name=RF1 w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 2050 0 0 {name=lf33 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 420 2110 0 0 {name=lf34 sig_type=std_logic lab=VINB}
T {RF1: about 5 kohm, VIN to rail B's\ngate line (no DC current)} 440 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 2080 0 0 {name=CF1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2050 0 0 {name=lf35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 2110 0 0 {name=lf36 sig_type=std_logic lab=VINB}
T {CF1: 10 pF, holds VINB (and so VGON)\nagainst M1's Cgs; VDD-referred so that\nVGON keeps VDD - VGON on supply steps} 860 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1260 2080 0 0 {name=RX4 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 2050 0 0 {name=lf100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 2110 0 0 {name=lf101 sig_type=std_logic lab=X}
T {as RX (one unit each)} 1280 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1680 2080 0 0 {name=RX5 w=2u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2050 0 0 {name=lf102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 2110 0 0 {name=lf103 sig_type=std_logic lab=X}
T {as RX (one unit each)} 1700 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 2080 0 0 {name=RS4 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 2050 0 0 {name=lf104 sig_type=std_logic lab=X}
C {lab_pin.sym} 2100 2110 0 0 {name=lf105 sig_type=std_logic lab=G2}
T {as RS (one unit each)} 2120 2120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RS5 w=1u l=15u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 0 {name=lf106 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 2370 0 0 {name=lf107 sig_type=std_logic lab=G2}
T {as RS (one unit each)} 20 2380 0 0 0.15 0.15 {}
