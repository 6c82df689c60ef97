* vco_startup: small-signal loop gain at the start-up operating point
.param band=0 vt=0.4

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
Xbuf outp outn en ibiasout clkout vddbuf 0 outbuf
Cload clkout 0 50f

* DIFFERENTIAL PROBE
Iprobe outp outn dc 0 ac 1

.control
set num_threads=1
setplot const
let gain = vector(16)
let fstart = vector(16)

* The probe sees the tank and the negative conductance of both pairs at once, so adding the
* pairs' own gm back gives the tank loss alone.
foreach band 0 8 15
  alterparam band = $band
  reset
  op
  let gm = (@m.xvco.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xvco.xmp1.msky130_fd_pr__pfet_01v8[gm])/2
  set gm = "$&gm"
  ac lin 801 2.5g 5.5g
  let admittance = 1/v(outn,outp)
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  meas ac fzero when susceptance=0 cross=1
  meas ac net find conductance at=fzero
  let loopgain = $gm/(net + $gm)
  let fghz = fzero/1e9
  set loopgain = "$&loopgain"
  set fghz = "$&fghz"
  setplot const
  let gain[$band] = $loopgain
  let fstart[$band] = $fghz
  let gmms = $gm*1e3
  echo "vco_start_gm_ms_band$band = $&gmms"
  echo "vco_start_freq_ghz_band$band = $fghz"
  echo "vco_loop_gain_band$band = $loopgain"
end
let worst = gain[0]
if gain[8] < worst
  let worst = gain[8]
end
if gain[15] < worst
  let worst = gain[15]
end
echo "vco_loop_gain_min = $&worst"
quit
.endc
.end
