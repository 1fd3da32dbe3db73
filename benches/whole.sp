whole: pestrip with the fused trim code, start-up and four words at the corner
* Run by the command bench pestrip.whole_bench after the trim (benches/trim.sp), with the larger
* of the two FOUND codes as TRIM_WORD (c4..c0), at the corner's own supply and temperature.
* TRIM_REQ low.  An operating point with EN low (no .ic on P or N), EN rising at 2 ns with a charge
* of C_tank x 1 mV across P-N at its 50% point (benches/pestrip_tb.spice).  The command sets the
* words: wd1 the end word of lower R_p at the corner (it swings less at the fused code), so the run
* starts up there, measured 22..30 ns (start-up takes up to about 18 ns from EN at the slow
* corners); then, each after 5 ns to settle from the word change, the other end word (wd2) 35..41 ns
* and the in-band words of lowest and of highest R_p (wd3, wd4) 46..52 and 57..63 ns; all four from
* the stripe solve at the corner.  v(P)-v(N), v(OUTP)-v(OUTN) and the supply current from 0 go to
* whole.txt for pestrip.whole_bench (start-up, swings, frequencies, cover margin, power).
.include $ROOT/benches/pestrip_tb.spice
.func wbit(w, k) = floor(w / 2^k) - 2 * floor(w / 2^(k + 1))
VREQ REQS 0 0
VWS0 WS0 0 pwl(0 {wbit(wd1,0)*vdd} 30n {wbit(wd1,0)*vdd} 30.05n {wbit(wd2,0)*vdd} 41n {wbit(wd2,0)*vdd} 41.05n {wbit(wd3,0)*vdd} 52n {wbit(wd3,0)*vdd} 52.05n {wbit(wd4,0)*vdd})
VWS1 WS1 0 pwl(0 {wbit(wd1,1)*vdd} 30n {wbit(wd1,1)*vdd} 30.05n {wbit(wd2,1)*vdd} 41n {wbit(wd2,1)*vdd} 41.05n {wbit(wd3,1)*vdd} 52n {wbit(wd3,1)*vdd} 52.05n {wbit(wd4,1)*vdd})
VWS2 WS2 0 pwl(0 {wbit(wd1,2)*vdd} 30n {wbit(wd1,2)*vdd} 30.05n {wbit(wd2,2)*vdd} 41n {wbit(wd2,2)*vdd} 41.05n {wbit(wd3,2)*vdd} 52n {wbit(wd3,2)*vdd} 52.05n {wbit(wd4,2)*vdd})
VWS3 WS3 0 pwl(0 {wbit(wd1,3)*vdd} 30n {wbit(wd1,3)*vdd} 30.05n {wbit(wd2,3)*vdd} 41n {wbit(wd2,3)*vdd} 41.05n {wbit(wd3,3)*vdd} 52n {wbit(wd3,3)*vdd} 52.05n {wbit(wd4,3)*vdd})
VWS4 WS4 0 pwl(0 {wbit(wd1,4)*vdd} 30n {wbit(wd1,4)*vdd} 30.05n {wbit(wd2,4)*vdd} 41n {wbit(wd2,4)*vdd} 41.05n {wbit(wd3,4)*vdd} 52n {wbit(wd3,4)*vdd} 52.05n {wbit(wd4,4)*vdd})
VWS5 WS5 0 pwl(0 {wbit(wd1,5)*vdd} 30n {wbit(wd1,5)*vdd} 30.05n {wbit(wd2,5)*vdd} 41n {wbit(wd2,5)*vdd} 41.05n {wbit(wd3,5)*vdd} 52n {wbit(wd3,5)*vdd} 52.05n {wbit(wd4,5)*vdd})
VWS6 WS6 0 pwl(0 {wbit(wd1,6)*vdd} 30n {wbit(wd1,6)*vdd} 30.05n {wbit(wd2,6)*vdd} 41n {wbit(wd2,6)*vdd} 41.05n {wbit(wd3,6)*vdd} 52n {wbit(wd3,6)*vdd} 52.05n {wbit(wd4,6)*vdd})
VWS7 WS7 0 pwl(0 {wbit(wd1,7)*vdd} 30n {wbit(wd1,7)*vdd} 30.05n {wbit(wd2,7)*vdd} 41n {wbit(wd2,7)*vdd} 41.05n {wbit(wd3,7)*vdd} 52n {wbit(wd3,7)*vdd} 52.05n {wbit(wd4,7)*vdd})
VWS8 WS8 0 pwl(0 {wbit(wd1,8)*vdd} 30n {wbit(wd1,8)*vdd} 30.05n {wbit(wd2,8)*vdd} 41n {wbit(wd2,8)*vdd} 41.05n {wbit(wd3,8)*vdd} 52n {wbit(wd3,8)*vdd} 52.05n {wbit(wd4,8)*vdd})
VWS9 WS9 0 pwl(0 {wbit(wd1,9)*vdd} 30n {wbit(wd1,9)*vdd} 30.05n {wbit(wd2,9)*vdd} 41n {wbit(wd2,9)*vdd} 41.05n {wbit(wd3,9)*vdd} 52n {wbit(wd3,9)*vdd} 52.05n {wbit(wd4,9)*vdd})
VWS10 WS10 0 pwl(0 {wbit(wd1,10)*vdd} 30n {wbit(wd1,10)*vdd} 30.05n {wbit(wd2,10)*vdd} 41n {wbit(wd2,10)*vdd} 41.05n {wbit(wd3,10)*vdd} 52n {wbit(wd3,10)*vdd} 52.05n {wbit(wd4,10)*vdd})
VWS11 WS11 0 pwl(0 {wbit(wd1,11)*vdd} 30n {wbit(wd1,11)*vdd} 30.05n {wbit(wd2,11)*vdd} 41n {wbit(wd2,11)*vdd} 41.05n {wbit(wd3,11)*vdd} 52n {wbit(wd3,11)*vdd} 52.05n {wbit(wd4,11)*vdd})
VWS12 WS12 0 pwl(0 {wbit(wd1,12)*vdd} 30n {wbit(wd1,12)*vdd} 30.05n {wbit(wd2,12)*vdd} 41n {wbit(wd2,12)*vdd} 41.05n {wbit(wd3,12)*vdd} 52n {wbit(wd3,12)*vdd} 52.05n {wbit(wd4,12)*vdd})
VWS13 WS13 0 pwl(0 {wbit(wd1,13)*vdd} 30n {wbit(wd1,13)*vdd} 30.05n {wbit(wd2,13)*vdd} 41n {wbit(wd2,13)*vdd} 41.05n {wbit(wd3,13)*vdd} 52n {wbit(wd3,13)*vdd} 52.05n {wbit(wd4,13)*vdd})
.save v(xdut.p) v(xdut.n) v(outp) v(outn) i(vdd)
.control
set num_threads=1
tran 1p 63n 0 2p
let pn = v(xdut.p) - v(xdut.n)
let outd = v(outp) - v(outn)
let idd = -i(vdd)
wrdata whole.txt pn outd idd
.endc
