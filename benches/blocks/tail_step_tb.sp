tail_step bench: VBT settling and tail current error after the largest tail-code steps
* bias + core (its tail DAC, gain cell and tank capacitor; words low, stripe terminals at the supply)
* on the same stand-in tank as the gain_cell bench (bench
* elements, not IP). TC comes from kit standard-cell buffers (sg13g2_buf_1, transistor level), each fed
* through 100 Ohm from a 20 ps edge. Code sequence: 15 from EN, then 16 at 20 ns, 15 at 30 ns,
* 0 at 40 ns, 31 at 50 ns, 0 at 60 ns; each level holds 10 ns, the last 1 ns of it is the final value.

vdd vdd 0 {vdd}
lt1 vdd p 59p
lt2 vdd n 59p
rtank p n 95
ctank p n 0.47p
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ven en_s 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)
ren en_s en 100
istart n p pulse(0 166u 0.225n 1p 1p 10p 1)

* code bits: 15 = 01111, 16 = 10000, 0 = 00000, 31 = 11111
vs4 s4 0 pwl(0 0 20n 0 20.02n {vdd} 30n {vdd} 30.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0)
vs3 s3 0 pwl(0 {vdd} 20n {vdd} 20.02n 0 30n 0 30.02n {vdd} 40n {vdd} 40.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0)
vs2 s2 0 pwl(0 {vdd} 20n {vdd} 20.02n 0 30n 0 30.02n {vdd} 40n {vdd} 40.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0)
vs1 s1 0 pwl(0 {vdd} 20n {vdd} 20.02n 0 30n 0 30.02n {vdd} 40n {vdd} 40.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0)
vs0 s0 0 pwl(0 {vdd} 20n {vdd} 20.02n 0 30n 0 30.02n {vdd} 40n {vdd} 40.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0)
rs4 s4 a4 100
rs3 s3 a3 100
rs2 s2 a2 100
rs1 s1 a1 100
rs0 s0 a0 100
xb4 tc4 a4 vdd 0 sg13g2_buf_1
xb3 tc3 a3 vdd 0 sg13g2_buf_1
xb2 tc2 a2 vdd 0 sg13g2_buf_1
xb1 tc1 a1 vdd 0 sg13g2_buf_1
xb0 tc0 a0 vdd 0 sg13g2_buf_1

xbias ibias en vbt vbc vbb vbd vbs vdd 0 bias
* the switches are off (words low): their drivers' low rail VGON is held at VSS
vgon vgon 0 0
vw0 w0 0 0
vw1 w1 0 0
vw2 w2 0 0
vw3 w3 0 0
vw4 w4 0 0
vw5 w5 0 0
vw6 w6 0 0
vw7 w7 0 0
vw8 w8 0 0
vw9 w9 0 0
vw10 w10 0 0
vw11 w11 0 0
vw12 w12 0 0
vw13 w13 0 0
xcore p n vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 vbt vbc vgon en tc4 tc3 tc2 tc1 tc0 vdd 0 core
* the tail current is the supply current of the two inductors (their differential parts cancel)
btail tailsum 0 V = i(lt1) + i(lt2)

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vbt) v(vbc) v(vbb) v(vbd) v(tailsum)
tran 1p 70n 0 1p
let worst = 0
let ierr_worst = 0
let rip_worst = 0
* VBT carries a ripple at twice the oscillation frequency (the tail node's swing couples through the
* switches and the units' Cgd); it is printed apart. Settling is judged on VBT's mean over one
* oscillation period (88 ps, the stand-in tank's 11.4 GHz), in windows stepped by half a period: the
* last window whose mean lies more than 1% from the final value ends the settling time.
foreach st 20 30 40 50 60
  let t0 = $st*1e-9
  let tf = t0 + 10e-9
  let ta = tf - 1e-9
  let tb = t0 + 0.9e-9
  let tc = t0 + 1.1e-9
* sentinels: a failed meas would otherwise keep the previous step's value
  let vfin = -1
  let ifin = -1
  let i1 = -1
  meas tran vfin avg v(vbt) from=$&ta to=$&tf
  meas tran vmax max v(vbt) from=$&ta to=$&tf
  meas tran vmin min v(vbt) from=$&ta to=$&tf
  meas tran ifin avg v(tailsum) from=$&ta to=$&tf
  meas tran i1 avg v(tailsum) from=$&tb to=$&tc
  if (vfin < 0) or (ifin < 0) or (i1 < 0)
    echo "measurement failed at $st ns"
    quit 1
  end
  let per = 88e-12
  let ts = 0
  let wa = t0
  while wa < tf - 2*per
    let wb = wa + per
    meas tran wm avg v(vbt) from=$&wa to=$&wb
    if abs(wm - vfin)/vfin > 0.01
      let ts = (wb - t0)*1e9
    end
    let wa = wa + per/2
  end
  let ierr = 100*(i1 - ifin)/ifin
  let ifin_ma = ifin*1e3
  let rip = 100*(vmax - vmin)/2/vfin
  echo "vbt_settle_ns_at$st = $&ts"
  echo "tail_err_1ns_pct_at$st = $&ierr"
  echo "itail_final_ma_at$st = $&ifin_ma"
  echo "vbt_final_v_at$st = $&vfin"
  echo "vbt_ripple_pct_at$st = $&rip"
  if ts > worst
    let worst = ts
  end
  if abs(ierr) > abs(ierr_worst)
    let ierr_worst = ierr
  end
  if rip > rip_worst
    let rip_worst = rip
  end
end
echo "vbt_settle_ns = $&worst"
echo "tail_err_1ns_pct = $&ierr_worst"
echo "vbt_ripple_pct = $&rip_worst"
meas tran vbbmin min v(vbb) from=20n to=70n
meas tran vbbmax max v(vbb) from=20n to=70n
meas tran vbdmin min v(vbd) from=20n to=70n
meas tran vbdmax max v(vbd) from=20n to=70n
let vbb_move_mv = (vbbmax - vbbmin)*1e3
let vbd_move_mv = (vbdmax - vbdmin)*1e3
echo "vbb_move_mv = $&vbb_move_mv"
echo "vbd_move_mv = $&vbd_move_mv"
.endc
.end
