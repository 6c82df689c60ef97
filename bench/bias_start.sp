* bias_start: start-up from en and from the supply ramp, output currents, core and off current

.subckt drive_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drive_inv

* Diode-connected input device of a consumer, behind a 0 V sense source
.subckt load in vss
Vsense in d 0
XD d d vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends load

.csparam vsupply={vdd}
Vss vss 0 0

* CASE A
* The supply ramps in 10 us with en low and settles. en rises at 30 us, is low again from 40.0 to 40.1 us.
Vdda vdda 0 pwl(0 0 10u {vdd})
Vena enai 0 pwl(0 {vdd} 30u {vdd} 30.00004u 0 40u 0 40.00004u {vdd} 40.1u {vdd} 40.10004u 0)
Xdena enai ena vdda vss drive_inv
Xba ena va_vco va_div va_c2c va_out vdda vss bias
Xla1 va_vco vss load
Xla2 va_div vss load
Xla3 va_c2c vss load
Xla4 va_out vss load

* CASE B
* en is held high through its driver while the supply ramps.
Vddb vddb 0 pwl(0 0 10u {vdd})
Xdenb vss enb vddb vss drive_inv
Xbb enb vb_vco vb_div vb_c2c vb_out vddb vss bias
Xlb1 vb_vco vss load
Xlb2 vb_div vss load
Xlb3 vb_c2c vss load
Xlb4 vb_out vss load

.options method=trap
.control
set num_threads=1
tran 1n 45u 0 2n

let half = vsupply/2
let never = 1e3

* Final currents before the en toggle
meas tran vco_a find v.xla1.vsense#branch at=39.9u
meas tran div_a find v.xla2.vsense#branch at=39.9u
meas tran c2c_a find v.xla3.vsense#branch at=39.9u
meas tran out_a find v.xla4.vsense#branch at=39.9u
meas tran supply_a find i(vdda) at=39.9u
meas tran off_a find i(vdda) at=29.9u
meas tran vco_b find v.xlb1.vsense#branch at=44.9u

* First time after each reference instant at which ibias_vco is at 90 % of its final value
let on_a = v.xla1.vsense#branch gt 0.9*vco_a
let on_b = v.xlb1.vsense#branch gt 0.9*vco_b
let en_high = v(ena) gt half

let en_rise1 = vecmin(time + never*(1 - en_high*(time gt 20u)))
let start1 = vecmin(time + never*(1 - on_a*(time ge en_rise1))) - en_rise1
let en_rise2 = vecmin(time + never*(1 - en_high*(time gt 40.05u)))
let start2 = vecmin(time + never*(1 - on_a*(time ge en_rise2))) - en_rise2
let ramp90 = vecmin(time + never*(1 - (v(vddb) gt 0.9*vsupply)))
let start3 = vecmin(time + never*(1 - on_b*(time ge ramp90))) - ramp90

* A core that never left its zero-current state also meets 90 % of its own final value, so a final
* ibias_vco below half the nominal 100 uA counts as no start.
if vco_a lt 50e-6
  let start1 = never
  let start2 = never
end
if vco_b lt 50e-6
  let start3 = never
end

let worst = max(max(start1, start2), start3)
if worst gt 1
  let worst_ns = 1e9
else
  let worst_ns = worst*1e9
end
let start1_ns = start1*1e9
let start2_ns = start2*1e9
let start3_ns = start3*1e9
let vco_ua = vco_a*1e6
let div_ua = div_a*1e6
let c2c_ua = c2c_a*1e6
let out_ua = out_a*1e6
let core_ua = (-supply_a - vco_a - div_a - c2c_a - out_a)*1e6
let off_na = -off_a*1e9

echo bias_start_en_ns = $&start1_ns
echo bias_start_toggle_ns = $&start2_ns
echo bias_start_ramp_ns = $&start3_ns
echo bias_start_ns = $&worst_ns
echo bias_vco_ua = $&vco_ua
echo bias_div_ua = $&div_ua
echo bias_c2c_ua = $&c2c_ua
echo bias_out_ua = $&out_ua
echo bias_core_ua = $&core_ua
echo bias_off_na = $&off_na
.endc
.end
