vgon_step: the largest sorted-neighbour word change and back, at a fixed tail code
* Run by the command bench pestrip.vgon_step_bench, which sets wa and wb: two words adjacent in
* sorted frequency inside the band at this corner, wa -> wb being the change that turns on the
* most switch width (an MSB carry: the gate charge that it moves lands on VGON).  TRIM_REQ low,
* TRIM_WORD = c4..c0 from the bench (a fixed code, 16), EN rises at 2 ns; the word is wa, goes to
* wb at 30 ns and back to wa at 40 ns (the reference rate, 100 MHz), each pin through 100 ohm with
* a 50 ps edge (benches/pestrip_tb.spice); the run ends at 50 ns.
* TRIM_CLK is held low (its source's pulse set to 0 V, its first edge moved past the run's end, so
* that the pulse's breakpoints do not cut the time step: a cut every 5 ns left a numerical phase
* step of 0.5 mrad, 10 ppm over a 1 ns window, at fast_cold): the part runs on its fused
* code, which reaches the tail without a clock (rtl/trim_sar.sv), and no trim runs here.  With the
* clock running, each of its edges strobes or resets the comparator, whose kickback reaches the
* tank through the peak detector on P and N: the frequency moved by 100 to 200 ppm for about 2 ns
* after every edge (typical, schematic), which no 5 ns window escapes.  That is the trim clock's
* own pull, not the word change's.
* v(P)-v(N) and VGON from 10 ns go to vgon_step.txt, at steps of at most 1 ps (the phase fits
* need the crossings to a few tens of fs).
.include $ROOT/benches/pestrip_tb.spice
.func wbit(w, k) = floor(w / 2^k) - 2 * floor(w / 2^(k + 1))
VREQ REQS 0 0
VWS0 WS0 0 pwl(0 {wbit(wa,0)*vdd} 30n {wbit(wa,0)*vdd} 30.05n {wbit(wb,0)*vdd} 40n {wbit(wb,0)*vdd} 40.05n {wbit(wa,0)*vdd})
VWS1 WS1 0 pwl(0 {wbit(wa,1)*vdd} 30n {wbit(wa,1)*vdd} 30.05n {wbit(wb,1)*vdd} 40n {wbit(wb,1)*vdd} 40.05n {wbit(wa,1)*vdd})
VWS2 WS2 0 pwl(0 {wbit(wa,2)*vdd} 30n {wbit(wa,2)*vdd} 30.05n {wbit(wb,2)*vdd} 40n {wbit(wb,2)*vdd} 40.05n {wbit(wa,2)*vdd})
VWS3 WS3 0 pwl(0 {wbit(wa,3)*vdd} 30n {wbit(wa,3)*vdd} 30.05n {wbit(wb,3)*vdd} 40n {wbit(wb,3)*vdd} 40.05n {wbit(wa,3)*vdd})
VWS4 WS4 0 pwl(0 {wbit(wa,4)*vdd} 30n {wbit(wa,4)*vdd} 30.05n {wbit(wb,4)*vdd} 40n {wbit(wb,4)*vdd} 40.05n {wbit(wa,4)*vdd})
VWS5 WS5 0 pwl(0 {wbit(wa,5)*vdd} 30n {wbit(wa,5)*vdd} 30.05n {wbit(wb,5)*vdd} 40n {wbit(wb,5)*vdd} 40.05n {wbit(wa,5)*vdd})
VWS6 WS6 0 pwl(0 {wbit(wa,6)*vdd} 30n {wbit(wa,6)*vdd} 30.05n {wbit(wb,6)*vdd} 40n {wbit(wb,6)*vdd} 40.05n {wbit(wa,6)*vdd})
VWS7 WS7 0 pwl(0 {wbit(wa,7)*vdd} 30n {wbit(wa,7)*vdd} 30.05n {wbit(wb,7)*vdd} 40n {wbit(wb,7)*vdd} 40.05n {wbit(wa,7)*vdd})
VWS8 WS8 0 pwl(0 {wbit(wa,8)*vdd} 30n {wbit(wa,8)*vdd} 30.05n {wbit(wb,8)*vdd} 40n {wbit(wb,8)*vdd} 40.05n {wbit(wa,8)*vdd})
VWS9 WS9 0 pwl(0 {wbit(wa,9)*vdd} 30n {wbit(wa,9)*vdd} 30.05n {wbit(wb,9)*vdd} 40n {wbit(wb,9)*vdd} 40.05n {wbit(wa,9)*vdd})
VWS10 WS10 0 pwl(0 {wbit(wa,10)*vdd} 30n {wbit(wa,10)*vdd} 30.05n {wbit(wb,10)*vdd} 40n {wbit(wb,10)*vdd} 40.05n {wbit(wa,10)*vdd})
VWS11 WS11 0 pwl(0 {wbit(wa,11)*vdd} 30n {wbit(wa,11)*vdd} 30.05n {wbit(wb,11)*vdd} 40n {wbit(wb,11)*vdd} 40.05n {wbit(wa,11)*vdd})
VWS12 WS12 0 pwl(0 {wbit(wa,12)*vdd} 30n {wbit(wa,12)*vdd} 30.05n {wbit(wb,12)*vdd} 40n {wbit(wb,12)*vdd} 40.05n {wbit(wa,12)*vdd})
VWS13 WS13 0 pwl(0 {wbit(wa,13)*vdd} 30n {wbit(wa,13)*vdd} 30.05n {wbit(wb,13)*vdd} 40n {wbit(wb,13)*vdd} 40.05n {wbit(wa,13)*vdd})
.save v(xdut.p) v(xdut.n) v(xdut.vgon)
.control
set num_threads=1
set numdgt=12
alter @vclk[pulse] = [ 0 0 1 50p 50p 4.95n 10n ]
tran 1p 50n 10n 1p
let pn = v(xdut.p) - v(xdut.n)
let vgon = v(xdut.vgon)
wrdata vgon_step.txt pn vgon
.endc
