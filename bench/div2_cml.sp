* div2_cml division range from the tank
.param amp=0.3 fin=4.0e9 vcm=0.95
.param rtank=100 ctank=40f
.param cpin=45f ; divider input estimate, used only to set the source amplitude
.param asrc={amp*sqrt(1+(6.2832*fin*rtank*(ctank+cpin))**2)}

* SUPPLIES AND BIAS
Vdiv vdd 0 {vdd}
Vc2c vddc 0 {vdd}
Vbias vddb 0 {vdd}
Ibias vddb ibias 50u

* TANK SOURCE
Vsp srcp 0 sin({vcm} {asrc} {fin})
Vsn srcn 0 sin({vcm} {-asrc} {fin})
Rsp srcp inp {rtank}
Rsn srcn inn {rtank}
Ctp inp 0 {ctank}
Ctn inn 0 {ctank}
Vsense inp pin 0

* DIVIDER AND ITS LOAD
XDUT pin inn outp outn ibias vdd vdd 0 div2_cml
XC2C outp outn clk vddc 0 cml2cmos
XDIV8 clk fb vddc 0 div8_tspc

* START-UP KICK
* A perfectly balanced deck can sit at the divider's symmetric operating point forever. This 1 fC
* pulse stands in for the noise that resolves it in silicon.
Ikick 0 outp pulse(0 10u 0 20p 20p 100p 1)

.options method=trap
.control
set num_threads=1
let allok = 1
let c2cok = 1
let dutymin = 100
let dutymax = 0
let dutyvalid = 1

* FREQUENCY AND COMMON-MODE CASES
set labels = ( f3400 f4000 f4700 f3400_cm800 f4700_cm800 f3400_cm1100 f4700_cm1100 )
compose flist values 3.4e9 4.0e9 4.7e9 3.4e9 4.7e9 3.4e9 4.7e9
compose clist values 0.95 0.95 0.95 0.8 0.8 1.1 1.1
let case = 0
foreach label $labels
  let f = flist[case]
  let cm = clist[case]
  alterparam fin = $&f
  alterparam vcm = $&cm
  reset
  let period = 1/f
  let tstep = period/100
  let tstart = 40*period
  let tstop = 60*period
  tran $&tstep $&tstop $&tstart

  * count edges first, so that no measure below can fail
  let d = v(outp) - v(outn)
  let high = d gt 0
  let last = length(high) - 1
  let rises = high[1,last]*(1 - high[0,last - 1])
  let count = mean(rises)*length(rises)
  let half = v(vddc)[0]/2
  let clkhigh = v(clk) gt half
  let clkrises = clkhigh[1,last]*(1 - clkhigh[0,last - 1])
  let clkcount = mean(clkrises)*length(clkrises)

  * two input periods between successive output edges
  let good = 1
  if count < 9 | count > 11
    let good = 0
  else
    let k = 1
    dowhile k <= 9
      meas tran edge when d=0 rise=$&k > /dev/null
      if k > 1
        if abs((edge - previous)/period - 2) > 0.04
          let good = 0
        end
      end
      let previous = edge
      let k = k + 1
    end
  end
  meas tran swing pp v(outp) > /dev/null
  meas tran inswing pp v(inp) > /dev/null
  if swing < 0.1
    let good = 0
  end
  if good = 0
    let allok = 0
  end
  echo "div2_ok_$label = $&good"
  echo "div2_swing_$label = $&swing"

  * cml2cmos swing and duty
  meas tran clkmin min v(clk) > /dev/null
  meas tran clkmax max v(clk) > /dev/null
  if clkcount < 9
    let c2cok = 0
    let dutyvalid = 0
  else
    let hightime = 0
    let k = 1
    dowhile k <= 8
      meas tran trise when v(clk)=$&half rise=$&k > /dev/null
      meas tran tfall when v(clk)=$&half fall=1 td=$&trise > /dev/null
      let hightime = hightime + (tfall - trise)
      let k = k + 1
    end
    let duty = 100*hightime/(8*2*period)
    if duty < dutymin
      let dutymin = duty
    end
    if duty > dutymax
      let dutymax = duty
    end
    if duty < 40 | duty > 60
      let c2cok = 0
    end
  end
  if clkmin > 0.1*v(vddc)[0] | clkmax < 0.9*v(vddc)[0]
    let c2cok = 0
  end

  if case = 1
    meas tran idiv avg i(Vdiv) > /dev/null
    let ma = -idiv*1e3
    let in_amp = inswing/2
    echo "div2_ma = $&ma"
    echo "div2_in_amp = $&in_amp"

    * input capacitance from the fundamental of the pin current
    linearize v(pin) i(Vsense)
    let w = 2*pi*f
    let cs = cos(w*time)
    let sn = sin(w*time)
    let vre = 2*mean(v(pin)*cs)
    let vim = -2*mean(v(pin)*sn)
    let ire = 2*mean(i(Vsense)*cs)
    let iim = -2*mean(i(Vsense)*sn)
    let cin_ff = 1e15*(iim*vre - ire*vim)/(vre*vre + vim*vim)/w
    echo "div2_cin_ff = $&cin_ff"
  end
  let case = case + 1
end
echo "div2_ok = $&allok"
echo "c2c_ok = $&c2cok"
if dutyvalid = 1
  echo "c2c_duty_min_pct = $&dutymin"
  echo "c2c_duty_max_pct = $&dutymax"
end
quit
.endc
.end
