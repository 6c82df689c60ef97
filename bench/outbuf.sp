* outbuf: driven from the tank near 4.1 GHz
.param band=4 vt=1.0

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
* The macro's own constant-gm bias. A regular pfet mirror starved the tail at ss, -40 C, 1.71 V.
Xbias en ibiasvco ibiasdiv ibiasc2c ibiasout vdd 0 bias

* TANK AND ITS LOADS
Xvco outp outn vtune band3 band2 band1 band0 en ibiasvco vddcore 0 vco
Xcoil outp outn 0 coil
Xdiv outp outn divp divn ibiasdiv vdddiv vdddiv 0 div2_cml
Xc2c divp divn clk2g vdddiv 0 cml2cmos

* BUFFER
Xbuf outp outn en ibiasout clkout vddbuf 0 outbuf
Cload clkout 0 50f

.ic v(outp)=1.0 v(outn)=0.9
.options method=trap

.control
set num_threads=1
tran 1p 56n 0 5p
let half = v(vdd)[0]/2
meas tran tfirst when v(clkout)=$&half rise=1 td=44n
meas tran tlast when v(clkout)=$&half rise=21 td=44n
let period = (tlast - tfirst)/20
let high = 0
let swing = 10
let k = 1
while k <= 20
  let next = k + 1
  meas tran trise when v(clkout)=$&half rise=$&k td=44n
  meas tran tnext when v(clkout)=$&half rise=$&next td=44n
  meas tran tfall when v(clkout)=$&half fall=1 td=$&trise
  meas tran peak max v(clkout) from=$&trise to=$&tnext
  meas tran trough min v(clkout) from=$&trise to=$&tnext
  let high = high + tfall - trise
  if peak - trough < swing
    let swing = peak - trough
  end
  let k = k + 1
end
meas tran supply avg i(Vbuf) from=44n to=56n
let outbuf_freq_ghz = 1e-9/period
let outbuf_swing_v = swing
let outbuf_duty_pct = 100*high/20/period
let outbuf_ma = -supply*1e3
echo "outbuf_freq_ghz = $&outbuf_freq_ghz"
echo "outbuf_swing_v = $&outbuf_swing_v"
echo "outbuf_duty_pct = $&outbuf_duty_pct"
echo "outbuf_ma = $&outbuf_ma"
quit
.endc
.end
