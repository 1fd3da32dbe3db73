trip bench: the differential tank swing at which the comparator first says the swing clears the trip
* bias + peak_detector + comparator, with CLKB from a kit sg13g2_inv_1 of TRIM_CLK and DEC into a kit
* sg13g2_buf_1 (the trim logic's input cell). Bench elements only outside the blocks.
*
* Reference: VREF = 0.169 V, a constant bench reference (the same at every corner), behind 100 Ohm.
* Bias: IBIAS proportional to absolute temperature (100 uA at 27 C) behind 1 Meg; EN high behind 100 Ohm.
*
* Tank-like source, per side: a behavioural voltage behind 47.5 Ohm (half the tank's R_p of 95 Ohm, the
* tank's impedance at resonance), plus 25 fF per side for the buffer and wiring. It carries the
* oscillator's own waveform, as a transient of the oscillator (all-off word, tail code 17, typical)
* showed it at P and N: differential A sin(wt) plus a third harmonic of 0.43% of A; common mode (P + N)/2
* = VDD + 1.36% of A at f (P and N not quite equal), 2.77% at 2f (the gain cell's commutation) and 0.97%
* at 3f, each at its measured phase. The 2f common mode lifts both peaks by about 0.6% of A, which the
* full-wave detector reads as swing.
* No L-C: under gear integration at these steps an ideal 12 GHz L-C loses about 9% of its swing to
* numerical damping. The swing is measured, not assumed.
*
* Amplitude staircase: A(t) = A0 = 1.05 alo for the first 10 ns (so the detector first settles down onto
* the window's bottom, as after a tail step), then alo + (k - 1) astep from t = k * 10 ns, k = 1 .. nstep.
* TRIM_CLK (100 MHz, 30 ps edges, 100 Ohm) rises at k * 10 ns with each step, as the trim logic moves
* the tail code, and falls 5 ns later: the comparator decides 5 ns after each step, with the detector
* settled. DEC is read 0.1 ns before the next rising edge, where the trim logic samples it. The swing of
* each step: sqrt(2) x the RMS of v(p)-v(n) over the 12 periods (1 ns) before the strobe.
*
* trip_swing_mv: the mean of the measured swings of the last step with DEC = 0 and the first step with
* DEC = 1 (the trip lies between them; half a step of interpolation, so a 6 mV step adds a uniform
* +/-3 mV, 1.7 mV rms, which lifts a 12 mV sigma by 0.1 mV). The run fails (quit 1) if DEC is 1 at
* the window's bottom (k = 1), if it never goes to 1 in the window, or if a measurement fails.
* (Strobe 0, at the 5% higher start, is not judged.)
* trip_settle_ns: after the 5% down-step at 10 ns, the time until DET - REF_DET stays within 0.7 mV
* (2 mV of differential swing through the detector's gain of about 0.33) of its value at the strobe.
* Window: from alo = 2.62 VREF (0.443 V at VREF = 0.169 V) up 18 steps of 6 mV: the staircase level
* where the run without mismatch trips at slow_cold (about 0.486 V; the measured swing there is 0.473
* V) less 43 mV, 3.6 sigma of the 40 seeds (12.0 mV; their largest deviation from the run without
* mismatch is 24.2 mV), on the low side; that level plus 65 mV on the high side.  A sample that
* trips under the bottom fails the run, as above; it is not clipped.
* The trip scales with VREF (the detector's ratios), so the window does.  Transient
* steps of 6 ps (14 per period): the detector's hold node moves less than 0.1 mV against 1 ps steps; a
* run takes about 1.1 minutes of CPU, as it stops once the trip is found.

.param vref = 0.169
.param alo = {2.62*vref}
.param astep = 0.006
.param nstep = 19
.param a0 = {1.05*alo}
.param rs = 47.5

vdd vdd 0 {vdd}
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ven en_s 0 {vdd}
ren en_s en 100
vrf vref_s 0 {vref}
rrf vref_s vref 100

* amplitude staircase (differential peak, V)
ba amp 0 V = time < 10n ? {a0} : {alo} + {astep}*(min(floor(time/10n), {nstep}) - 1)
* the oscillator's waveform (fractions of A, phases against the differential fundamental, from the
* in-situ transient at typical): differential third harmonic; common mode at f, 2f and 3f
.param w0 = {2*3.14159265*12e9}
.param kd3 = 0.0043
.param kc1 = 0.0136
.param kc2 = 0.0277
.param kc3 = 0.0097
bdf dfn 0 V = v(amp)*(sin({w0}*time) + {kd3}*cos(3*{w0}*time + 0.9336))
bcm cmn 0 V = v(amp)*({kc1}*cos({w0}*time + 1.0210) + {kc2}*cos(2*{w0}*time + 2.1467)
+ + {kc3}*cos(3*{w0}*time - 3.2168))
bp ps 0 V = {vdd} + v(cmn) + v(dfn)/2
bn ns 0 V = {vdd} + v(cmn) - v(dfn)/2
rsp ps p {rs}
rsn ns n {rs}
clp p 0 25f
cln n 0 25f

vck ck_s 0 pulse(0 {vdd} -15p 30p 30p 4.97n 10n)
rck ck_s trim_clk 100

xbias ibias en vbt vbc vbb vbd vbs vdd 0 bias
xdet p n vref det ref_det vbd vdd 0 peak_detector
xinv clkb trim_clk vdd 0 sg13g2_inv_1
xcmp det ref_det clkb dec vdd 0 comparator
xbuf dec_buf dec vdd 0 sg13g2_buf_1
* bench only: the run stops at the first TRIM_CLK rising edge (after the first two steps) that finds
* DEC high, once DEC has been read 0.1 ns before it: no step after the trip is simulated
bdg decg 0 V = time > 25n ? v(dec)*v(trim_clk)/(v(vdd)*v(vdd)) : 0

.control
set num_threads=1
* nstep = 19 (as the .param above): 20 intervals of 10 ns
let nstep = 19
save v(p) v(n) v(det) v(ref_det) v(dec) v(vdd) v(decg)
stop when v(decg) > 0.5
tran 6p 200n 0 6p
let halfv = 0.5*mean(v(vdd))
let vpn = v(p) - v(n)
let vdr = v(det) - v(ref_det)
* sentinels: a failed meas keeps an older value
let sw_prev = -1
let trip = -1
let kfirst = -1
let k = 0
while k le nstep
  let ta = k*10e-9 + 3.98e-9
  let tb = k*10e-9 + 4.98e-9
  let tr = k*10e-9 + 9.9e-9
  let swk = -1
  let dk = -1
  meas tran swk rms vpn from=$&ta to=$&tb
  let swk = swk*sqrt(2)
  meas tran dk find v(dec) at=$&tr
  if (swk lt 0) or (dk lt 0)
    echo "trip: measurement failed at step $&k"
    quit 1
  end
  if k lt 2
    if (k = 1) and (dk gt halfv)
      echo "trip: DEC is 1 at the window's bottom (swing $&swk V): the trip lies below the window"
      quit 1
    end
  else
    if dk gt halfv
      let trip = 500*(sw_prev + swk)
      let kfirst = k
      break
    end
  end
  let sw_prev = swk
  let k = k + 1
end
if kfirst lt 0
  echo "trip: DEC never went to 1 in the window (up to $&sw_prev V)"
  quit 1
end
* settling after the 5% down-step at 10 ns, read on DET - REF_DET every 20 ps
let dfin = -1
meas tran dfin find vdr at=14.98e-9
if dfin = -1
  echo "trip: measurement failed at the settling strobe"
  quit 1
end
let tset = -1
let tk = 10e-9
while tk lt 14.98e-9
  meas tran dtk find vdr at=$&tk
  if abs(dtk - dfin) gt 0.7e-3
    let tset = tk
  end
  let tk = tk + 20e-12
end
let settle_ns = (tset - 10e-9)*1e9 + 0.02
if tset lt 0
  let settle_ns = 0
end
echo "trip_step_k = $&kfirst"
echo "trip_swing_mv = $&trip"
echo "trip_settle_ns = $&settle_ns"
.endc
.end
