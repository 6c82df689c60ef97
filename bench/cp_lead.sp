* cp_lead: charge per cycle for a 200 ps phase lead, as a fraction of Icp x 200 ps

Vdd vdd 0 {vdd}
Vss vss 0 0

.subckt drive_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends drive_inv

* SWITCH DRIVE
* The leading signal is high for 500 ps and the other for the last 300 ps of it, every 4 ns, as the
* detector gives for a 200 ps phase error. Sources have 40 ps edges.
Vlong li 0 pulse({vdd} 0 2n 40p 40p 460p 4n)
Vlongb lbi 0 pulse(0 {vdd} 2n 40p 40p 460p 4n)
Vshort si 0 pulse({vdd} 0 2.2n 40p 40p 260p 4n)
Vshortb sbi 0 pulse(0 {vdd} 2.2n 40p 40p 260p 4n)
Xd1 li long vdd vss drive_inv
Xd2 lbi longb vdd vss drive_inv
Xd3 si short vdd vss drive_inv
Xd4 sbi shortb vdd vss drive_inv

* Trim 7
Vhi hi 0 {vdd}
Vlo lo 0 0

* UP LEADING
Xu1 long longb short shortb lo hi hi hi hi vu1 vdd vss cp
Xu2 long longb short shortb lo hi hi hi hi vu2 vdd vss cp
Xu3 long longb short shortb lo hi hi hi hi vu3 vdd vss cp
Vsu1 vu1 lu1 0
Vsu2 vu2 lu2 0
Vsu3 vu3 lu3 0
Xlu1 lu1 vss lpf
Xlu2 lu2 vss lpf
Xlu3 lu3 vss lpf

* DOWN LEADING
Xn1 short shortb long longb lo hi hi hi hi vn1 vdd vss cp
Xn2 short shortb long longb lo hi hi hi hi vn2 vdd vss cp
Xn3 short shortb long longb lo hi hi hi hi vn3 vdd vss cp
Vsn1 vn1 ln1 0
Vsn2 vn2 ln2 0
Vsn3 vn3 ln3 0
Xln1 ln1 vss lpf
Xln2 ln2 vss lpf
Xln3 ln3 vss lpf
.ic v(lu1)=0.4 v(lu2)=0.9 v(lu3)=1.3 v(ln1)=0.4 v(ln2)=0.9 v(ln3)=1.3

* DC REFERENCE
* Up current at vctrl 0.9 V with the down current in the dummy path
Vref vref 0 0.9
Xdc hi lo lo hi lo hi hi hi hi vref vdd vss cp

.options method=trap
.control
set num_threads=1
op
let icp = i(vref)
let ideal = icp*200e-12
set opplot = $curplot

tran 1p 42n 0 5p
meas tran qu1 integ i(vsu1) from=33n to=41n
meas tran qu2 integ i(vsu2) from=33n to=41n
meas tran qu3 integ i(vsu3) from=33n to=41n
meas tran qn1 integ i(vsn1) from=33n to=41n
meas tran qn2 integ i(vsn2) from=33n to=41n
meas tran qn3 integ i(vsn3) from=33n to=41n
let up_0v4 = 100*qu1/2/{$opplot}.ideal
let up_0v9 = 100*qu2/2/{$opplot}.ideal
let up_1v3 = 100*qu3/2/{$opplot}.ideal
let dn_0v4 = -100*qn1/2/{$opplot}.ideal
let dn_0v9 = -100*qn2/2/{$opplot}.ideal
let dn_1v3 = -100*qn3/2/{$opplot}.ideal
let worst = min(min(min(up_0v4, up_0v9), min(up_1v3, dn_0v4)), min(dn_0v9, dn_1v3))
echo cp_lead_up_0v4_pct = $&up_0v4
echo cp_lead_up_0v9_pct = $&up_0v9
echo cp_lead_up_1v3_pct = $&up_1v3
echo cp_lead_dn_0v4_pct = $&dn_0v4
echo cp_lead_dn_0v9_pct = $&dn_0v9
echo cp_lead_dn_1v3_pct = $&dn_1v3
echo cp_lead_pct = $&worst
.endc
.end
