* bias_vco_start: oscillator start in the power-up sequence, bias enabled 4.096 us ahead of the vco

.subckt drive_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drive_inv

.csparam vsupply={vdd}
Vss vss 0 0
Vdd vdd 0 pwl(0 0 10u {vdd})

* ENABLES
* One circuit with the toggle takes both cases, because two circuits would both pay for every fine step.
* Case A: en_bias rises at 15 us and en_vco 4.096 us later. Each window follows START for its first
* 160 ns, so a start later than 154 ns reads as no start.
* Case B: both enables low for 100 ns at the end of window A, then the same sequence again.
Venbias enbiasi 0 pwl(0 {vdd} 15u {vdd} 15.00004u 0 19.256u 0 19.25604u {vdd} 19.356u {vdd} 19.35604u 0)
Venvco envcoi 0 pwl(0 {vdd} 19.096u {vdd} 19.09604u 0 19.256u 0 19.25604u {vdd} 23.452u {vdd} 23.45204u 0)
Xdenbias enbiasi en_bias vdd vss drive_inv
Xdenvco envcoi en_vco vdd vss drive_inv

* BAND 8
Vband3 band3 vdd 0
Vband2 band2 vss 0
Vband1 band1 vss 0
Vband0 band0 vss 0

* PRESET AND FILTER
* vctrl sees the preset ladder's mid tap, two 45 kOhm halves in parallel, with the loop filter on it.
* The tap is held from power-up, so vctrl sits at VDD/2 when en_vco rises.
Rupper vdd vctrl 45k
Rlower vctrl vss 45k
Xlpf vctrl vss lpf

* BIAS
Xbias en_bias ibias_vco ibias_div ibias_c2c ibias_out vdd vss bias
XDc2c ibias_c2c ibias_c2c vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OSCILLATOR AND ITS LOADS
Xvco outp outn vctrl band3 band2 band1 band0 en_vco ibias_vco vdd vss vco
Xcoil outp outn vss coil
Xdiv2 outp outn div2p div2n ibias_div en_vco vdd vss div2_cml
Xc2c div2p div2n clk2g vdd vss cml2cmos
Xoutbuf outp outn en_vco ibias_out clkout vdd vss outbuf
Cload clkout vss 50f

* STEP PACER
* ngspice has one step limit for the whole run, and 5 ps over the 19 us ahead of the first window would
* take four million steps. Instead a 30 GHz quadrature pair on two capacitors, gated on in the oscillator
* windows only, holds the truncation-error step near 50 steps an oscillator cycle there. It is not connected
* to the circuit. Against a 90 GHz pair (1.4 to 2.5 ps steps) it moved the start at ss, -40 C by 0.5 ns and
* the final swing by 3 mV, and took 101 CPU-s against 251. div2_cml follows en_vco, so the BIAS periods
* are quiet and take few steps.
Vpacegate pace_gate 0 pwl(0 0 19.095u 0 19.09501u 1 19.256u 1 19.25601u 0 23.451u 0 23.45101u 1)
Bpacesin pace_sin 0 V = 1 + 0.5*v(pace_gate)*sin(1.885e11*time)
Bpacecos pace_cos 0 V = 1 + 0.5*v(pace_gate)*cos(1.885e11*time)
Cpacesin pace_sin 0 1p
Cpacecos pace_cos 0 1p

.options method=trap
.control
set num_threads=1
save v(outp) v(outn) v(div2p) v(div2n) v(en_vco)
tran 1n 23.612u 0 2n

let half = vsupply/2
let never = 1e3
let tank = v(outp) - v(outn)
let en_high = v(en_vco) gt half

* en_vco edges
let rise = vector(2)
let rise[0] = vecmin(time + never*(1 - en_high*(time gt 19u)))
let rise[1] = vecmin(time + never*(1 - en_high*(time gt 23.4u)))
let start = vector(2)
let swing = vector(2)

foreach case 0 1
  let enable_time = rise[$case]
  let window_end = enable_time + 154n
  let settled = window_end - 20n

  * Final state: peak of the differential swing, swing per side, divider toggling in the last ns
  meas tran peak max tank from=$&settled to=$&window_end > /dev/null
  meas tran trough min tank from=$&settled to=$&window_end > /dev/null
  meas tran highp max v(outp) from=$&settled to=$&window_end > /dev/null
  meas tran lowp min v(outp) from=$&settled to=$&window_end > /dev/null
  meas tran highn max v(outn) from=$&settled to=$&window_end > /dev/null
  meas tran lown min v(outn) from=$&settled to=$&window_end > /dev/null
  let amplitude = (peak - trough)/2
  let swing[$case] = min((highp - lowp)/2, (highn - lown)/2)
  let look_from = window_end - 1n
  let edge_up = never
  let edge_down = never
  meas tran edge_up when v(div2p)=v(div2n) rise=1 td=$&look_from > /dev/null
  meas tran edge_down when v(div2p)=v(div2n) fall=1 td=$&look_from > /dev/null
  let toggling = (edge_up le window_end)*(edge_down le window_end)

  * First time the tank reaches 90 % of its final peak
  let above = abs(tank) ge 0.9*amplitude
  let ready = vecmin(time + never*(1 - above*(time ge enable_time)))

  * Then the earliest time from there on with both divider edges in the ns before it. Each pass moves
  * to the later of the two first edges, because no earlier time can have both.
  let found = 0
  let pass = 0
  while (found eq 0) and (pass lt 100)
    let look_from = ready - 1n
    let edge_up = never
    let edge_down = never
    meas tran edge_up when v(div2p)=v(div2n) rise=1 td=$&look_from > /dev/null
    meas tran edge_down when v(div2p)=v(div2n) fall=1 td=$&look_from > /dev/null
    let later = max(edge_up, edge_down)
    if later le ready
      let found = 1
    else
      let ready = later
    end
    let pass = pass + 1
  end

  * A dead tank also meets 90 % of its own final peak at once, so a final swing under 100 mV per
  * side, or a divider that has stopped, counts as no start.
  let good = found*toggling*(swing[$case] ge 0.1)*(ready le window_end)
  if good eq 1
    let start[$case] = ready - enable_time
  else
    let start[$case] = never
  end
end

* Tank frequency over 32 cycles at the end of the run
let look_from = rise[1] + 142n
let cycle_first = 0
let cycle_last = never
meas tran cycle_first when v(outp)=v(outn) rise=1 td=$&look_from > /dev/null
meas tran cycle_last when v(outp)=v(outn) rise=33 td=$&look_from > /dev/null
let freq_ghz = 32/(cycle_last - cycle_first)*1e-9
if swing[1] lt 0.1
  let freq_ghz = 0
end

let worst = max(start[0], start[1])
if worst gt 1
  let worst_ns = 1e9
else
  let worst_ns = worst*1e9
end
let start_a_ns = start[0]*1e9
let start_b_ns = start[1]*1e9
if start[0] gt 1
  let start_a_ns = 1e9
end
if start[1] gt 1
  let start_b_ns = 1e9
end
let swing_mv = swing[1]*1e3

echo vco_start_en_ns = $&start_a_ns
echo vco_start_toggle_ns = $&start_b_ns
echo vco_start_ns = $&worst_ns
echo vco_start_swing_mv = $&swing_mv
echo vco_start_freq_ghz = $&freq_ghz
.endc
.end
