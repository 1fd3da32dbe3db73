v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail_dac: TAIL = (21 + TC) units of 12u/0.5u on VBT, 143 uA each at 27 C (PTAT with IBIAS): 3.0 to 7.4 mA.
Each group (base 21, then 1, 2, 4, 8, 16 units) is switched in its drain by an NMOS that is also its cascode:
on, its gate sits at VBC (about 0.4 V above VBT), so the units' drains hold near 0.3 V whatever TAIL and the
supply do; off, at VSS. The binary groups steer: a second cascode of the same size takes the group's current
to VDD when its bit is 0, so the units never stop and their drains never move: a trim step does not kick
VBT (the first drawing, which stopped the groups, lost a third of the tail current for 1 ns at each step).
Each cascode gate is switched to VBC by a CMOS pass gate and to VSS by a weaker NMOS, from a kit
inverter and buffer of the bit: the NMOS half of the pass gate keeps the rise fast at ss and cold,
where VBC alone leaves a PMOS driver little overdrive.} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VBT}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=VBC}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=TAIL}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=EN}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=TC4}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=TC3}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=TC2}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=TC1}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=TC0}
C {iopin.sym} -600 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=xiB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l101 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 0 0 0 {name=l102 sig_type=std_logic lab=GNB}
T {kit inverter: EN inverted, at CMOS levels} 90 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 0 0 0 {name=xbB VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 0 0 0 {name=l103 sig_type=std_logic lab=EN}
C {lab_pin.sym} 740 0 0 0 {name=l104 sig_type=std_logic lab=GPB}
T {kit buffer: EN, at CMOS levels} 790 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNPGB l=0.13u w=31.5u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l105 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1380 0 0 0 {name=l106 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1420 30 0 0 {name=l107 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1420 0 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {to TAIL while EN is 1: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 1490 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPPGB l=0.13u w=31.5u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l109 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2080 0 0 0 {name=l110 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 2120 30 0 0 {name=l111 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2120 0 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {to TAIL while EN is 1: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 2190 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNGGB l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l113 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2780 0 0 0 {name=l114 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 2820 30 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {to TAIL while EN is 1: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 2890 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MSB l=0.3u w=252u ng=84 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l117 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3480 0 0 0 {name=l118 sig_type=std_logic lab=GB}
C {lab_pin.sym} 3520 30 0 0 {name=l119 sig_type=std_logic lab=XB}
C {lab_pin.sym} 3520 0 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {switch and cascode, 21 x 12u/0.3u: L 0.3u for
its output resistance; the unit current holds
within about 1% down to TAIL = 0.45 V} 3590 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MUB l=0.5u w=252u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l121 sig_type=std_logic lab=XB}
C {lab_pin.sym} 4180 0 0 0 {name=l122 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4220 30 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 0 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {21 unit(s) of 12u/0.5u at 143 uA: L 0.5u and a
low overdrive, saturated at 0.25 V} 4290 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4900 0 0 0 {name=xi0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4860 0 0 0 {name=l125 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 4940 0 0 0 {name=l126 sig_type=std_logic lab=GN0}
T {kit inverter: TC0 inverted, at CMOS levels} 4990 40 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 500 0 0 {name=xb0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 500 0 0 {name=l127 sig_type=std_logic lab=TC0}
C {lab_pin.sym} 40 500 0 0 {name=l128 sig_type=std_logic lab=GP0}
T {kit buffer: TC0, at CMOS levels} 90 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=MNPG0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l129 sig_type=std_logic lab=G0}
C {lab_pin.sym} 680 500 0 0 {name=l130 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 720 530 0 0 {name=l131 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 720 500 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {to TAIL while TC0 is 1: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 790 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPPG0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l133 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1380 500 0 0 {name=l134 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 1420 530 0 0 {name=l135 sig_type=std_logic lab=G0}
C {lab_pin.sym} 1420 500 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {to TAIL while TC0 is 1: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 1490 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MNGG0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l137 sig_type=std_logic lab=G0}
C {lab_pin.sym} 2080 500 0 0 {name=l138 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 2120 530 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 500 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {to TAIL while TC0 is 1: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 2190 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MS0 l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l141 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2780 500 0 0 {name=l142 sig_type=std_logic lab=G0}
C {lab_pin.sym} 2820 530 0 0 {name=l143 sig_type=std_logic lab=X0}
C {lab_pin.sym} 2820 500 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {switch and cascode, 1 x 12u/0.3u: L 0.3u for
its output resistance; the unit current holds
within about 1% down to TAIL = 0.45 V} 2890 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 500 0 0 {name=MNPH0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 470 0 0 {name=l145 sig_type=std_logic lab=H0}
C {lab_pin.sym} 3480 500 0 0 {name=l146 sig_type=std_logic lab=GN0}
C {lab_pin.sym} 3520 530 0 0 {name=l147 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3520 500 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {to VDD while TC0 is 0: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 3590 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 500 0 0 {name=MPPH0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 470 0 0 {name=l149 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 4180 500 0 0 {name=l150 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 4220 530 0 0 {name=l151 sig_type=std_logic lab=H0}
C {lab_pin.sym} 4220 500 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {to VDD while TC0 is 0: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 4290 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 500 0 0 {name=MNGH0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 470 0 0 {name=l153 sig_type=std_logic lab=H0}
C {lab_pin.sym} 4880 500 0 0 {name=l154 sig_type=std_logic lab=GP0}
C {lab_pin.sym} 4920 530 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 500 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {to VDD while TC0 is 0: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 4990 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MH0 l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l158 sig_type=std_logic lab=H0}
C {lab_pin.sym} 20 1030 0 0 {name=l159 sig_type=std_logic lab=X0}
C {lab_pin.sym} 20 1000 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {steering cascode, as MS0: the group's
current goes to VDD while TC0 is 0} 90 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MU0 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l161 sig_type=std_logic lab=X0}
C {lab_pin.sym} 680 1000 0 0 {name=l162 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 720 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {1 unit(s) of 12u/0.5u at 143 uA: L 0.5u and a
low overdrive, saturated at 0.25 V} 790 1040 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1000 0 0 {name=xi1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1360 1000 0 0 {name=l165 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 1440 1000 0 0 {name=l166 sig_type=std_logic lab=GN1}
T {kit inverter: TC1 inverted, at CMOS levels} 1490 1040 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2100 1000 0 0 {name=xb1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2060 1000 0 0 {name=l167 sig_type=std_logic lab=TC1}
C {lab_pin.sym} 2140 1000 0 0 {name=l168 sig_type=std_logic lab=GP1}
T {kit buffer: TC1, at CMOS levels} 2190 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=MNPG1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 970 0 0 {name=l169 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2780 1000 0 0 {name=l170 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 2820 1030 0 0 {name=l171 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2820 1000 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {to TAIL while TC1 is 1: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 2890 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1000 0 0 {name=MPPG1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 0 {name=l173 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3480 1000 0 0 {name=l174 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 3520 1030 0 0 {name=l175 sig_type=std_logic lab=G1}
C {lab_pin.sym} 3520 1000 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {to TAIL while TC1 is 1: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 3590 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1000 0 0 {name=MNGG1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 0 {name=l177 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4180 1000 0 0 {name=l178 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 4220 1030 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 1000 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {to TAIL while TC1 is 1: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 4290 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1000 0 0 {name=MS1 l=0.3u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 970 0 0 {name=l181 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 4880 1000 0 0 {name=l182 sig_type=std_logic lab=G1}
C {lab_pin.sym} 4920 1030 0 0 {name=l183 sig_type=std_logic lab=X1}
C {lab_pin.sym} 4920 1000 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {switch and cascode, 2 x 12u/0.3u: L 0.3u for
its output resistance; the unit current holds
within about 1% down to TAIL = 0.45 V} 4990 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNPH1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l185 sig_type=std_logic lab=H1}
C {lab_pin.sym} -20 1500 0 0 {name=l186 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 20 1530 0 0 {name=l187 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 1500 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {to VDD while TC1 is 0: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 90 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MPPH1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l189 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 680 1500 0 0 {name=l190 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 720 1530 0 0 {name=l191 sig_type=std_logic lab=H1}
C {lab_pin.sym} 720 1500 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {to VDD while TC1 is 0: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 790 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MNGH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l193 sig_type=std_logic lab=H1}
C {lab_pin.sym} 1380 1500 0 0 {name=l194 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1420 1530 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1500 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {to VDD while TC1 is 0: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 1490 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MH1 l=0.3u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1500 0 0 {name=l198 sig_type=std_logic lab=H1}
C {lab_pin.sym} 2120 1530 0 0 {name=l199 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2120 1500 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {steering cascode, as MS1: the group's
current goes to VDD while TC1 is 0} 2190 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MU1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l201 sig_type=std_logic lab=X1}
C {lab_pin.sym} 2780 1500 0 0 {name=l202 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2820 1530 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1500 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {2 unit(s) of 12u/0.5u at 143 uA: L 0.5u and a
low overdrive, saturated at 0.25 V} 2890 1540 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3500 1500 0 0 {name=xi2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 3460 1500 0 0 {name=l205 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 3540 1500 0 0 {name=l206 sig_type=std_logic lab=GN2}
T {kit inverter: TC2 inverted, at CMOS levels} 3590 1540 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 4200 1500 0 0 {name=xb2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 4160 1500 0 0 {name=l207 sig_type=std_logic lab=TC2}
C {lab_pin.sym} 4240 1500 0 0 {name=l208 sig_type=std_logic lab=GP2}
T {kit buffer: TC2, at CMOS levels} 4290 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1500 0 0 {name=MNPG2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1470 0 0 {name=l209 sig_type=std_logic lab=G2}
C {lab_pin.sym} 4880 1500 0 0 {name=l210 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 4920 1530 0 0 {name=l211 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 4920 1500 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {to TAIL while TC2 is 1: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 4990 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPPG2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l213 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -20 2000 0 0 {name=l214 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 20 2030 0 0 {name=l215 sig_type=std_logic lab=G2}
C {lab_pin.sym} 20 2000 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {to TAIL while TC2 is 1: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 90 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MNGG2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 0 {name=l217 sig_type=std_logic lab=G2}
C {lab_pin.sym} 680 2000 0 0 {name=l218 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 720 2030 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2000 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {to TAIL while TC2 is 1: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 790 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2000 0 0 {name=MS2 l=0.3u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1970 0 0 {name=l221 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1380 2000 0 0 {name=l222 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1420 2030 0 0 {name=l223 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1420 2000 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {switch and cascode, 4 x 12u/0.3u: L 0.3u for
its output resistance; the unit current holds
within about 1% down to TAIL = 0.45 V} 1490 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=MNPH2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 0 {name=l225 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2080 2000 0 0 {name=l226 sig_type=std_logic lab=GN2}
C {lab_pin.sym} 2120 2030 0 0 {name=l227 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2120 2000 0 0 {name=l228 sig_type=std_logic lab=VSS}
T {to VDD while TC2 is 0: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 2190 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2000 0 0 {name=MPPH2 l=0.13u w=6.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 0 {name=l229 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2780 2000 0 0 {name=l230 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 2820 2030 0 0 {name=l231 sig_type=std_logic lab=H2}
C {lab_pin.sym} 2820 2000 0 0 {name=l232 sig_type=std_logic lab=VDD}
T {to VDD while TC2 is 0: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 2890 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2000 0 0 {name=MNGH2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1970 0 0 {name=l233 sig_type=std_logic lab=H2}
C {lab_pin.sym} 3480 2000 0 0 {name=l234 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 3520 2030 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 2000 0 0 {name=l236 sig_type=std_logic lab=VSS}
T {to VDD while TC2 is 0: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 3590 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2000 0 0 {name=MH2 l=0.3u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 1970 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 2000 0 0 {name=l238 sig_type=std_logic lab=H2}
C {lab_pin.sym} 4220 2030 0 0 {name=l239 sig_type=std_logic lab=X2}
C {lab_pin.sym} 4220 2000 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {steering cascode, as MS2: the group's
current goes to VDD while TC2 is 0} 4290 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 2000 0 0 {name=MU2 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1970 0 0 {name=l241 sig_type=std_logic lab=X2}
C {lab_pin.sym} 4880 2000 0 0 {name=l242 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4920 2030 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 2000 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {4 unit(s) of 12u/0.5u at 143 uA: L 0.5u and a
low overdrive, saturated at 0.25 V} 4990 2040 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2500 0 0 {name=xi3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 2500 0 0 {name=l245 sig_type=std_logic lab=TC3}
C {lab_pin.sym} 40 2500 0 0 {name=l246 sig_type=std_logic lab=GN3}
T {kit inverter: TC3 inverted, at CMOS levels} 90 2540 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 2500 0 0 {name=xb3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 660 2500 0 0 {name=l247 sig_type=std_logic lab=TC3}
C {lab_pin.sym} 740 2500 0 0 {name=l248 sig_type=std_logic lab=GP3}
T {kit buffer: TC3, at CMOS levels} 790 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2500 0 0 {name=MNPG3 l=0.13u w=12.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 0 {name=l249 sig_type=std_logic lab=G3}
C {lab_pin.sym} 1380 2500 0 0 {name=l250 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 1420 2530 0 0 {name=l251 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1420 2500 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {to TAIL while TC3 is 1: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 1490 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2500 0 0 {name=MPPG3 l=0.13u w=12.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 0 {name=l253 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2080 2500 0 0 {name=l254 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 2120 2530 0 0 {name=l255 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2120 2500 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {to TAIL while TC3 is 1: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 2190 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2500 0 0 {name=MNGG3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2470 0 0 {name=l257 sig_type=std_logic lab=G3}
C {lab_pin.sym} 2780 2500 0 0 {name=l258 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 2820 2530 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 2500 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {to TAIL while TC3 is 1: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 2890 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 2500 0 0 {name=MS3 l=0.3u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2470 0 0 {name=l261 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3480 2500 0 0 {name=l262 sig_type=std_logic lab=G3}
C {lab_pin.sym} 3520 2530 0 0 {name=l263 sig_type=std_logic lab=X3}
C {lab_pin.sym} 3520 2500 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {switch and cascode, 8 x 12u/0.3u: L 0.3u for
its output resistance; the unit current holds
within about 1% down to TAIL = 0.45 V} 3590 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 2500 0 0 {name=MNPH3 l=0.13u w=12.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 2470 0 0 {name=l265 sig_type=std_logic lab=H3}
C {lab_pin.sym} 4180 2500 0 0 {name=l266 sig_type=std_logic lab=GN3}
C {lab_pin.sym} 4220 2530 0 0 {name=l267 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 4220 2500 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {to VDD while TC3 is 0: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 4290 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 2500 0 0 {name=MPPH3 l=0.13u w=12.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 2470 0 0 {name=l269 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 4880 2500 0 0 {name=l270 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 4920 2530 0 0 {name=l271 sig_type=std_logic lab=H3}
C {lab_pin.sym} 4920 2500 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {to VDD while TC3 is 0: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 4990 2540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MNGH3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l273 sig_type=std_logic lab=H3}
C {lab_pin.sym} -20 3000 0 0 {name=l274 sig_type=std_logic lab=GP3}
C {lab_pin.sym} 20 3030 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 3000 0 0 {name=l276 sig_type=std_logic lab=VSS}
T {to VDD while TC3 is 0: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 90 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3000 0 0 {name=MH3 l=0.3u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2970 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 3000 0 0 {name=l278 sig_type=std_logic lab=H3}
C {lab_pin.sym} 720 3030 0 0 {name=l279 sig_type=std_logic lab=X3}
C {lab_pin.sym} 720 3000 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {steering cascode, as MS3: the group's
current goes to VDD while TC3 is 0} 790 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3000 0 0 {name=MU3 l=0.5u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2970 0 0 {name=l281 sig_type=std_logic lab=X3}
C {lab_pin.sym} 1380 3000 0 0 {name=l282 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1420 3030 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 3000 0 0 {name=l284 sig_type=std_logic lab=VSS}
T {8 unit(s) of 12u/0.5u at 143 uA: L 0.5u and a
low overdrive, saturated at 0.25 V} 1490 3040 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 3000 0 0 {name=xi4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2060 3000 0 0 {name=l285 sig_type=std_logic lab=TC4}
C {lab_pin.sym} 2140 3000 0 0 {name=l286 sig_type=std_logic lab=GN4}
T {kit inverter: TC4 inverted, at CMOS levels} 2190 3040 0 0 0.18 0.18 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2800 3000 0 0 {name=xb4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2760 3000 0 0 {name=l287 sig_type=std_logic lab=TC4}
C {lab_pin.sym} 2840 3000 0 0 {name=l288 sig_type=std_logic lab=GP4}
T {kit buffer: TC4, at CMOS levels} 2890 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3000 0 0 {name=MNPG4 l=0.13u w=24.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2970 0 0 {name=l289 sig_type=std_logic lab=G4}
C {lab_pin.sym} 3480 3000 0 0 {name=l290 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 3520 3030 0 0 {name=l291 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3520 3000 0 0 {name=l292 sig_type=std_logic lab=VSS}
T {to TAIL while TC4 is 1: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 3590 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 3000 0 0 {name=MPPG4 l=0.13u w=24.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 2970 0 0 {name=l293 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 4180 3000 0 0 {name=l294 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 4220 3030 0 0 {name=l295 sig_type=std_logic lab=G4}
C {lab_pin.sym} 4220 3000 0 0 {name=l296 sig_type=std_logic lab=VDD}
T {to TAIL while TC4 is 1: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 4290 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 3000 0 0 {name=MNGG4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 2970 0 0 {name=l297 sig_type=std_logic lab=G4}
C {lab_pin.sym} 4880 3000 0 0 {name=l298 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 4920 3030 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 3000 0 0 {name=l300 sig_type=std_logic lab=VSS}
T {to TAIL while TC4 is 1: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 4990 3040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3500 0 0 {name=MS4 l=0.3u w=192u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l301 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 3500 0 0 {name=l302 sig_type=std_logic lab=G4}
C {lab_pin.sym} 20 3530 0 0 {name=l303 sig_type=std_logic lab=X4}
C {lab_pin.sym} 20 3500 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {switch and cascode, 16 x 12u/0.3u: L 0.3u for
its output resistance; the unit current holds
within about 1% down to TAIL = 0.45 V} 90 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3500 0 0 {name=MNPH4 l=0.13u w=24.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3470 0 0 {name=l305 sig_type=std_logic lab=H4}
C {lab_pin.sym} 680 3500 0 0 {name=l306 sig_type=std_logic lab=GN4}
C {lab_pin.sym} 720 3530 0 0 {name=l307 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 720 3500 0 0 {name=l308 sig_type=std_logic lab=VSS}
T {to VDD while TC4 is 0: pass gate from VBC, NMOS half; its gate at
VDD pulls the cascode gate up fast from VSS} 790 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3500 0 0 {name=MPPH4 l=0.13u w=24.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3470 0 0 {name=l309 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1380 3500 0 0 {name=l310 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 1420 3530 0 0 {name=l311 sig_type=std_logic lab=H4}
C {lab_pin.sym} 1420 3500 0 0 {name=l312 sig_type=std_logic lab=VDD}
T {to VDD while TC4 is 0: pass gate from VBC, PMOS half: finishes
the rise to VBC, where the NMOS half is weak} 1490 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3500 0 0 {name=MNGH4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3470 0 0 {name=l313 sig_type=std_logic lab=H4}
C {lab_pin.sym} 2080 3500 0 0 {name=l314 sig_type=std_logic lab=GP4}
C {lab_pin.sym} 2120 3530 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 3500 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {to VDD while TC4 is 0: pull-down, weaker than the pass gate, so
the other cascode is on before this one is off} 2190 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3500 0 0 {name=MH4 l=0.3u w=192u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3470 0 0 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 3500 0 0 {name=l318 sig_type=std_logic lab=H4}
C {lab_pin.sym} 2820 3530 0 0 {name=l319 sig_type=std_logic lab=X4}
C {lab_pin.sym} 2820 3500 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {steering cascode, as MS4: the group's
current goes to VDD while TC4 is 0} 2890 3540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 3500 0 0 {name=MU4 l=0.5u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 3470 0 0 {name=l321 sig_type=std_logic lab=X4}
C {lab_pin.sym} 3480 3500 0 0 {name=l322 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3520 3530 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 3500 0 0 {name=l324 sig_type=std_logic lab=VSS}
T {16 unit(s) of 12u/0.5u at 143 uA: L 0.5u and a
low overdrive, saturated at 0.25 V} 3590 3540 0 0 0.18 0.18 {}
