tail_supply bench: the tail current against the supply, codes 0, 16 and 31
* bias + core (its tail DAC into its gain cell; words low, stripe terminals at the supply), with P and N held at the supply through 1 ohm each (the tank's
* DC state: the inductor's centre tap is VDD), so TAIL sits where the pair puts it.  IBIAS PTAT
* (100 uA at 27 C) behind 1 Meg from the supply; EN high behind 100 ohm; TC from the supply or VSS
* through 100 ohm.  The process and temperature are the corner's; the supply is set to 1.08, 1.20 and
* 1.32 V in turn (DC operating points).  Prints tail_ma_c<code> at 1.2 V, tail_v_c<code> (TAIL's
* level) at 1.08 V, and tail_supply_pct: the largest |I(V) / I(1.2 V) - 1| x 100 over the codes and
* supplies.

.param vs = 1.2 code = 0
.func bit(c, k) = floor(c / 2^k) - 2 * floor(c / 2^(k + 1))
vdd vdd 0 {vs}
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ren vdd en 100
rt4 t4 tc4 100
rt3 t3 tc3 100
rt2 t2 tc2 100
rt1 t1 tc1 100
rt0 t0 tc0 100
vt4 t4 0 {vs*bit(code, 4)}
vt3 t3 0 {vs*bit(code, 3)}
vt2 t2 0 {vs*bit(code, 2)}
vt1 t1 0 {vs*bit(code, 1)}
vt0 t0 0 {vs*bit(code, 0)}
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
rp vdd p 1
rn vdd n 1

.control
set num_threads=1
* each op is a new plot: carry values across them in shell variables
set worst = 0
foreach c 0 16 31
  alterparam code = $c
  alterparam vs = 1.2
  reset
  op
  let inom = (v(vdd) - v(p) + v(vdd) - v(n))
  if inom le 0
    echo "tail_supply: no tail current at code $c"
    quit 1
  end
  let ima = inom*1e3
  echo "tail_ma_c$c = $&ima"
  set inomv = "$&inom"
  foreach v 1.08 1.32
    alterparam vs = $v
    reset
    op
    let iv = (v(vdd) - v(p) + v(vdd) - v(n))
    let dev = abs(iv/$inomv - 1)*100
    let ipct = (iv/$inomv - 1)*100
    echo "tail_pct_c{$c}_v$v = $&ipct"
    if dev gt $worst
      set worst = "$&dev"
    end
    if $v = 1.08
      let vt = v(xcore.tail)
      echo "tail_v_c$c = $&vt"
    end
  end
end
echo "tail_supply_pct = $worst"
.endc
.end
