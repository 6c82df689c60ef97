* Fan-out-of-four inverter delay
* Measures the mean of the rising and falling 50% delays of a kit inverter (nfet 0.42/0.15, pfet 1.0/0.15) driven by a copy of itself and driving four copies.

.subckt inv in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* SOURCE
Vsup vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 200p 40p 40p 960p 2n)
Rsrc src s0 300

* CHAIN
* Every stage drives the next one and three dummies, so each edge in the chain is an FO4 edge.
Xs0 s0 s1 vdd 0 inv
Xs1 s1 drive vdd 0 inv
Xdrv drive dut_in vdd 0 inv
Xdut dut_in dut_out vdd 0 inv
Xnext dut_out next vdd 0 inv
Xend next end vdd 0 inv
Xl1a s1 l1a vdd 0 inv
Xl1b s1 l1b vdd 0 inv
Xl1c s1 l1c vdd 0 inv
Xl2a drive l2a vdd 0 inv
Xl2b drive l2b vdd 0 inv
Xl2c drive l2c vdd 0 inv
Xl3a dut_in l3a vdd 0 inv
Xl3b dut_in l3b vdd 0 inv
Xl3c dut_in l3c vdd 0 inv
Xl4a dut_out l4a vdd 0 inv
Xl4b dut_out l4b vdd 0 inv
Xl4c dut_out l4c vdd 0 inv
Xl5a next l5a vdd 0 inv
Xl5b next l5b vdd 0 inv
Xl5c next l5c vdd 0 inv

.options method=trap

.meas tran tphl trig v(dut_in) val={vdd/2} rise=2 targ v(dut_out) val={vdd/2} fall=2
.meas tran tplh trig v(dut_in) val={vdd/2} fall=2 targ v(dut_out) val={vdd/2} rise=2
.meas tran fo4_inv_ps param='(tphl+tplh)/2*1e12'

.control
set num_threads=1
tran 1p 4.4n
quit
.endc
.end
