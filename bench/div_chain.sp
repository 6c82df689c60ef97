* feedback divider chain from the tank to fb and clk_count
.param amp=0.5 fin=4.0e9 vcm=0.95
.param rtank=100 ctank=40f
.param cpin=45f ; divider input estimate, used only to set the source amplitude
.param asrc={amp*sqrt(1+(6.2832*fin*rtank*(ctank+cpin))**2)}

* SUPPLIES AND BIAS
Vdiv2 vdd2 0 {vdd}
Vc2c vddc 0 {vdd}
Vdiv8 vdd8 0 {vdd}
Vdiv4 vdd4 0 {vdd}
Vbias vddb 0 {vdd}
Ibias vddb ibias 50u

* TANK SOURCE
Vsp srcp 0 sin({vcm} {asrc} {fin})
Vsn srcn 0 sin({vcm} {-asrc} {fin})
Rsp srcp inp {rtank}
Rsn srcn inn {rtank}
Ctp inp 0 {ctank}
Ctn inn 0 {ctank}

* CHAIN
XDIV2 inp inn div2p div2n ibias vdd2 vdd2 0 div2_cml
XC2C div2p div2n clk vddc 0 cml2cmos
XDIV8 clk fb vdd8 0 div8_tspc
XDIV4 fb count vdd4 0 div4_tspc
Cfb fb 0 25f ; pfd fb input and the wire to it
Ccount count 0 30f ; counter clock input and the wire to it

* START-UP KICK
* A perfectly balanced deck can sit at the divider's symmetric operating point forever. This 1 fC
* pulse stands in for the noise that resolves it in silicon.
Ikick 0 div2p pulse(0 10u 0 20p 20p 100p 1)

.options method=trap
.control
set num_threads=1
let period = 1/4.0e9
let tstep = period/100
let tstart = 80*period
let tstop = 336*period
tran $&tstep $&tstop $&tstart
let half = v(vdd2)[0]/2
let din = v(inp) - v(inn)
let dout = v(div2p) - v(div2n)

* EDGE COUNTS
* Every measure below is taken only when its edge is known to exist, so none can fail.
let last = length(din) - 1
let high = v(fb) gt half
let up = high[1,last]*(1 - high[0,last - 1])
let fbrises = mean(up)*length(up)
let high = v(count) gt half
let up = high[1,last]*(1 - high[0,last - 1])
let countrises = mean(up)*length(up)
let high = v(clk) gt half
let up = high[1,last]*(1 - high[0,last - 1])
let clkrises = mean(up)*length(up)
let high = v(xdiv8.q1) gt half
let down = high[0,last - 1]*(1 - high[1,last])
let q1falls = mean(down)*length(down)
let high = v(xdiv8.q2) gt half
let down = high[0,last - 1]*(1 - high[1,last])
let q2falls = mean(down)*length(down)
let high = dout gt 0
let up = high[1,last]*(1 - high[0,last - 1])
let doutrises = mean(up)*length(up)

* RATIOS AT FB AND AT THE DIV4 OUTPUT
let ok = 1
if fbrises < 15 | fbrises > 17 | countrises < 3 | countrises > 5
  let ok = 0
else
  let k = 1
  dowhile k <= 14
    meas tran edge when v(fb)=$&half rise=$&k > /dev/null
    if k > 1
      if abs((edge - previous)/period - 16) > 0.2
        let ok = 0
      end
    end
    let previous = edge
    let k = k + 1
  end
  let k = 1
  dowhile k <= 3
    meas tran edge when v(count)=$&half rise=$&k > /dev/null
    if k > 1
      if abs((edge - previous)/period - 64) > 0.5
        let ok = 0
      end
    end
    let previous = edge
    let k = k + 1
  end
end
echo "div_ratio_ok = $&ok"

* DELAY BY STAGE
* Each stage is paired with the edge of its own clock that causes it. Every stage delay is shorter
* than the period of that clock, so each one is taken modulo that period.
if ok = 1 & q1falls > 0 & q2falls > 0 & clkrises > 0 & doutrises > 0
  meas tran tfb when v(fb)=$&half rise=4 > /dev/null
  meas tran tq2 when v(xdiv8.q2)=$&half fall=1 > /dev/null
  meas tran tq1 when v(xdiv8.q1)=$&half fall=1 > /dev/null
  meas tran tclk when v(clk)=$&half rise=1 > /dev/null
  meas tran tdiv when dout=0 rise=1 > /dev/null
  meas tran tin when din=0 fall=1 > /dev/null
  let dq3 = (tfb - tq2) - 8*period*floor((tfb - tq2)/(8*period))
  let dq2 = (tq2 - tq1) - 4*period*floor((tq2 - tq1)/(4*period))
  let dq1 = (tq1 - tclk) - 2*period*floor((tq1 - tclk)/(2*period))
  let dc2c = (tclk - tdiv) - 2*period*floor((tclk - tdiv)/(2*period))
  let ddiv2 = (tdiv - tin) - period*floor((tdiv - tin)/period)
  let div2_delay_ps = ddiv2*1e12
  let c2c_delay_ps = dc2c*1e12
  let div8_delay_ps = (dq1 + dq2 + dq3)*1e12
  let div_delay_ps = div2_delay_ps + c2c_delay_ps + div8_delay_ps
  echo "div2_delay_ps = $&div2_delay_ps"
  echo "c2c_delay_ps = $&c2c_delay_ps"
  echo "div8_delay_ps = $&div8_delay_ps"
  echo "div_delay_ps = $&div_delay_ps"
end

* CML2CMOS DUTY
if clkrises >= 10
  let hightime = 0
  let k = 2
  dowhile k <= 9
    meas tran trise when v(clk)=$&half rise=$&k > /dev/null
    meas tran tfall when v(clk)=$&half fall=1 td=$&trise > /dev/null
    let hightime = hightime + (tfall - trise)
    let k = k + 1
  end
  let cml2cmos_duty_pct = 100*hightime/(8*2*period)
  echo "cml2cmos_duty_pct = $&cml2cmos_duty_pct"
end

* SUPPLY CURRENTS OVER FOUR FB PERIODS
let tend = tstart + 64*4*period
meas tran i2 avg i(Vdiv2) from=$&tstart to=$&tend > /dev/null
meas tran ic avg i(Vc2c) from=$&tstart to=$&tend > /dev/null
meas tran i8 avg i(Vdiv8) from=$&tstart to=$&tend > /dev/null
meas tran i4 avg i(Vdiv4) from=$&tstart to=$&tend > /dev/null
let div2_ma = -i2*1e3
let c2c_ma = -ic*1e3
let div8_ma = -i8*1e3
let div4_ma = -i4*1e3
echo "div2_ma = $&div2_ma"
echo "c2c_ma = $&c2c_ma"
echo "div8_ma = $&div8_ma"
echo "div4_ma = $&div4_ma"
quit
.endc
.end
