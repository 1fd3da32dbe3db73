VGON's response to a word change: switch_array and switch_bias, bits 13..0 stripe terminals at VDD
* The word steps from 0b01111111111111 (bits 12..0 on) to 0b10000000000000 (bit 13 on only) at 2 ns and back at
* 12 ns, each W pin through 100 ohm with 50 ps edges; bit 13's turn-on puts its gate charge into VGON at 2 ns, bits
* 12..0 theirs at 12 ns. VBS: a w=4u l=1u diode fed by the bench PTAT current through 1 Meg; operating point first.
* Prints vgon_bump_mv (largest excursion from the settled level, either edge), vgon_recover_ns (the longer of the two
* times from an edge until VGON stays within 1 mV of its level before the next edge), the same per edge (_on13 at 2 ns,
* _on12_0 at 12 ns), vgon_area_mvns (the larger integral of the excursion over an edge's 10 ns, the phase kick's
* measure) and sw_edge_ps (the slowest 10-90% gate edge of any bit, either way; turn-on edges taken over VGON).
vdd vdd 0 {vdd}
bib vdd vbs I = 100u*(temper+273.15)/300.15
rib vdd vbs 1meg
xbd vbs vbs 0 0 sg13_lv_nmos w=4u l=1u ng=1
xsb vbs vgon vdd 0 switch_bias
vw0 ws0 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw0 ws0 w0 100
vw1 ws1 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw1 ws1 w1 100
vw2 ws2 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw2 ws2 w2 100
vw3 ws3 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw3 ws3 w3 100
vw4 ws4 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw4 ws4 w4 100
vw5 ws5 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw5 ws5 w5 100
vw6 ws6 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw6 ws6 w6 100
vw7 ws7 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw7 ws7 w7 100
vw8 ws8 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw8 ws8 w8 100
vw9 ws9 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw9 ws9 w9 100
vw10 ws10 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw10 ws10 w10 100
vw11 ws11 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw11 ws11 w11 100
vw12 ws12 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 12n 0 12.05n {vdd})
rw12 ws12 w12 100
vw13 ws13 0 pwl(0 0 2n 0 2.05n {vdd} 12n {vdd} 12.05n 0)
rw13 ws13 w13 100
xs w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vgon vdd 0 switch_array
.control
set num_threads=1
save v(vgon) v(vdd) v(xs.g0) v(xs.g1) v(xs.g2) v(xs.g3) v(xs.g4) v(xs.g5) v(xs.g6) v(xs.g7) v(xs.g8) v(xs.g9) v(xs.g10) v(xs.g11) v(xs.g12) v(xs.g13)
tran 2p 22n 0 2p
let vv = v(vdd)[0]
let v0 = -1
let v1 = -1
let v2 = -1
meas tran v0 avg v(vgon) from=1.5n to=2n
meas tran v1 avg v(vgon) from=11.5n to=12n
meas tran v2 avg v(vgon) from=21.5n to=22n
if (v0 lt 0) or (v1 lt 0) or (v2 lt 0)
  echo "vgon_bump_tb: no VGON level"
  quit 1
end
* edge 1 (bit 13 turns on) from 2 to 12 ns, edge 2 (bits 12..0 turn on) from 12 to 22 ns
let e1 = (time ge 2n) and (time lt 12n)
let e2 = (time ge 12n) and (time lt 22n)
let b1 = vecmax(abs(v(vgon) - v0)*e1)*1e3
let b2 = vecmax(abs(v(vgon) - v1)*e2)*1e3
let r1 = (vecmax((abs(v(vgon) - v1) gt 1m)*e1*time) - 2n)*1e9
let r2 = (vecmax((abs(v(vgon) - v2) gt 1m)*e2*time) - 12n)*1e9
let d1 = (v(vgon) - v0)*e1
let d2 = (v(vgon) - v1)*e2
let a1 = -1
let a2 = -1
meas tran a1 integ d1 from=2n to=12n
meas tran a2 integ d2 from=12n to=22n
let a1 = a1*1e12
let a2 = a2*1e12
let bump = b1
if b2 gt b1
  let bump = b2
