gain_cell bench: gain_cell + tail_dac + bias + tank_cap on a stand-in tank, swing, frequency, tail and supply currents at several tail codes
* The tank is a bench stand-in for the stripe inductor (not part of the IP): 2 x 59 pH to the centre
* tap at VDD (118 pH differential), 95 Ohm differential loss (Q about 12 at 11.4 GHz), and 0.47 pF
* for what the core's other loads add (off switches, buffer, detector, wiring). With tank_cap (1.0 pF)
* and the gain cell, f sits near 11.4 GHz, the all-off end of the band.
.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
* stand-in tank
lt1 vdd p 59p
lt2 vdd n 59p
rtank p n 95
ctank p n 0.47p
* PTAT bias current from VDD into IBIAS, 1 Meg source impedance
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
* EN through 100 Ohm, 50 ps edge at 0.2 ns
ven en_s 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
ren en_s en 100
* tail code, static, through 1 kOhm
vt4 t4 0 {vdd*b4}
vt3 t3 0 {vdd*b3}
vt2 t2 0 {vdd*b2}
vt1 t1 0 {vdd*b1}
vt0 t0 0 {vdd*b0}
rt4 t4 tc4 1k
rt3 t3 tc3 1k
rt2 t2 tc2 1k
rt1 t1 tc1 1k
rt0 t0 tc0 1k
* start: a charge of C_tank x 1 mV (1.66 fC) across P-N at EN's 50% point
istart n p pulse(0 166u 0.225n 1p 1p 10p 1)

xbias ibias en vbt vbc vbb vbd vbs vdd 0 bias
xdac vbt vbc tail_m en tc4 tc3 tc2 tc1 tc0 vdd 0 tail_dac
* 0 V ammeter for the tail current
vtail tail tail_m 0
xgc p n tail 0 gain_cell
xtc p n 0 tank_cap

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(p) v(n) v(tail) v(vbt) i(vtail) i(vdd)
* EN's 50% point is at 0.225 ns; the last 4 ns of 20 are the steady state
foreach c 31 16 8 0
  alterparam code=$c
  reset
  tran 1p 20n 0 1p
  let vd = v(p) - v(n)
  let itail = -1
  let isup = 1
  let vdmax = -1
  let vdmin = 1
  meas tran vdmax max vd from=16n to=20n
  meas tran vdmin min vd from=16n to=20n
  meas tran itail avg i(vtail) from=16n to=20n
  meas tran isup avg i(vdd) from=16n to=20n
  meas tran vtailavg avg v(tail) from=16n to=20n
  meas tran vbtavg avg v(vbt) from=16n to=20n
  if (itail < 0) or (isup > 0) or (vdmax < 0) or (vdmin > 0)
    echo "measurement failed at code $c"
    quit 1
  end
  let swing = (vdmax - vdmin)/2
  let itail_ma = itail*1e3
  let isup_ma = -isup*1e3
  echo "swing_v_code$c = $&swing"
  echo "itail_ma_code$c = $&itail_ma"
  echo "isupply_ma_code$c = $&isup_ma"
  echo "vtail_v_code$c = $&vtailavg"
  echo "vbt_v_code$c = $&vbtavg"
* frequency from 30 rising zero crossings, only where it oscillates
  if swing > 0.1
    meas tran tz1 when vd=0 rise=1 from=16n
    meas tran tz2 when vd=0 rise=31 from=16n
    let fosc = 30/(tz2 - tz1)/1e9
    echo "f_ghz_code$c = $&fosc"
  end
* tail turn-on: EN's 50% point to 90% of the final tail current
  let ion = 0.9*itail
  meas tran ton when i(vtail)=$&ion cross=1
  let ton_ns = (ton - 0.225e-9)*1e9
  echo "tail_on_ns_code$c = $&ton_ns"
end
.endc
.end
