cml_buffer bench: output swing, delay, supply current and input capacitance, driven like the tank
* P and N: 0.5 V peak differential at 12 GHz around VDD, each through 10 Ohm (a tank-like low
* source impedance); 50 fF on each output (the doubler's input, bench element). VBB comes from the bias
* cell (IBIAS PTAT from the bench). The buffer has its own supply source, so its current is read alone.
.param fin=12g

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
bib vdd ibias I=100u*(temper+273.15)/300.15
rib vdd ibias 1meg
ven en 0 {vdd}
xbias ibias en vbt vbc vbb vbd vbs vdd 0 bias
* the tail line VBT carries its own load (the tail units), as in the core
xdac vbt vbc tail en 0 0 0 0 0 vdd 0 tail_dac
vtl tail 0 0.6

vps ps 0 dc {vdd} ac 0.5 sin({vdd} 0.25 {fin} 0 0 0)
vns ns 0 dc {vdd} ac -0.5 sin({vdd} -0.25 {fin} 0 0 0)
rps ps p 10
rns ns n 10
xbuf p n outp outn vbb vddb 0 cml_buffer
cop outp 0 50f
con outn 0 50f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(p) v(n) v(outp) v(outn) i(vddb) i(vps) v(vbb) v(xbuf.cs) v(xbuf.gp)
ac lin 1 12e9 12e9
let yin = -i(vps)/(v(p) - v(n))
let cin_ff = imag(yin)/(2*pi*12e9)*1e15
let rin_kohm = 1/real(yin)/1e3
echo "cin_diff_ff = $&cin_ff"
echo "rin_diff_kohm = $&rin_kohm"
tran 0.5p 4n 0 0.5p
let vdin = v(p) - v(n)
let vdout = v(outp) - v(outn)
meas tran opmax max v(outp) from=2n to=4n
meas tran opmin min v(outp) from=2n to=4n
meas tran onmax max v(outn) from=2n to=4n
meas tran onmin min v(outn) from=2n to=4n
meas tran ocm avg v(outp) from=2n to=4n
meas tran isup avg i(vddb) from=2n to=4n
meas tran tin when vdin=0 rise=1 from=2n
meas tran tout when vdout=0 rise=1 from=$&tin
meas tran vcs avg v(xbuf.cs) from=2n to=4n
meas tran vg avg v(xbuf.gp) from=2n to=4n
meas tran gmax max v(xbuf.gp) from=2n to=4n
meas tran gmin min v(xbuf.gp) from=2n to=4n
meas tran vb avg v(vbb) from=2n to=4n
let swp = (opmax - opmin)/2
let swn = (onmax - onmin)/2
let delay_ps = (tout - tin)*1e12
let isup_ma = -isup*1e3
echo "swing_outp_v = $&swp"
echo "swing_outn_v = $&swn"
echo "out_cm_v = $&ocm"
echo "delay_ps = $&delay_ps"
echo "isupply_ma = $&isup_ma"
echo "vcs_v = $&vcs"
echo "vgate_cm_v = $&vg"
let gsw = (gmax - gmin)/2
echo "gate_swing_v = $&gsw"
echo "vbb_v = $&vb"
.endc
.end
