* vpreset: tap voltages, switch resistance, leakage, supply current and settling into the filter
* Taps are read on vctrl with the filter as load. A switch's resistance is the drop across it over its current with vctrl
* forced 30 mV above its own tap. Leakage is the worst current into vctrl with every select low and vctrl forced
* from 0.4 to 1.3 V. Settling runs from vctrl = 0 after sel_mid rises.

Xpre vctrl sel_lo sel_mid sel_hi vdd 0 vpreset
Xlpf vctrl 0 lpf
Cvco vctrl 0 0.3p $ varactor and pump share of the 1.1 pF on vctrl, an estimate until the vco and cp exist

* SUPPLY AND SELECTS
Vsup vdd 0 {vdd}
Vlo lo_source 0 0
Rlo lo_source sel_lo 300
Vmid mid_source 0 dc 0 pwl(0 0 20n 0 20.05n {vdd})
Rmid mid_source sel_mid 300
Vhi hi_source 0 0
Rhi hi_source sel_hi 300

* FORCING SOURCE
* Rforce is set to 1 Ohm to force vctrl and to 1e15 Ohm to release it.
Vforce force 0 0
Rforce force vctrl 1e15

.ic v(vctrl)=0 v(xlpf.zero)=0
.options method=trap

.control
set num_threads=1
let vsup = @vsup[dc]

* TAPS AND SWITCHES
foreach tap lo mid hi
  alter v{$tap} dc = $&vsup
  alter rforce = 1e15
  op
  let tap_v = v(vctrl)
  echo vpreset_{$tap}_v = $&tap_v
  set tap_{$tap} = $&tap_v
  let supply = -i(vsup)*1e6
  set supply_{$tap} = $&supply

  alter vforce dc = $&tap_v + 0.03
  alter rforce = 1
  op
  let ron = (v(vctrl) - v(xpre.tap_{$tap}))/abs(i(vforce))/1e3
  echo ron_{$tap}_kohm = $&ron
  set ron_{$tap} = $&ron
  alter v{$tap} dc = 0
end
let ron_worst = max(max($ron_lo, $ron_mid), $ron_hi)
echo vpreset_ron_kohm = $&ron_worst
echo vpreset_ua = $supply_mid

* LEAKAGE
alter rforce = 1
dc vforce 0.4 1.3 0.05
let leak = abs(i(vforce))*1e9
let vpreset_leak_na = vecmax(leak)
echo vpreset_leak_na = $&vpreset_leak_na

* SETTLING
alter rforce = 1e15
tran 1n 12u
let target = $tap_mid
meas tran select when v(sel_mid)=$&vsup/2 rise=1
meas tran ten when v(vctrl)=0.9*$&target rise=1
meas tran one when v(vctrl)=0.99*$&target rise=1
let vpreset_settle_us = (one - select)*1e6
let vpreset_tau_us = (one - ten)/ln(10)*1e6
echo vpreset_settle_us = $&vpreset_settle_us
echo vpreset_tau_us = $&vpreset_tau_us
quit
.endc
.end
