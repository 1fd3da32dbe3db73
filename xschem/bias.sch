v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: IBIAS (PTAT, 100 uA at 27 C, pushed in from outside) into a self-cascoded NMOS diode (MN0 under
MN0U, both gates on IBIAS), so every copy's lower device sits at the same small drain voltage as the
diode's whatever the supply. Tail line: a x5 self-cascoded NMOS copy (500 uA) into a self-cascoded PMOS
diode (MP0T over MP0U, gates on PG), copied x6 into the VBT diode (3 mA, 21 tail units) and x8/7 into
the VBC branch (8 units' current through R into a 8-unit diode: VBC = VBT + 0.4 V, the tail cascodes'
gate level). Buffer line VBB: a plain copy, gated by EN. Detector bleed VBD and switch_bias's VBS: a
third copy that EN does not gate, so the detector's reference loop and VGON are settled before EN
rises. The tail line's reference (the x5 copy and its PMOS diode, 0.6 mA with IBIAS) runs with EN low
too, and so does VBC (1.1 mA): at EN only VBT comes up, within about 1 ns. EN low opens VBT's copy's
source switch and pulls VBT and VBB to VSS, which stops the tail (no unit conducts with VBT at VSS).} -600 -700 0 0 0.3 0.3 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=EN}
C {opin.sym} -600 -360 0 0 {name=p3 lab=VBT}
C {opin.sym} -600 -340 0 0 {name=p4 lab=VBC}
C {opin.sym} -600 -320 0 0 {name=p5 lab=VBB}
C {opin.sym} -600 -300 0 0 {name=p6 lab=VBD}
C {opin.sym} -600 -280 0 0 {name=p7 lab=VBS}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=VDD}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 0 0 0 {name=xi VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l101 sig_type=std_logic lab=EN}
C {lab_pin.sym} 40 0 0 0 {name=l102 sig_type=std_logic lab=ENB}
T {inv_16: ENB drives the copies' EN switches
(1.7 mm of PMOS gate) and the pull-downs
within about 0.2 ns} 90 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN0U l=0.25u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l103 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 680 0 0 0 {name=l104 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 30 0 0 {name=l105 sig_type=std_logic lab=N0}
C {lab_pin.sym} 720 0 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {self-cascode top of the IBIAS diode: 4x the
W/L of MN0, so MN0 sits at about 0.25 V} 790 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN0 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l107 sig_type=std_logic lab=N0}
C {lab_pin.sym} 1380 0 0 0 {name=l108 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1420 30 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {IBIAS diode, 2 x 4u/1u: L 1u for the copies'
match; every copy's lower device sits at N0's level} 1490 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNTU l=0.25u w=160u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l111 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2080 0 0 0 {name=l112 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 30 0 0 {name=l113 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2120 0 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {self-cascode top of the tail copy (5 x MN0U)} 2190 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNT l=1u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l115 sig_type=std_logic lab=NT}
C {lab_pin.sym} 2780 0 0 0 {name=l116 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2820 30 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {tail copy, 5 x MN0: 500 uA into the PG diode} 2890 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MSP0 l=0.13u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 30 0 0 {name=l121 sig_type=std_logic lab=S0}
C {lab_pin.sym} 3520 0 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {always on: matches the copies' EN switches, so
the diode and its copies see the same drop} 3590 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MP0T l=0.5u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l123 sig_type=std_logic lab=S0}
C {lab_pin.sym} 4180 0 0 0 {name=l124 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4220 30 0 0 {name=l125 sig_type=std_logic lab=P0}
C {lab_pin.sym} 4220 0 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {PMOS diode, upper: L 0.5u, 500 uA. The tail line's
reference runs with EN low too (0.6 mA), so at EN
only VBT and VBC have to come up} 4290 40 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 0 0 0 {name=MP0U l=0.25u w=160u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -30 0 0 {name=l127 sig_type=std_logic lab=P0}
C {lab_pin.sym} 4880 0 0 0 {name=l128 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4920 30 0 0 {name=l129 sig_type=std_logic lab=PG}
C {lab_pin.sym} 4920 0 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {self-cascode lower of the PMOS diode: 4x the
W/L of MP0T, so P0 sits about 0.15 V below VDD} 4990 40 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CPG model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 530 0 0 {name=l132 sig_type=std_logic lab=PG}
T {PG held to VDD, about 5 pF: when EN closes the
copies' source switches, their gate charge would
lift PG and starve VBT and VBC for several ns} 90 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MSPT l=0.13u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 500 0 0 {name=l134 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 720 530 0 0 {name=l135 sig_type=std_logic lab=ST}
C {lab_pin.sym} 720 500 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {EN switch of the VBT copy, x6 of MSP0} 790 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPT l=0.5u w=480u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l137 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1380 500 0 0 {name=l138 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1420 530 0 0 {name=l139 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1420 500 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {x6 copy of MP0T: 3 mA into the VBT diode} 1490 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=MPTU l=0.25u w=960u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l141 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2080 500 0 0 {name=l142 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2120 530 0 0 {name=l143 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2120 500 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {x6 copy of MP0U: PT sits at P0's level, so
the copy holds over the supply} 2190 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MDT l=0.5u w=252u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 0 {name=l145 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2780 500 0 0 {name=l146 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2820 530 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 500 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {VBT diode: 21 tail units of 12u/0.5u (143 uA each
at 27 C); 3 mA keeps VBT stiff against the tail
steps' kicks on its 3 pF of unit gates} 2890 540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 3500 500 0 0 {name=CVBT model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 470 0 0 {name=l149 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3500 530 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {VBT decoupling, about 1.4 pF beside the units' 3 pF:
it takes a steering step's kick before the diode does} 3590 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 500 0 0 {name=MZT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 470 0 0 {name=l151 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 4180 500 0 0 {name=l152 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4220 530 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 500 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {EN low: VBT to VSS} 4290 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 500 0 0 {name=MSPC l=0.13u w=460u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 470 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4880 500 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 530 0 0 {name=l157 sig_type=std_logic lab=SC}
C {lab_pin.sym} 4920 500 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {always on, as MSP0: VBC runs with EN low, so at
EN only VBT (3 mA, 4.5 pF) has to come up} 4990 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPC l=0.5u w=182.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l159 sig_type=std_logic lab=SC}
C {lab_pin.sym} -20 1000 0 0 {name=l160 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1030 0 0 {name=l161 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 1000 0 0 {name=l162 sig_type=std_logic lab=VDD}
T {x8/7 copy of the tail line (8 units, 1.14 mA):
the VBC branch is stiff for the cascodes' gate
charge at a trim step} 90 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MPCU l=0.25u w=365.6u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l163 sig_type=std_logic lab=PC}
C {lab_pin.sym} 680 1000 0 0 {name=l164 sig_type=std_logic lab=PG}
C {lab_pin.sym} 720 1030 0 0 {name=l165 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 720 1000 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {self-cascode lower of MPC} 790 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=RC w=8u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l167 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1400 1030 0 0 {name=l168 sig_type=std_logic lab=YC}
T {rppd, 455 ohm: VBC = YC + 0.52 V at 27 C; the
units sit 0.2 to 0.3 V from VSS, the cascodes
keep about 0.1 V below TAIL's lowest level} 1490 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MDC l=0.5u w=96u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 0 {name=l169 sig_type=std_logic lab=YC}
C {lab_pin.sym} 2080 1000 0 0 {name=l170 sig_type=std_logic lab=YC}
C {lab_pin.sym} 2120 1030 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1000 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {8 tail units as a diode: YC follows VBT over
process and temperature} 2190 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1000 0 0 {name=CVBC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 970 0 0 {name=l173 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2800 1030 0 0 {name=l174 sig_type=std_logic lab=VSS}
T {VBC decoupling, about 2.4 pF: it takes a trim
step's cascode gate charge (about 0.3 pC), and
lets VBC come up within a few ns of EN} 2890 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1000 0 0 {name=MNS l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 970 0 0 {name=l175 sig_type=std_logic lab=XS}
C {lab_pin.sym} 3480 1000 0 0 {name=l176 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3520 1030 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 1000 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {buffer copy, as MN0: 100 uA} 3590 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1000 0 0 {name=MSWS l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 970 0 0 {name=l179 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 4180 1000 0 0 {name=l180 sig_type=std_logic lab=EN}
C {lab_pin.sym} 4220 1030 0 0 {name=l181 sig_type=std_logic lab=XS}
C {lab_pin.sym} 4220 1000 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {EN switch of the buffer copy} 4290 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1000 0 0 {name=MP0S l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 970 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4880 1000 0 0 {name=l184 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 4920 1030 0 0 {name=l185 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 4920 1000 0 0 {name=l186 sig_type=std_logic lab=VDD}
T {buffer line's PMOS diode, 100 uA} 4990 1040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPUS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l188 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 1530 0 0 {name=l189 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 20 1500 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {EN low: PGS to VDD} 90 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1500 0 0 {name=MPB l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l191 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 1500 0 0 {name=l192 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 720 1530 0 0 {name=l193 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 720 1500 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {x1 copy: 100 uA into the VBB diode} 790 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MDB l=0.25u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l195 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1380 1500 0 0 {name=l196 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 1420 1530 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1500 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {VBB diode (the buffer mirrors it)} 1490 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MZB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l199 sig_type=std_logic lab=VBB}
C {lab_pin.sym} 2080 1500 0 0 {name=l200 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2120 1530 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1500 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {EN low: VBB to VSS} 2190 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MNU l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 0 {name=l203 sig_type=std_logic lab=XU}
C {lab_pin.sym} 2780 1500 0 0 {name=l204 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2820 1530 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1500 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {ungated copy, as MN0: 100 uA whenever IBIAS flows} 2890 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1500 0 0 {name=MP0V l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 1500 0 0 {name=l208 sig_type=std_logic lab=XU}
C {lab_pin.sym} 3520 1530 0 0 {name=l209 sig_type=std_logic lab=XU}
C {lab_pin.sym} 3520 1500 0 0 {name=l210 sig_type=std_logic lab=VDD}
T {its PMOS diode, 100 uA} 3590 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1500 0 0 {name=MPD l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1470 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 1500 0 0 {name=l212 sig_type=std_logic lab=XU}
C {lab_pin.sym} 4220 1530 0 0 {name=l213 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 4220 1500 0 0 {name=l214 sig_type=std_logic lab=VDD}
T {x1/2 copy: 50 uA into the VBD diode} 4290 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1500 0 0 {name=MDD l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 1470 0 0 {name=l215 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 4880 1500 0 0 {name=l216 sig_type=std_logic lab=VBD}
C {lab_pin.sym} 4920 1530 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 1500 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {VBD diode (the detector's bleed mirrors it)} 4990 1540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPS l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l220 sig_type=std_logic lab=XU}
C {lab_pin.sym} 20 2030 0 0 {name=l221 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 20 2000 0 0 {name=l222 sig_type=std_logic lab=VDD}
T {x1 copy: 100 uA into the VBS diode} 90 2040 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2000 0 0 {name=MDS l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1970 0 0 {name=l223 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 680 2000 0 0 {name=l224 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 720 2030 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 2000 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {VBS diode, 4u/1u at 100 uA: switch_bias mirrors it
with units of the same size} 790 2040 0 0 0.18 0.18 {}
