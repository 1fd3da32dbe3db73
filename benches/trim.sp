trim: one production trim search of pestrip, as the tester runs it
* Run by the command bench whole (and make hold) at the tester's conditions (the corner's process at
* 1.2 V and 27 C), twice side by side: once with the all-off word (won = 0) and once with the all-on
* word (won = 1); the tester fuses the larger FOUND.  EN rises at 2 ns and TRIM_REQ just after the
* first TRIM_CLK edge (5.05 ns), and stays high.  The trim logic releases its reset on the second
* rising edge after EN (15 ns) and synchronises TRIM_REQ over the next two (25, 35 ns), so the first
* trial goes onto TC at the fifth (45 ns), 43 ns after EN, past the detector's reference loop's
* start (about 25 ns: see the peak detector); its comparator strobe is at 50 ns.  DONE rises with
* the tenth edge (95 ns).  FOUND and DONE are read at the tester's input cells at 96 ns.
.include $ROOT/benches/pestrip_tb.spice
.param c4=0 c3=0 c2=0 c1=0 c0=0
.param won = 0
VREQ REQS 0 pwl(0 0 5n 0 5.05n {vdd})
VW w 0 {won*vdd}
VWS0 WS0 w 0
VWS1 WS1 w 0
VWS2 WS2 w 0
VWS3 WS3 w 0
VWS4 WS4 w 0
VWS5 WS5 w 0
VWS6 WS6 w 0
VWS7 WS7 w 0
VWS8 WS8 w 0
VWS9 WS9 w 0
VWS10 WS10 w 0
VWS11 WS11 w 0
VWS12 WS12 w 0
VWS13 WS13 w 0
.save v(ts_done) v(ts_f4) v(ts_f3) v(ts_f2) v(ts_f1) v(ts_f0)
.control
set num_threads=1
tran 1p 97n 0 2p
* FOUND and DONE at the tester's input cells (96 ns); pestrip.trimmed decodes them at vdd/2.  A failed
* meas leaves its sentinel -1, which fails the decoding.
let v_f0 = -1
meas tran v_f0 find v(ts_f0) at=96n
echo "v_f0 = $&v_f0"
let v_f1 = -1
meas tran v_f1 find v(ts_f1) at=96n
echo "v_f1 = $&v_f1"
let v_f2 = -1
meas tran v_f2 find v(ts_f2) at=96n
echo "v_f2 = $&v_f2"
let v_f3 = -1
meas tran v_f3 find v(ts_f3) at=96n
echo "v_f3 = $&v_f3"
let v_f4 = -1
meas tran v_f4 find v(ts_f4) at=96n
echo "v_f4 = $&v_f4"
let v_done = -1
meas tran v_done find v(ts_done) at=96n
echo "v_done = $&v_done"
.endc
