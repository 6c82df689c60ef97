* vco_band: one band at one tuning voltage
.param band=8 vt=0.9

* SUPPLIES AND CONTROLS
Vsupply vdd 0 {vdd}
Vcore vddcore 0 {vdd}
Vdiv vdddiv 0 {vdd}
Vbuf vddbuf 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 {vt}
Vb3 band3 0 {vdd*floor(band/8)}
Vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 0 {vdd*(band-2*floor(band/2))}

* BIAS CURRENTS
* A 100 uA reference reaches a pfet mirror through 20k; its legs give 100 uA to vco and outbuf and 50 uA to div2_cml.
Iref refin 0 100u
Rref refdiode refin 20k
XMREF refdiode refdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMVCO ibiasvco refdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMOUT ibiasout refdiode vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDIV ibiasdiv refdiode vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* TANK AND ITS LOADS
Xvco outp outn vtune band3 band2 band1 band0 en ibiasvco vddcore 0 vco
Xcoil outp outn 0 coil
Xdiv outp outn divp divn ibiasdiv vdddiv vdddiv 0 div2_cml
Xc2c divp divn clk2g vdddiv 0 cml2cmos
Xbuf outp outn en ibiasout clkout vddbuf 0 outbuf
Cload clkout 0 50f

* The varactor gates and the tail mirror need about 40 ns after the kick, so measures start at 44 ns.
.ic v(outp)=1.0 v(outn)=0.9
.options method=trap

.control
set num_threads=1
tran 1p 56n 0 5p
meas tran tfirst when v(outp)=v(outn) rise=1 td=44n
meas tran tlast when v(outp)=v(outn) rise=25 td=44n
meas tran vmax max v(outp) from=44n to=56n
meas tran vmin min v(outp) from=44n to=56n
meas tran vcm avg v(outp) from=44n to=56n
meas tran supply avg i(Vcore) from=44n to=56n
let vco_freq_ghz = 24/(tlast - tfirst)*1e-9
let vco_swing_v = (vmax - vmin)/2
let vco_ma = -supply*1e3
echo "vco_freq_ghz = $&vco_freq_ghz"
echo "vco_swing_v = $&vco_swing_v"
echo "vco_cm_v = $&vcm"
echo "vco_ma = $&vco_ma"
quit
.endc
.end
