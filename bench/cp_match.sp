CP up and down current match at trim 7, the drawn pump alone

* SUPPLY
Vsup vdd 0 {vdd}

* DRIVERS
* Kit-device copies of the detector's output stages (XMOB and XMOC of netlist/pfd.spice), fed with
* static levels through 200 Ohm, so that the pump's input buffers see the detector's drive.
.subckt pfdout in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pfdout

Vhi hisrc 0 {vdd}
Vlo losrc 0 0
Rhi hisrc hi 200
Rlo losrc lo 200
Xon lo on vdd 0 pfdout
Xoff hi off vdd 0 pfdout

* LOADS
* The filter as netlist/lpf.spice draws it, and 0.5 pF of varactor as a MIM, on each pump's output.
.subckt load vctrl vss
XR vctrl zero vss sky130_fd_pr__res_high_po w=0.69 l=30.73
XC1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
XCV vctrl vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends load

* PUMPS
* Trim 7 (0111). Pump A has up on and pump B has down on; each output sits behind its own 0 V sense
* source on the swept control voltage.
Vvc vctrl 0 0.9
Vsa vca vctrl 0
Vsb vcb vctrl 0
XA on off off on lo hi hi hi on vca vdd 0 cp
XB off on on off lo hi hi hi on vcb vdd 0 cp
XLA vca 0 load
XLB vcb 0 load

.control
set num_threads=1
dc vvc 0.4 1.3 0.05
let iup = i(vsa)
let idn = -i(vsb)
let miss = 100*abs(iup-idn)/idn
* points 0, 10 and 18 are vctrl 0.4, 0.9 and 1.3 V
let iup_0v4 = 1e6*iup[0]
let idn_0v4 = 1e6*idn[0]
let iup_0v9 = 1e6*iup[10]
let idn_0v9 = 1e6*idn[10]
let iup_1v3 = 1e6*iup[18]
let idn_1v3 = 1e6*idn[18]
let worst = max(max(miss[0], miss[10]), miss[18])
let sweep = vecmax(miss)
echo "iup_0v4_ua = $&iup_0v4"
echo "idn_0v4_ua = $&idn_0v4"
echo "iup_0v9_ua = $&iup_0v9"
echo "idn_0v9_ua = $&idn_0v9"
echo "iup_1v3_ua = $&iup_1v3"
echo "idn_1v3_ua = $&idn_1v3"
echo "mismatch_pct = $&worst"
echo "mismatch_sweep_pct = $&sweep"
.endc
.end
