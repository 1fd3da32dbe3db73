det_loop: loop gain of the peak detector's V-to-I loop, opened at the OTA's output
* Run by the command bench pestrip.det_loop_bench, which writes det_open.spice: the detector's
* subcircuit as simulated, with the gate of the V-to-I pass device MC0 moved off the OTA's output
* line G onto a port LOAD, and G itself on a port DRIVE (pestrip.loop_break).  Middlebrook's
* double injection at that break: VI (0 V in series, DRIVE to LOAD) and II (into DRIVE).  The
* loads on both sides stay as drawn (the hold capacitor CG and the replica's gate on G; MC0's gate
* on LOAD), so the loop gain needs no correction for them:
*   Tv = -v(DRIVE)/v(LOAD) with VI driven, Ti = -i_drive/i_load with II driven,
*   T  = (Tv Ti - 1)/(Tv + Ti + 2).
* Operating point: EN high, the bias block from a PTAT IBIAS (100 uA at 27 C) behind 1 Meg, VREF
* 0.169 V behind 100 ohm, P and N at VDD through 10 ohm, each comparator input loaded with 50 fF.
* Prints pm_deg (phase margin at the unity-gain frequency), loop_gain_db (at 1 kHz), ugf_mhz.
.include det_open.spice
.param vref = 0.169
vdd vdd 0 {vdd}
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ven en_s 0 {vdd}
ren en_s en 100
vrf vref_s 0 {vref}
rrf vref_s vref 100
vtk tk 0 {vdd}
rtp tk p 10
rtn tk n 10
cdl det 0 50f
crl ref_det 0 50f
xbias ibias en vbt vbc vbb vbd vbs vdd 0 bias
xdet p n vref det ref_det vbd vdd 0 drive load peak_detector_open
vi load drive dc 0 ac 1
ii 0 drive dc 0 ac 0
.control
set num_threads=1
ac dec 40 1k 20G
let vd1 = v(drive)
let vl1 = v(load)
alter vi acmag = 0
alter ii acmag = 1
ac dec 40 1k 20G
let ivi = i(vi)
let tv = -ac1.vd1/ac1.vl1
let ti = -(1 + ivi)/ivi
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let lg = -1
let fu = -1
meas ac lg find tdb at=1e3
meas ac fu when tdb=0 fall=1
if fu lt 0
  echo "det_loop: no unity-gain crossing"
  quit 1
end
let phu = -1000
meas ac phu find tph at=$&fu
if phu lt -999
  echo "det_loop: no phase at the crossing"
  quit 1
end
let pm = 180 + phu
let ugf = fu/1e6
echo "loop_gain_db = $&lg"
echo "ugf_mhz = $&ugf"
echo "pm_deg = $&pm"
.endc
