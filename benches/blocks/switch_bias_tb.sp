switch_bias bench: VGON, the replica's Ron, bit 13's Ron at 12 GHz, supply current, settling from power-up
* switch_bias drives the switch array's VGON inside core. VBS is the gate of a diode-connected sg13_lv_nmos w=4u l=1u fed by a bench
* PTAT current (100 uA at 27 C) through 1 Meg, as the bias block will feed it. The current turns on at 1 ns (0.1 ns
* ramp); the operating point before it is the unpowered state. W13 is high (bit 13 on), the other bits off, each word
* pin through 100 ohm. Every stripe terminal sits at VDD; a13 and b13 carry the AC drive in antiphase (0.5 V each) for
* bit 13's Ron at 12 GHz, read as pestrip/characterise.py reads it: Ron = 1 / Re(I(a13) / (V(a13) - V(b13))).
* switch_bias has its own supply source (isb_ma). Prints vgon_v, ron_rep_ohm (replica: its drop over its current,
* the resistance the loop holds to the reference), ron13_ohm, isb_ma, vgon_settle_ns (from the bias current's
* turn-on until VGON stays within 1 mV of its final value).
vdd vdd 0 {vdd}
vsb vddsb 0 {vdd}
.param pon=0
bib vdd vbs I = 100u*(temper+273.15)/300.15*max(pon, min(max((time-1n)/0.1n,0),1))
rib vdd vbs 1meg
xbd vbs vbs 0 0 sg13_lv_nmos w=4u l=1u ng=1
xsb vbs vgon vddsb 0 switch_bias
vw0 ws0 0 0
rw0 ws0 w0 100
va0 a0 vdd 0
vb0 b0 vdd 0
vw1 ws1 0 0
rw1 ws1 w1 100
va1 a1 vdd 0
vb1 b1 vdd 0
vw2 ws2 0 0
rw2 ws2 w2 100
va2 a2 vdd 0
vb2 b2 vdd 0
vw3 ws3 0 0
rw3 ws3 w3 100
va3 a3 vdd 0
vb3 b3 vdd 0
vw4 ws4 0 0
rw4 ws4 w4 100
va4 a4 vdd 0
vb4 b4 vdd 0
vw5 ws5 0 0
rw5 ws5 w5 100
va5 a5 vdd 0
vb5 b5 vdd 0
vw6 ws6 0 0
rw6 ws6 w6 100
va6 a6 vdd 0
vb6 b6 vdd 0
vw7 ws7 0 0
rw7 ws7 w7 100
va7 a7 vdd 0
vb7 b7 vdd 0
vw8 ws8 0 0
rw8 ws8 w8 100
va8 a8 vdd 0
vb8 b8 vdd 0
vw9 ws9 0 0
rw9 ws9 w9 100
va9 a9 vdd 0
vb9 b9 vdd 0
vw10 ws10 0 0
rw10 ws10 w10 100
va10 a10 vdd 0
vb10 b10 vdd 0
vw11 ws11 0 0
rw11 ws11 w11 100
va11 a11 vdd 0
vb11 b11 vdd 0
vw12 ws12 0 0
rw12 ws12 w12 100
va12 a12 vdd 0
vb12 b12 vdd 0
vw13 ws13 0 {vdd}
rw13 ws13 w13 100
va13 a13 0 dc {vdd} ac 0.5
vb13 b13 0 dc {vdd} ac 0.5 180
* the core holds the switches: P and N at the supply, EN low (tail off), tail codes and bias lines at VSS
vpp p vdd 0
vnn n vdd 0
ven en 0 0
vbt vbt 0 0
vbc vbc 0 0
vtc0 tc0 0 0
vtc1 tc1 0 0
vtc2 tc2 0 0
vtc3 tc3 0 0
vtc4 tc4 0 0
xcore p n a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vbt vbc vgon en tc4 tc3 tc2 tc1 tc0 vdd 0 core
.control
set num_threads=1
* power-up: the bias current turns on at 1 ns
save v(vgon)
tran 0.1n 1.5u 0 0.5n
let vfin = -1
meas tran vfin avg v(vgon) from=1.4u to=1.5u
if vfin lt 0
  echo "switch_bias_tb: no final VGON"
  quit 1
end
* the last time at which VGON lies more than 1 mV from its final value
let outside = abs(v(vgon) - vfin) gt 1m
let tset = vecmax(outside*time)
if tset gt 1.3u
  echo "switch_bias_tb: VGON not settled within 1.3 us"
  quit 1
end
let settle_ns = (tset - 1n)*1e9
if settle_ns lt 0
  let settle_ns = 0
end
echo "vgon_settle_ns = $&settle_ns"
* levels at the operating point with the bias on
alterparam pon=1
reset
op
let vg = v(vgon)
let isb = -i(vsb)*1e3
let idr = @n.xsb.xmr.nsg13_lv_pmos[ids]
let rrep = (v(vdd) - v(xsb.nr))/abs(idr)
echo "vgon_v = $&vg"
echo "isb_ma = $&isb"
echo "ron_rep_ohm = $&rrep"
ac lin 1 12e9 12e9
let r13 = 1/real(-i(va13))
echo "ron13_ohm = $&r13"
.endc
.end
