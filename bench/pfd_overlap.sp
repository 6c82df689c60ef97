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
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd

* LOADS
* Kit-device copies of what the detector drives, so that the row stands on the drawn detector alone.
* The pump's copies follow the first stage of cp_bufp and cp_bufn in netlist/cp.spice, with the second
* stage kept as its load, and must be redone when the pump's buffers are resized. The pump is enabled,
* so hold is low and pass is high.
.subckt pumpinp in hold out vdd vss
XP1A stack hold vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XP1B mid in stack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN1A mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN1B mid hold vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwout out vss 3f
.ends pumpinp

.subckt pumpinn in pass out vdd vss
XP1A mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP1B mid pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1A mid in stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1B stack pass vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cwout out vss 3f
.ends pumpinn

Xbup up 0 ups vdd 0 pumpinp
Xbupb upb 0 upbs vdd 0 pumpinp
Xbdn dn vdd dns vdd 0 pumpinn
Xbdnb dnb vdd dnbs vdd 0 pumpinn

* The lock detector's two input gates as in netlist/lockdet.spice, each with the inverter that it drives.
XMAN1 bothb up a1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN2 a1 dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN3 bothb dn a2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN4 a2 up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP1 bothb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP2 bothb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN both bothb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP both bothb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON1 eitherb up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 eitherb dn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOP1 o1 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP2 eitherb dn o1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP3 o2 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP4 eitherb up o2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD1N e1 eitherb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1P e1 eitherb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cwboth both 0 1f

* route from the detector's pins to the pump and the lock detector
Cwup up 0 5f
Cwupb upb 0 5f
Cwdn dn 0 5f
Cwdnb dnb 0 5f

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
