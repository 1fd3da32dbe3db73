bias bench: VBT, VBB and VBD levels, branch currents into their loads, EN turn-on and EN-low leakage
* IBIAS PTAT (100 uA at 27 C) from the bench through a 1 Meg source impedance. Loads are the next
* stages: VBT drives tail_dac (code 31, TAIL held at 0.6 V by a bench source), VBB drives cml_buffer
* (inputs at VDD), VBD drives a bench bleed device of one detector finger (sg13_lv_nmos 1u/1u, drain
* at 0.6 V). Each block has its own supply source so that its current is read alone.
* EN is low for 5 ns, high from 5 to 25 ns, low again from 25 to 45 ns (100 Ohm, 50 ps edges).

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddt vddt 0 {vdd}
vddc vddc 0 {vdd}
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ven en_s 0 pwl(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0)
ren en_s en 100

xbias ibias en vbt vbc vbb vbd vbs vddb 0 bias
xdac vbt vbc tail en vddt vddt vddt vddt vddt vddt 0 tail_dac
vtl tail 0 0.6
xbuf vddc vddc outp outn vbb vddc 0 cml_buffer
cop outp 0 50f
con outn 0 50f
xbl bl vbd 0 0 sg13_lv_nmos w=1u l=1u ng=1
vbl bl 0 0.6

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vbt) v(vbb) v(vbd) i(vddb) i(vtl) i(vddc) i(vbl) i(vdd)
tran 2p 45n 0 10p
let ok = 1
meas tran vbt_on avg v(vbt) from=20n to=25n
meas tran vbb_on avg v(vbb) from=20n to=25n
meas tran vbd_on avg v(vbd) from=20n to=25n
meas tran ib_on avg i(vddb) from=20n to=25n
meas tran it_on avg i(vtl) from=20n to=25n
meas tran ic_on avg i(vddc) from=20n to=25n
meas tran il_on avg i(vbl) from=20n to=25n
meas tran vbt_off max v(vbt) from=40n to=45n
meas tran vbb_off max v(vbb) from=40n to=45n
meas tran vbd_off max v(vbd) from=40n to=45n
meas tran ib_off avg i(vddb) from=40n to=45n
meas tran it_off avg i(vtl) from=40n to=45n
meas tran ic_off avg i(vddc) from=40n to=45n
meas tran ib_pre avg i(vddb) from=3n to=5n
* EN's 50% point is at 5.025 ns: the time after which VBT stays within 1% of its level, read every
* 20 ps up to 15 ns (it holds from there to 25 ns: checked by the max and min below)
let ton_ns = 0
let tk = 5.025e-9
while tk < 15e-9
  meas tran vk find v(vbt) at=$&tk
  if abs(vk - vbt_on) > 0.01*vbt_on
    let ton_ns = (tk - 5.025e-9)*1e9 + 0.02
  end
  let tk = tk + 20e-12
end
meas tran vbt_hi max v(vbt) from=15n to=25n
meas tran vbt_lo min v(vbt) from=15n to=25n
if (vbt_hi > 1.01*vbt_on) or (vbt_lo < 0.99*vbt_on)
  echo "VBT leaves its 1% band after 15 ns"
  quit 1
end
let ibias_ma = -ib_on*1e3
let itail_ma = -it_on*1e3
let ibuf_ma = -ic_on*1e3
let ibleed_ua = -il_on*1e6
let ibias_off_na = -ib_off*1e9
let itail_off_na = -it_off*1e9
let ibuf_off_na = -ic_off*1e9
let ibias_pre_na = -ib_pre*1e9
echo "vbt_v = $&vbt_on"
echo "vbb_v = $&vbb_on"
echo "vbd_v = $&vbd_on"
echo "ibias_supply_ma = $&ibias_ma"
echo "itail_code31_ma = $&itail_ma"
echo "ibuffer_ma = $&ibuf_ma"
echo "ibleed_finger_ua = $&ibleed_ua"
echo "vbt_on_ns = $&ton_ns"
let a = vbt_off*1e3
echo "vbt_off_mv = $&a"
let b = vbb_off*1e3
echo "vbb_off_mv = $&b"
let d = vbd_off*1e3
echo "vbd_off_mv = $&d"
echo "ibias_supply_off_na = $&ibias_off_na"
echo "itail_off_na = $&itail_off_na"
echo "ibuffer_off_na = $&ibuf_off_na"
echo "ibias_supply_before_en_na = $&ibias_pre_na"
.endc
.end
