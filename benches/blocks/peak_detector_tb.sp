peak_detector bench: settling up and down, gain, and the trip swing against supply and temperature
* bias + peak_detector. VREF = 0.169 V behind 100 Ohm; IBIAS proportional to absolute temperature (100
* uA at 27 C) behind 1 Meg; EN high. P and N are driven at 12 GHz by behavioural sources VDD +/- A(t)/2
* sin(2 pi 12G t) behind 10 Ohm (a stiff drive: this bench judges the detector, not the tank).
* Each comparator input carries a bench load of 50 fF, about the comparator's input pair.
*
* Part 1, at the corner's supply and temperature: A = 0.470 V to 10 ns, 0.4465 V (5% down, one tail step)
* to 20 ns, 0.470 V to 30 ns. Settling: the time after each step until DET - REF_DET stays within 2 mV
* (pd_settle_*_ns) and within 0.67 mV, 2 mV of differential swing through the gain
* (pd_settle_*_swing_ns) of its value 0.1 ns before the next step; read every 10 ps.
* Part 2: for VDD 1.08, 1.20, 1.32 V and -20, 27, 85 C (the process stays the corner's): A = 0.45 V to
* 6 ns, 0.49 V to 12 ns; DET - REF_DET averaged over the last ns of each; the trip swing is where the
* line through the two crosses zero (no comparator), printed as pd_trip_mv_vVDD_tT (VDD in 10 mV, T in
* kelvin: 253, 300, 358 for -20, 27, 85 C). pd_trip_spread_mv is the largest minus the smallest.

.param vref = 0.169
.param rs = 10

vdd vdd 0 {vdd}
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ven en_s 0 {vdd}
ren en_s en 100
vrf vref_s 0 {vref}
rrf vref_s vref 100
* amplitude: part 1 (set by the control section through v(sel) = 0) or part 2 (v(sel) = 1)
vsel sel 0 0
ba amp 0 V = v(sel) > 0.5 ? (time < 6n ? 0.45 : 0.49) : (time < 10n ? 0.47 : (time < 20n ? 0.4465 : 0.47))
bp ps 0 V = v(vdd) + v(amp)/2*sin(2*3.14159265*12e9*time)
bn ns 0 V = v(vdd) - v(amp)/2*sin(2*3.14159265*12e9*time)
rsp ps p {rs}
rsn ns n {rs}
cdl det 0 50f
crl ref_det 0 50f

xbias ibias en vbt vbc vbb vbd vbs vdd 0 bias
xdet p n vref det ref_det vbd vdd 0 peak_detector

.control
set num_threads=1
save v(det) v(ref_det) v(p) v(n)
tran 2p 30n 0 2p
let vdr = v(det) - v(ref_det)
let dfin1 = -99
let dfin2 = -99
meas tran dfin1 find vdr at=19.9e-9
meas tran dfin2 find vdr at=29.9e-9
if (dfin1 = -99) or (dfin2 = -99)
  echo "peak_detector: measurement failed in part 1"
  quit 1
end
let ts_dn = 0
let ts_up = 0
let ts_dn_sw = 0
let ts_up_sw = 0
let tk = 10e-9
while tk lt 19.9e-9
  meas tran v1 find vdr at=$&tk
  if abs(v1 - dfin1) gt 2e-3
    let ts_dn = (tk - 10e-9)*1e9 + 0.01
  end
  if abs(v1 - dfin1) gt 0.67e-3
    let ts_dn_sw = (tk - 10e-9)*1e9 + 0.01
  end
  let tk2 = tk + 10e-9
  meas tran v2 find vdr at=$&tk2
  if abs(v2 - dfin2) gt 2e-3
    let ts_up = (tk - 10e-9)*1e9 + 0.01
  end
  if abs(v2 - dfin2) gt 0.67e-3
    let ts_up_sw = (tk - 10e-9)*1e9 + 0.01
  end
  let tk = tk + 10e-12
end
let gain = (dfin2 - dfin1)/(0.47 - 0.4465)
echo "pd_settle_down_ns = $&ts_dn"
echo "pd_settle_up_ns = $&ts_up"
echo "pd_settle_down_swing_ns = $&ts_dn_sw"
echo "pd_settle_up_swing_ns = $&ts_up_sw"
echo "pd_gain = $&gain"

* part 2
alter vsel dc = 1
* results are kept in shell variables: each tran opens a new plot, where older vectors are not seen
set smin = 1e9
set smax = -1e9
foreach vv 108 120 132
  let vval = $vv/100
  alter vdd dc = $&vval
  foreach tk 253 300 358
    let tc = $tk - 273.15
    option temp = $&tc
    tran 2p 12n 0 2p
    let vdr = v(det) - v(ref_det)
    let d1 = -99
    let d2 = -99
    meas tran d1 avg vdr from=5n to=6n
    meas tran d2 avg vdr from=11n to=12n
    if (d1 = -99) or (d2 = -99) or (d2 le d1)
      echo "peak_detector: measurement failed at $&vval V, $&tc C"
      quit 1
    end
    let trip = 1000*(0.45 - d1*(0.49 - 0.45)/(d2 - d1))
    echo "pd_trip_mv_v{$vv}_t{$tk} = $&trip"
    let lo = $smin
    let hi = $smax
    if trip lt lo
      set smin = "$&trip"
    end
    if trip gt hi
      set smax = "$&trip"
    end
  end
end
let spread = $smax - $smin
echo "pd_trip_spread_mv = $&spread"
.endc
.end
