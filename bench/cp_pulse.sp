* cp_pulse: net charge per reference cycle in the locked case, and dummy amplifier bandwidth

Vdd vdd 0 {vdd}
Vss vss 0 0

.subckt drive_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive_inv

* SWITCH DRIVE
* up and dn are both high for 300 ps (50 % to 50 %) every 4 ns, as in lock. Sources have 40 ps edges.
Vupi upi 0 pulse({vdd} 0 2n 40p 40p 260p 4n)
Vupbi upbi 0 pulse(0 {vdd} 2n 40p 40p 260p 4n)
Vdni dni 0 pulse({vdd} 0 2n 40p 40p 260p 4n)
Vdnbi dnbi 0 pulse(0 {vdd} 2n 40p 40p 260p 4n)
Xdup upi up vdd vss drive_inv
Xdupb upbi upb vdd vss drive_inv
Xddn dni dn vdd vss drive_inv
Xddnb dnbi dnb vdd vss drive_inv

* Trim 7 (152 uA), near the typical trim of 150 uA
Vhi hi 0 {vdd}
Vlo lo 0 0

* PUMPS INTO THE FILTER AT THREE CONTROL VOLTAGES
Xcp1 up upb dn dnb lo hi hi hi hi vc1 vdd vss cp
Xcp2 up upb dn dnb lo hi hi hi hi vc2 vdd vss cp
Xcp3 up upb dn dnb lo hi hi hi hi vc3 vdd vss cp
Vs1 vc1 vl1 0
Vs2 vc2 vl2 0
Vs3 vc3 vl3 0
Xlpf1 vl1 vss lpf
Xlpf2 vl2 vss lpf
Xlpf3 vl3 vss lpf
* The filter node behind R settles to vctrl in the operating point, so only vctrl is set.
.ic v(vl1)=0.4 v(vl2)=0.9 v(vl3)=1.3

* DUMMY AMPLIFIER, SMALL SIGNAL
* Idle pumps (both currents in the dummy path) with vctrl forced, for the follower's closed-loop response.
Va1 va1 0 dc 0.4 ac 1
Va2 va2 0 dc 0.9 ac 1
Va3 va3 0 dc 1.3 ac 1
Xac1 lo hi lo hi lo hi hi hi hi va1 vdd vss cp
Xac2 lo hi lo hi lo hi hi hi hi va2 vdd vss cp
Xac3 lo hi lo hi lo hi hi hi hi va3 vdd vss cp

.options method=trap
.control
set num_threads=1

ac dec 40 1e5 1e10
let worst = 1e12
let gain = db(v(xac1.dummy))
let edge = gain[0] - 3
meas ac f3db_0v4 when gain=$&edge fall=1
let f3_mhz = f3db_0v4/1e6
echo cp_amp_0v4_mhz = $&f3_mhz
let worst = min(worst, f3_mhz)
let gain = db(v(xac2.dummy))
let edge = gain[0] - 3
meas ac f3db_0v9 when gain=$&edge fall=1
let f3_mhz = f3db_0v9/1e6
echo cp_amp_0v9_mhz = $&f3_mhz
let worst = min(worst, f3_mhz)
let gain = db(v(xac3.dummy))
let edge = gain[0] - 3
meas ac f3db_1v3 when gain=$&edge fall=1
let f3_mhz = f3db_1v3/1e6
echo cp_amp_1v3_mhz = $&f3_mhz
let worst = min(worst, f3_mhz)
echo cp_amp_mhz = $&worst

tran 1p 42n 0 5p
let qworst = 0
meas tran q_0v4 integ i(vs1) from=33n to=41n
let q_fc = q_0v4*1e15/2
echo cp_qnet_0v4_fc = $&q_fc
if abs(q_fc) gt abs(qworst)
  let qworst = q_fc
end
meas tran q_0v9 integ i(vs2) from=33n to=41n
let q_fc = q_0v9*1e15/2
echo cp_qnet_0v9_fc = $&q_fc
if abs(q_fc) gt abs(qworst)
  let qworst = q_fc
end
meas tran q_1v3 integ i(vs3) from=33n to=41n
let q_fc = q_1v3*1e15/2
echo cp_qnet_1v3_fc = $&q_fc
if abs(q_fc) gt abs(qworst)
  let qworst = q_fc
end
echo cp_qnet_fc = $&qworst
.endc
.end
