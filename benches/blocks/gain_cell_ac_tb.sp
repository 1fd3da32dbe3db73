gain_cell small-signal bench: differential capacitance and conductance of the pair over the tail codes
* gain_cell + tail_dac + bias at DC with EN high. P and N are held at VDD in DC by 1 H bench inductors
* (open at 12 GHz); an AC current across P-N gives Y = G + jwC of the pair alone. The frequency shift
* printed is what the capacitance change does to a 1.66 pF tank: df/f = -dC/(2 x 1.66 pF).
.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

vdd vdd 0 {vdd}
lb1 vdd p 1
lb2 vdd n 1
iac n p dc 0 ac 1
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ven en_s 0 {vdd}
ren en_s en 100
vt4 tc4 0 {vdd*b4}
vt3 tc3 0 {vdd*b3}
vt2 tc2 0 {vdd*b2}
vt1 tc1 0 {vdd*b1}
vt0 tc0 0 {vdd*b0}
xbias ibias en vbt vbc vbb vbd vbs vdd 0 bias
xdac vbt vbc tail_m en tc4 tc3 tc2 tc1 tc0 vdd 0 tail_dac
vtail tail tail_m 0
xgc p n tail 0 gain_cell

.control
set num_threads=1
* codes in rising current; the AC plots are ac1 (code 0) to ac5 (code 31)
foreach c 0 8 16 24 31
  alterparam code=$c
  reset
  op
  let it = i(vtail)*1e3
  echo "itail_ma_code$c = $&it"
  ac lin 1 11.4e9 11.4e9
  let y = 1/(v(p) - v(n))
  let cd = imag(y)/(2*pi*11.4e9)*1e12
  let gd = real(y)*1e3
  echo "cdiff_pf_code$c = $&cd"
  echo "gdiff_ms_code$c = $&gd"
end
let span = ac5.cd - ac1.cd
let df_pct = 100*span/(2*1.66)/2
echo "cdiff_span_pf = $&span"
echo "f_shift_pm_pct = $&df_pct"
.endc
.end
