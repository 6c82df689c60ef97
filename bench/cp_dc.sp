* cp_dc: pump currents against vctrl, up/down mismatch, supply and off leakage

* SUPPLY AND DRIVERS
Vdd vdd 0 {vdd}
Vss vss 0 0

.subckt drive_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drive_inv

* Switch states are set at the driver inputs, so the pump sees inverted levels.
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd1 lo up_on vdd vss drive_inv
Xd2 hi up_off vdd vss drive_inv
Xd3 lo en_on vdd vss drive_inv
Xd4 hi en_off vdd vss drive_inv

* PUMPS
* One pump per trim code and state on a shared swept vctrl, each behind its own 0 V sense source.
* Pumps A drive up only and pumps B down only. Pump O is disabled with both switch inputs asserted,
* for the leakage into vctrl.
Vvc vctrl 0 0.9
Vsa0 vca0 vctrl 0
Vsb0 vcb0 vctrl 0
Vsa7 vca7 vctrl 0
Vsb7 vcb7 vctrl 0
Vsa15 vca15 vctrl 0
Vsb15 vcb15 vctrl 0
Vso vco vctrl 0
XA0 up_on up_off up_off up_on lo lo lo lo en_on vca0 vdd vss cp
XB0 up_off up_on up_on up_off lo lo lo lo en_on vcb0 vdd vss cp
XA7 up_on up_off up_off up_on lo hi hi hi en_on vca7 vdd vss cp
XB7 up_off up_on up_on up_off lo hi hi hi en_on vcb7 vdd vss cp
XA15 up_on up_off up_off up_on hi hi hi hi en_on vca15 vdd vss cp
XB15 up_off up_on up_on up_off hi hi hi hi en_on vcb15 vdd vss cp
XO up_on up_off up_on up_off hi hi hi hi en_off vco vdd vss cp

* IDLE PUMPS FOR SUPPLY CURRENT
* Both currents flow through the dummy path, as they do between pulses in lock.
Vddi7 vddi7 0 {vdd}
Vddi15 vddi15 0 {vdd}
Vddo vddo 0 {vdd}
Vci7 vci7 0 0.9
Vci15 vci15 0 0.9
Vcio vcio 0 0.9
XI7 up_off up_on up_off up_on lo hi hi hi en_on vci7 vddi7 vss cp
XI15 up_off up_on up_off up_on hi hi hi hi en_on vci15 vddi15 vss cp
XIO up_off up_on up_off up_on hi hi hi hi en_off vcio vddo vss cp

.control
set num_threads=1
dc vvc 0.4 1.3 0.01

foreach code 0 7 15
  let iup = i(vsa{$code})
  let idn = -i(vsb{$code})
  let miss = 200*abs(iup-idn)/(iup+idn)
  let worst = vecmax(miss)
  * index 50 of the sweep is vctrl 0.9 V
  let iup_ua = 1e6*iup[50]
  let idn_ua = 1e6*idn[50]
  echo cp_iup_t{$code}_ua = $&iup_ua
  echo cp_idn_t{$code}_ua = $&idn_ua
  echo cp_mismatch_t{$code}_pct = $&worst
  let iup_lo = 1e6*iup[0]
  let iup_hi = 1e6*iup[length(iup)-1]
  let idn_lo = 1e6*idn[0]
  let idn_hi = 1e6*idn[length(idn)-1]
  echo cp_iup_t{$code}_0v4_ua = $&iup_lo
  echo cp_iup_t{$code}_1v3_ua = $&iup_hi
  echo cp_idn_t{$code}_0v4_ua = $&idn_lo
  echo cp_idn_t{$code}_1v3_ua = $&idn_hi
end

let leak = 1e9*vecmax(abs(i(vso)))
echo cp_off_leak_na = $&leak

op
let supply7 = -1e3*i(vddi7)
let supply15 = -1e3*i(vddi15)
let supplyoff = -1e9*i(vddo)
echo cp_supply_ma = $&supply7
echo cp_supply_t15_ma = $&supply15
echo cp_off_na = $&supplyoff
.endc
.end
