switch_bias loop bench: the Ron loop opened at the replica's gate; VGON's pull-down conductance
* switch_bias_open is switch_bias's own netlist with the replica's gate brought out as VGR and rail A, which drives it,
* as VGA (make netlists derives it). VGA drives VGR through 1 kH (the loop closed at DC, open at AC) and VGR is driven
* from an AC source through 1 F: loop gain T = -V(VGA)/V(VGR). Rail B, VGON, carries the core's switch array with
* bit 13 on (W through 100 ohm), stripe terminals at VDD; it is outside the loop.
* VBS: a w=4u l=1u diode fed by the bench PTAT current (100 uA at 27 C) through 1 Meg.
* A second, closed copy (switch_bias) with its own core gives VGON's conductance, Re(I/V) for an AC current
* into VGON, at 10 MHz and 100 MHz (sb_g10_ms, sb_g100_ms).
* Prints sb_loop_gain_db (at 1 kHz), sb_ugf_mhz, sb_pm_deg.
vdd vdd 0 {vdd}
bib vdd vbs I = 100u*(temper+273.15)/300.15
rib vdd vbs 1meg
xbd vbs vbs 0 0 sg13_lv_nmos w=4u l=1u ng=1
xo vgr vga vbs vgon vdd 0 switch_bias_open
lbrk vga vgr 1k
cbrk vgr inj 1
vinj inj 0 dc 0 ac 1
vw0 ws0 0 0
rw0 ws0 w0 100
vw1 ws1 0 0
rw1 ws1 w1 100
vw2 ws2 0 0
rw2 ws2 w2 100
vw3 ws3 0 0
rw3 ws3 w3 100
vw4 ws4 0 0
rw4 ws4 w4 100
vw5 ws5 0 0
rw5 ws5 w5 100
vw6 ws6 0 0
rw6 ws6 w6 100
vw7 ws7 0 0
rw7 ws7 w7 100
vw8 ws8 0 0
rw8 ws8 w8 100
vw9 ws9 0 0
rw9 ws9 w9 100
vw10 ws10 0 0
rw10 ws10 w10 100
vw11 ws11 0 0
rw11 ws11 w11 100
vw12 ws12 0 0
rw12 ws12 w12 100
vw13 ws13 0 {vdd}
rw13 ws13 w13 100
* the cores hold the switches: P and N at the supply, EN low (tail off), tail codes and bias lines at VSS
ven en 0 0
vbt vbt 0 0
vbc vbc 0 0
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
vtc4 tc4 0 0
xcore vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vbt vbc vgon en tc4 tc3 tc2 tc1 tc0 vdd 0 core
xc vbs vgonc vdd 0 switch_bias
iz 0 vgonc dc 0 ac 1
xcorec vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vbt vbc vgonc en tc4 tc3 tc2 tc1 tc0 vdd 0 core
.control
set num_threads=1
ac dec 40 1k 3g
let t = -v(vga)/v(vgr)
let tdb = db(t)
let tph = 180*cph(t)/pi
let ugf = -1
let ph = -1
let t0 = -1
meas ac ugf when tdb=0 fall=1
meas ac ph find tph when tdb=0 fall=1
meas ac t0 find tdb at=1e3
if ugf lt 0
  echo "switch_bias_loop_tb: no unity-gain crossing"
  quit 1
end
let pm = ph + 180
let ugfm = ugf/1e6
echo "sb_loop_gain_db = $&t0"
echo "sb_ugf_mhz = $&ugfm"
echo "sb_pm_deg = $&pm"
let g = real(1/v(vgonc))*1e3
let g10 = -1
let g100 = -1
meas ac g10 find g at=1e7
meas ac g100 find g at=1e8
echo "sb_g10_ms = $&g10"
echo "sb_g100_ms = $&g100"
.endc
.end
