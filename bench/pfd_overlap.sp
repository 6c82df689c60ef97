PFD reset overlap, the detector alone with ref and fb in phase

.param period=4n start=3n
.csparam vhalf={vdd/2}
.csparam period={period}
.csparam start={start}

* INPUT DRIVER
* Sized as the output buffer of div8_tspc. Both inputs get one, so ref and fb arrive alike.
.subckt clkdriver in out vdd vss
XM1P mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM2P out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwmid mid vss 1f
.ends clkdriver

* CLOCKS
Vsup vdd 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
Rrefsrc refsrc refin 200
Xrefdriver refin ref vdd 0 clkdriver
Cwref ref 0 10f
Vfbsrc fbsrc 0 pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
Rfbsrc fbsrc fbin 200
Xfbdriver fbin fb vdd 0 clkdriver
Cwfb fb 0 10f

* DETECTOR
Xpfd ref fb up upb dn dnb vdd 0 pfd

* LOADS
* The pump's input buffers at trim 7 with its output held at mid-supply, and the lock detector.
Xcp up upb dn dnb 0 vdd vdd vdd vdd vctrl vdd 0 cp
Vctrl vctrl 0 {vdd/2}
Xlockdet up dn lk vdd 0 lockdet
Clogic lk 0 5f

* The flip-flop output nodes float while both clocks are low, so they start at their cleared level.
.ic v(xpfd.xref.x)={vdd} v(xpfd.xfb.x)={vdd}

.options method=trap

.control
set num_threads=1
tran 1p 24n 0 5p
let from = start + 2.75*period
meas tran uprise when v(up)=$&vhalf rise=1 from=$&from
meas tran dnrise when v(dn)=$&vhalf rise=1 from=$&from
meas tran upfall when v(up)=$&vhalf fall=1 from=$&from
meas tran dnfall when v(dn)=$&vhalf fall=1 from=$&from
let overlap = (min(upfall, dnfall) - max(uprise, dnrise)) * 1e12
echo "pfd_overlap_ps = $&overlap"
.endc
.end
