* div2_cml and cml2cmos behind a stopped tank with en_vco high
.param band=8

* SUPPLIES AND CONTROLS
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vtune vtune 0 {vdd/2}
Vb3 band3 0 {vdd*floor(band/8)}
Vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb0 band0 0 {vdd*(band-2*floor(band/2))}

* STOPPED TANK
* The oscillator and its bias run as in the macro, but a short across the tank holds outp at outn, so
* the divider sees no clock and its inputs rest at the common mode that the core sets.
Xbias en ibiasvco ibiasdiv ibiasc2c ibiasout vdd 0 bias
Xvco outp outn vtune band3 band2 band1 band0 en ibiasvco vdd 0 vco
Xcoil outp outn 0 coil
Vstop outp outn 0

* DIVIDER AND ITS LOADS
Xdiv outp outn divp divn ibiasdiv en vdd 0 div2_cml
Xc2c divp divn clk2g vdd 0 cml2cmos
Xdiv8 clk2g fb vdd 0 div8_tspc
Cfb fb 0 10f ; detector fb input with its route

* START-UP KICK
* The same 1 fC pulse as the div2_cml bench, to break the divider's symmetric state.
Ikick 0 divp pulse(0 10u 0 20p 20p 100p 1)

.options method=trap
.control
set num_threads=1
tran 2p 60n 0 5p

* EDGE COUNTS
* Rising crossings from 20 to 60 ns are counted on the vectors first, so that no measure can fail.
let window = time ge 20n
let half = v(vdd)[0]/2
let d = v(divp) - v(divn)
let last = length(time) - 1
let dhigh = d gt 0
let chigh = v(clk2g) gt half
let fhigh = v(fb) gt half
let drise = dhigh[1,last]*(1 - dhigh[0,last - 1])*window[1,last]
let crise = chigh[1,last]*(1 - chigh[0,last - 1])*window[1,last]
let frise = fhigh[1,last]*(1 - fhigh[0,last - 1])*window[1,last]
let div2_edges = mean(drise)*length(drise)
let c2c_edges = mean(crise)*length(crise)
let div8_edges = mean(frise)*length(frise)

meas tran tank_cm_v avg v(outp) from=20n to=60n
meas tran div2_swing_v pp v(divp) from=20n to=60n
meas tran c2c_min_v min v(clk2g) from=20n to=60n
meas tran c2c_max_v max v(clk2g) from=20n to=60n
meas tran div2_ma avg i(Vsupply) from=20n to=60n

* FREQUENCIES
* Each frequency runs from the second to the last rising edge in the window and reads zero when
* fewer than three edges were found.
let div2_free_ghz = 0
let c2c_free_ghz = 0
let div8_free_mhz = 0
if div2_edges >= 3
  let n = div2_edges
  meas tran ta when v(divp)=v(divn) rise=2 td=20n
  meas tran tb when v(divp)=v(divn) rise=$&n td=20n
  let div2_free_ghz = 1e-9*(n - 2)/(tb - ta)
end
if c2c_edges >= 3
  let n = c2c_edges
  meas tran ta when v(clk2g)=$&half rise=2 td=20n
  meas tran tb when v(clk2g)=$&half rise=$&n td=20n
  let c2c_free_ghz = 1e-9*(n - 2)/(tb - ta)
end
if div8_edges >= 3
  let n = div8_edges
  meas tran ta when v(fb)=$&half rise=2 td=20n
  meas tran tb when v(fb)=$&half rise=$&n td=20n
  let div8_free_mhz = 1e-6*(n - 2)/(tb - ta)
end

* A full-swing clock at the converter output is what the counter would take for an oscillator.
let c2c_full = (c2c_min_v lt 0.1*v(vdd)[0])*(c2c_max_v gt 0.9*v(vdd)[0])
let div2_free_runs = (c2c_edges gt 2)*c2c_full
let tank_equiv_ghz = 2*c2c_free_ghz
let supply_ma = -div2_ma*1e3
echo "div2_free_runs = $&div2_free_runs"
echo "div2_edges = $&div2_edges"
echo "c2c_edges = $&c2c_edges"
echo "div8_edges = $&div8_edges"
echo "div2_free_ghz = $&div2_free_ghz"
echo "c2c_free_ghz = $&c2c_free_ghz"
echo "tank_equiv_ghz = $&tank_equiv_ghz"
echo "div8_free_mhz = $&div8_free_mhz"
echo "tank_cm = $&tank_cm_v"
echo "div2_swing = $&div2_swing_v"
echo "c2c_min = $&c2c_min_v"
echo "c2c_max = $&c2c_max_v"
echo "supply_ma = $&supply_ma"
quit
.endc
.end
