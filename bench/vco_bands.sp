* vco_bands: band table at vtune 0.4, 0.9 and 1.3 V
.param band=0 vt=0.9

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

* RESULT VECTORS
* Results go into the const plot, because every tran opens a plot of its own.
setplot const
let flo = vector(16)
let fmid = vector(16)
let fhi = vector(16)
let fdown = vector(16)
let fup = vector(16)
let swing = vector(16)
let current = vector(16)

* BAND SWEEP
let b = 0
while b < 16
  foreach v 0.4 0.9 1.3
    alterparam band = $&b
    alterparam vt = $v
    reset
    tran 1p 56n 0 5p
    meas tran tfirst when v(outp)=v(outn) rise=1 td=44n
    meas tran tlast when v(outp)=v(outn) rise=25 td=44n
    meas tran vmax max v(outp) from=44n to=56n
    meas tran vmin min v(outp) from=44n to=56n
    meas tran supply avg i(Vcore) from=44n to=56n
    let freq = 24/(tlast-tfirst)*1e-9
    let half = (vmax-vmin)/2
    let ma = -supply*1e3
    set freq = "$&freq"
    set half = "$&half"
    set ma = "$&ma"
    setplot const
    if $v = 0.4
      let flo[b] = $freq
    end
    if $v = 0.9
      let fmid[b] = $freq
      let swing[b] = $half
      let current[b] = $ma
    end
    if $v = 1.3
      let fhi[b] = $freq
    end
  end
  let b = b + 1
end

* GAIN AT 0.9 V
foreach band 0 8 15
  foreach v 0.8 1.0
    alterparam band = $band
    alterparam vt = $v
    reset
    tran 1p 56n 0 5p
    meas tran tfirst when v(outp)=v(outn) rise=1 td=44n
    meas tran tlast when v(outp)=v(outn) rise=25 td=44n
    let freq = 24/(tlast-tfirst)*1e-9
    set freq = "$&freq"
    setplot const
    if $v = 0.8
      let fdown[$band] = $freq
    else
      let fup[$band] = $freq
    end
  end
end

* TABLE
setplot const
let b = 0
while b < 16
  let f1 = flo[b]
  let f2 = fmid[b]
  let f3 = fhi[b]
  echo "f04_ghz_band$&b = $&f1"
  echo "f09_ghz_band$&b = $&f2"
  echo "f13_ghz_band$&b = $&f3"
  let b = b + 1
end

* COVERAGE
* The covered span grows from 4.0 GHz over every band that touches it, so a gap anywhere ends it.
let bottom = vector(16)
let top = vector(16)
let b = 0
while b < 16
  let bottom[b] = flo[b]
  let top[b] = fhi[b]
  if fhi[b] < flo[b]
    let bottom[b] = fhi[b]
    let top[b] = flo[b]
  end
  let b = b + 1
end
let cover_low_ghz = 4.0
let cover_high_ghz = 4.0
let pass = 0
while pass < 16
  let b = 0
  while b < 16
    if bottom[b] <= cover_high_ghz & top[b] >= cover_low_ghz
      if bottom[b] < cover_low_ghz
        let cover_low_ghz = bottom[b]
      end
      if top[b] > cover_high_ghz
        let cover_high_ghz = top[b]
      end
    end
    let b = b + 1
  end
  let pass = pass + 1
end

* OVERLAP
let band_overlap_pct = 100
let b = 0
while b < 15
  let upper = top[b]
  if top[b+1] < upper
    let upper = top[b+1]
  end
  let lower = bottom[b]
  if bottom[b+1] > lower
    let lower = bottom[b+1]
  end
  let narrow = top[b] - bottom[b]
  if top[b+1] - bottom[b+1] < narrow
    let narrow = top[b+1] - bottom[b+1]
  end
  let share = 100*(upper - lower)/narrow
  if share < band_overlap_pct
    let band_overlap_pct = share
  end
  let b = b + 1
end

* GAIN AND SWING
let kvco_band0_mhz_v = (fup[0] - fdown[0])/0.2*1e3
let kvco_band8_mhz_v = (fup[8] - fdown[8])/0.2*1e3
let kvco_band15_mhz_v = (fup[15] - fdown[15])/0.2*1e3
let vco_swing_min_v = vecmin(swing)
let vco_swing_max_v = vecmax(swing)
let vco_ma_max = vecmax(current)
echo "cover_low_ghz = $&cover_low_ghz"
echo "cover_high_ghz = $&cover_high_ghz"
echo "band_overlap_pct = $&band_overlap_pct"
echo "kvco_band0_mhz_v = $&kvco_band0_mhz_v"
echo "kvco_band8_mhz_v = $&kvco_band8_mhz_v"
echo "kvco_band15_mhz_v = $&kvco_band15_mhz_v"
echo "vco_swing_min_v = $&vco_swing_min_v"
echo "vco_swing_max_v = $&vco_swing_max_v"
echo "vco_ma_max = $&vco_ma_max"
quit
.endc
.end
