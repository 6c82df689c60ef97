.subckt vcodiv_behav vctrl fb vdd vss params: fref=250e6 ratio=16 phase0=0 cin=100f tdiv=0
+ v1=0.4 f1=3.95e9 v2=0.625 f2=3.97e9 v3=0.85 f3=3.99e9 v4=1.075 f4=4.01e9 v5=1.3 f5=4.03e9

* CONTROL INPUT
* The varactor's share of the capacitance on vctrl, as measured on the oscillator.
Cin vctrl vss {cin}

* PHASE
* Only the departure from the reference's phase is integrated, in cycles of the divided clock,
* so the node stays near zero and the solver's relative tolerance costs no phase. The source
* is held at zero for the operating point, where the capacitor would be open.
Bdev 0 dev I={time > 0 ? pwl(v(vctrl), v1,f1, v2,f2, v3,f3, v4,f4, v5,f5)/ratio - fref : 0}
Cdev dev 0 1
Rdev dev 0 1e15

* DIVIDED EDGE
* A smooth square at the divided clock's phase, late by the divider's delay; two kit inverters
* give it real edges and drive.
Bsq sq vss V={v(vdd,vss)/2*(1+tanh(12*sin(6.283185307179586*(fref*(time - tdiv) + phase0 + v(dev)))))}
XP1 mid sq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mid sq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 fb mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 fb mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vcodiv_behav