end
let rec = r1
if r2 gt r1
  let rec = r2
end
let area = a1
if a2 gt a1
  let area = a2
end
echo "vgon_v = $&v0"
echo "vgon_bump_on13_mv = $&b1"
echo "vgon_bump_on12_0_mv = $&b2"
echo "vgon_recover_on13_ns = $&r1"
echo "vgon_recover_on12_0_ns = $&r2"
echo "vgon_bump_mv = $&bump"
echo "vgon_recover_ns = $&rec"
echo "vgon_area_mvns = $&area"
* gate edges, 10-90% of VDD - VGON: falling (turn-on) edges on the gate's voltage over VGON, so that VGON's own bump
* (printed above) is not counted twice; rising (turn-off) edges on the gate's voltage
let hi = 0.9*(vv - v0)
let lo = 0.1*(vv - v0)
let rhi = v0 + 0.9*(vv - v0)
let rlo = v0 + 0.1*(vv - v0)
let emax = 0
let vgs_g0 = v(xs.g0) - v(vgon)
let vgs_g1 = v(xs.g1) - v(vgon)
let vgs_g2 = v(xs.g2) - v(vgon)
let vgs_g3 = v(xs.g3) - v(vgon)
let vgs_g4 = v(xs.g4) - v(vgon)
let vgs_g5 = v(xs.g5) - v(vgon)
let vgs_g6 = v(xs.g6) - v(vgon)
let vgs_g7 = v(xs.g7) - v(vgon)
let vgs_g8 = v(xs.g8) - v(vgon)
let vgs_g9 = v(xs.g9) - v(vgon)
let vgs_g10 = v(xs.g10) - v(vgon)
let vgs_g11 = v(xs.g11) - v(vgon)
let vgs_g12 = v(xs.g12) - v(vgon)
let vgs_g13 = v(xs.g13) - v(vgon)
let ta0 = -1
let tb0 = -1
meas tran ta0 when vgs_g0=$&hi fall=1
meas tran tb0 when vgs_g0=$&lo fall=1
if (ta0 lt 0) or (tb0 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 0"
  quit 1
end
let e = (tb0 - ta0)*1e12
if e gt emax
  let emax = e
end
let ta1 = -1
let tb1 = -1
meas tran ta1 when v(xs.g0)=$&rlo rise=1
meas tran tb1 when v(xs.g0)=$&rhi rise=1
if (ta1 lt 0) or (tb1 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 0"
  quit 1
end
let e = (tb1 - ta1)*1e12
if e gt emax
  let emax = e
end
let ta2 = -1
let tb2 = -1
meas tran ta2 when vgs_g1=$&hi fall=1
meas tran tb2 when vgs_g1=$&lo fall=1
if (ta2 lt 0) or (tb2 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 1"
  quit 1
end
let e = (tb2 - ta2)*1e12
if e gt emax
  let emax = e
end
let ta3 = -1
let tb3 = -1
meas tran ta3 when v(xs.g1)=$&rlo rise=1
meas tran tb3 when v(xs.g1)=$&rhi rise=1
if (ta3 lt 0) or (tb3 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 1"
  quit 1
end
let e = (tb3 - ta3)*1e12
if e gt emax
  let emax = e
end
let ta4 = -1
let tb4 = -1
meas tran ta4 when vgs_g2=$&hi fall=1
meas tran tb4 when vgs_g2=$&lo fall=1
if (ta4 lt 0) or (tb4 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 2"
  quit 1
end
let e = (tb4 - ta4)*1e12
if e gt emax
  let emax = e
end
let ta5 = -1
let tb5 = -1
meas tran ta5 when v(xs.g2)=$&rlo rise=1
meas tran tb5 when v(xs.g2)=$&rhi rise=1
if (ta5 lt 0) or (tb5 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 2"
  quit 1
end
let e = (tb5 - ta5)*1e12
if e gt emax
  let emax = e
end
let ta6 = -1
let tb6 = -1
meas tran ta6 when vgs_g3=$&hi fall=1
meas tran tb6 when vgs_g3=$&lo fall=1
if (ta6 lt 0) or (tb6 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 3"
  quit 1
end
let e = (tb6 - ta6)*1e12
if e gt emax
  let emax = e
end
let ta7 = -1
let tb7 = -1
meas tran ta7 when v(xs.g3)=$&rlo rise=1
meas tran tb7 when v(xs.g3)=$&rhi rise=1
if (ta7 lt 0) or (tb7 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 3"
  quit 1
end
let e = (tb7 - ta7)*1e12
if e gt emax
  let emax = e
end
let ta8 = -1
let tb8 = -1
meas tran ta8 when vgs_g4=$&hi fall=1
meas tran tb8 when vgs_g4=$&lo fall=1
if (ta8 lt 0) or (tb8 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 4"
  quit 1
end
let e = (tb8 - ta8)*1e12
if e gt emax
  let emax = e
end
let ta9 = -1
let tb9 = -1
meas tran ta9 when v(xs.g4)=$&rlo rise=1
meas tran tb9 when v(xs.g4)=$&rhi rise=1
if (ta9 lt 0) or (tb9 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 4"
  quit 1
end
let e = (tb9 - ta9)*1e12
if e gt emax
  let emax = e
end
let ta10 = -1
let tb10 = -1
meas tran ta10 when vgs_g5=$&hi fall=1
meas tran tb10 when vgs_g5=$&lo fall=1
if (ta10 lt 0) or (tb10 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 5"
  quit 1
end
let e = (tb10 - ta10)*1e12
if e gt emax
  let emax = e
end
let ta11 = -1
let tb11 = -1
meas tran ta11 when v(xs.g5)=$&rlo rise=1
meas tran tb11 when v(xs.g5)=$&rhi rise=1
if (ta11 lt 0) or (tb11 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 5"
  quit 1
end
let e = (tb11 - ta11)*1e12
if e gt emax
  let emax = e
end
let ta12 = -1
let tb12 = -1
meas tran ta12 when vgs_g6=$&hi fall=1
meas tran tb12 when vgs_g6=$&lo fall=1
if (ta12 lt 0) or (tb12 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 6"
  quit 1
end
let e = (tb12 - ta12)*1e12
if e gt emax
  let emax = e
end
let ta13 = -1
let tb13 = -1
meas tran ta13 when v(xs.g6)=$&rlo rise=1
meas tran tb13 when v(xs.g6)=$&rhi rise=1
if (ta13 lt 0) or (tb13 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 6"
  quit 1
end
let e = (tb13 - ta13)*1e12
if e gt emax
  let emax = e
end
let ta14 = -1
let tb14 = -1
meas tran ta14 when vgs_g7=$&hi fall=1
meas tran tb14 when vgs_g7=$&lo fall=1
if (ta14 lt 0) or (tb14 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 7"
  quit 1
end
let e = (tb14 - ta14)*1e12
if e gt emax
  let emax = e
end
let ta15 = -1
let tb15 = -1
meas tran ta15 when v(xs.g7)=$&rlo rise=1
meas tran tb15 when v(xs.g7)=$&rhi rise=1
if (ta15 lt 0) or (tb15 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 7"
  quit 1
end
let e = (tb15 - ta15)*1e12
if e gt emax
  let emax = e
end
let ta16 = -1
let tb16 = -1
meas tran ta16 when vgs_g8=$&hi fall=1
meas tran tb16 when vgs_g8=$&lo fall=1
if (ta16 lt 0) or (tb16 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 8"
  quit 1
end
let e = (tb16 - ta16)*1e12
if e gt emax
  let emax = e
end
let ta17 = -1
let tb17 = -1
meas tran ta17 when v(xs.g8)=$&rlo rise=1
meas tran tb17 when v(xs.g8)=$&rhi rise=1
if (ta17 lt 0) or (tb17 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 8"
  quit 1
end
let e = (tb17 - ta17)*1e12
if e gt emax
  let emax = e
end
let ta18 = -1
let tb18 = -1
meas tran ta18 when vgs_g9=$&hi fall=1
meas tran tb18 when vgs_g9=$&lo fall=1
if (ta18 lt 0) or (tb18 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 9"
  quit 1
end
let e = (tb18 - ta18)*1e12
if e gt emax
  let emax = e
end
let ta19 = -1
let tb19 = -1
meas tran ta19 when v(xs.g9)=$&rlo rise=1
meas tran tb19 when v(xs.g9)=$&rhi rise=1
if (ta19 lt 0) or (tb19 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 9"
  quit 1
end
let e = (tb19 - ta19)*1e12
if e gt emax
  let emax = e
end
let ta20 = -1
let tb20 = -1
meas tran ta20 when vgs_g10=$&hi fall=1
meas tran tb20 when vgs_g10=$&lo fall=1
if (ta20 lt 0) or (tb20 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 10"
  quit 1
end
let e = (tb20 - ta20)*1e12
if e gt emax
  let emax = e
end
let ta21 = -1
let tb21 = -1
meas tran ta21 when v(xs.g10)=$&rlo rise=1
meas tran tb21 when v(xs.g10)=$&rhi rise=1
if (ta21 lt 0) or (tb21 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 10"
  quit 1
end
let e = (tb21 - ta21)*1e12
if e gt emax
  let emax = e
end
let ta22 = -1
let tb22 = -1
meas tran ta22 when vgs_g11=$&hi fall=1
meas tran tb22 when vgs_g11=$&lo fall=1
if (ta22 lt 0) or (tb22 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 11"
  quit 1
end
let e = (tb22 - ta22)*1e12
if e gt emax
  let emax = e
end
let ta23 = -1
let tb23 = -1
meas tran ta23 when v(xs.g11)=$&rlo rise=1
meas tran tb23 when v(xs.g11)=$&rhi rise=1
if (ta23 lt 0) or (tb23 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 11"
  quit 1
end
let e = (tb23 - ta23)*1e12
if e gt emax
  let emax = e
end
let ta24 = -1
let tb24 = -1
meas tran ta24 when vgs_g12=$&hi fall=1
meas tran tb24 when vgs_g12=$&lo fall=1
if (ta24 lt 0) or (tb24 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 12"
  quit 1
end
let e = (tb24 - ta24)*1e12
if e gt emax
  let emax = e
end
let ta25 = -1
let tb25 = -1
meas tran ta25 when v(xs.g12)=$&rlo rise=1
meas tran tb25 when v(xs.g12)=$&rhi rise=1
if (ta25 lt 0) or (tb25 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 12"
  quit 1
end
let e = (tb25 - ta25)*1e12
if e gt emax
  let emax = e
end
let ta26 = -1
let tb26 = -1
meas tran ta26 when vgs_g13=$&hi fall=1
meas tran tb26 when vgs_g13=$&lo fall=1
if (ta26 lt 0) or (tb26 lt 0)
  echo "vgon_bump_tb: no fall edge on bit 13"
  quit 1
end
let e = (tb26 - ta26)*1e12
if e gt emax
  let emax = e
end
let ta27 = -1
let tb27 = -1
meas tran ta27 when v(xs.g13)=$&rlo rise=1
meas tran tb27 when v(xs.g13)=$&rhi rise=1
if (ta27 lt 0) or (tb27 lt 0)
  echo "vgon_bump_tb: no rise edge on bit 13"
  quit 1
end
let e = (tb27 - ta27)*1e12
if e gt emax
  let emax = e
end
echo "sw_edge_ps = $&emax"
.endc
.end
