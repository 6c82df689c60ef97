PFD timing: reset overlap, blocking window, recovery and edges that arrive during reset

.param period=4n start=3n tref=3n tfb=3n
.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam period={period}
.csparam start={start}
.csparam tlag={start+340/360*period}

* DIVIDER OUTPUT STAGE
* Sized as the output buffer of div8_tspc, which drives fb on the chip.
.subckt fbdriver in out vdd vss
XM1P mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM2P out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwmid mid vss 1f
.ends fbdriver

* CLOCKS
Vsup vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} {tref} 40p 40p {period/2-40p} {period})
Rrefsrc refsrc refin 200
Xrefbuf refin ref vdd 0 refbuf
Vfbsrc fbsrc 0 pulse(0 {vdd} {tfb} 40p 40p {period/2-40p} {period})
Rfbsrc fbsrc fbin 200
Xfbdriver fbin fb vdd 0 fbdriver
Cwfb fb 0 10f

* LOGIC CLOCK DIVIDERS
Xdivref ref clk_logic vdd 0 div4_tspc
Xdivfb fb clk_count vdd 0 div4_tspc

* DETECTOR AND ITS LOADS
Xpfd ref fb vdd_pfd up upb dn dnb vdd_pfd 0 pfd
Xlockdet up dn lk vdd 0 lockdet
Xroute up upb dn dnb 0 pfd_cp_route
Clogic lk 0 5f
* Trim 7, enabled, output held at mid-supply
Xcp up upb dn dnb 0 vdd vdd vdd vdd vctrl vdd 0 cp
Vctrl vctrl 0 {vdd/2}

* The flip-flop output nodes float while both clocks are low, so the operating point would leave them
* anywhere. They start at their cleared level.
.ic v(xpfd.xref.x)={vdd} v(xpfd.xfb.x)={vdd}

.options method=trap

* A 5 ps step limit moved no timing figure by more than 0.2 ps (regen 0.8 ps) against 2 ps, at tt and ff,
* and takes half the time.
.control
set num_threads=1

* IN LOCK
alterparam tref=$&start
alterparam tfb=$&start
reset
tran 1p 24n 0 5p
let from = start + 2.75*period
let to = from + 3*period
meas tran uprise when v(up)=$&vhalf rise=1 from=$&from
meas tran dnrise when v(dn)=$&vhalf rise=1 from=$&from
meas tran upfall when v(up)=$&vhalf fall=1 from=$&from
meas tran dnfall when v(dn)=$&vhalf fall=1 from=$&from
meas tran upbfall when v(upb)=$&vhalf fall=1 from=$&from
meas tran upbrise when v(upb)=$&vhalf rise=1 from=$&from
meas tran dnbfall when v(dnb)=$&vhalf fall=1 from=$&from
meas tran dnbrise when v(dnb)=$&vhalf rise=1 from=$&from
meas tran ipfd avg i(vpfd) from=$&from to=$&to
let overlap = (min(upfall, dnfall) - max(uprise, dnrise)) * 1e12
let upskew = max(abs(upbfall - uprise), abs(upbrise - upfall))
let dnskew = max(abs(dnbfall - dnrise), abs(dnbrise - dnfall))
let outskew = max(upskew, dnskew) * 1e12
let current = -ipfd * 1e6
echo "pfd_overlap_ps = $&overlap"
echo "pfd_output_skew_ps = $&outskew"
echo "pfd_supply_ua = $&current"

* REFERENCE LEADS BY 340 DEG
* The fb edge predicts the reset, and the ref edge 222 ps after it must be held and regenerated
* within the same period, not lost until the next ref edge.
alterparam tref=$&start
alterparam tfb=$&tlag
reset
tran 1p 28n 0 5p
let from = start + 3.5*period
meas tran tother when v(fb)=$&vhalf rise=1 from=$&from
meas tran tgate when v(xpfd.xfb.ind)=$&vhalf rise=1 from=$&tother
meas tran tpass when v(xpfd.xref.pass)=$&vhalf fall=1 from=$&tother
meas tran tblk when v(xpfd.xref.blk)=$&vhalf rise=1 from=$&tother
let tshut = max(tpass, tblk)
meas tran trst when v(xpfd.rst)=$&vhalf fall=1 from=$&tother
meas tran tpre when v(xpfd.xref.pre)=$&vhalf rise=1 from=$&trst
let tready = max(trst, tpre)
let tsettled = tshut + 50p
meas tran passmax max v(xpfd.xref.pass) from=$&tsettled to=$&tready
meas tran blkmin min v(xpfd.xref.blk) from=$&tsettled to=$&tready
meas tran tpassup when v(xpfd.xref.pass)=$&vhalf rise=1 from=$&tshut
meas tran tblkdn when v(xpfd.xref.blk)=$&vhalf fall=1 from=$&tshut
meas tran tedge when v(ref)=$&vhalf rise=1 from=$&tother
meas tran tregen when v(up)=$&vhalf rise=1 from=$&tother
let to = tother + 2*period
meas tran upmean avg v(up) from=$&tother to=$&to
meas tran dnmean avg v(dn) from=$&tother to=$&to
let predict_ref = (tshut - tother) * 1e12
let block_ref = (tshut - tgate) * 1e12
let recover_ref = (min(tpassup, tblkdn) - tready) * 1e12
let break_ref = max(passmax, supply - blkmin) * 1e3
let regen_ref = (tregen - tedge) * 1e12
let kept_ref = (regen_ref lt period*0.5e12) * (upmean gt dnmean)
set predict_ref = "$&predict_ref"
set block_ref = "$&block_ref"
set recover_ref = "$&recover_ref"
set break_ref = "$&break_ref"
set regen_ref = "$&regen_ref"
set kept_ref = "$&kept_ref"

* FEEDBACK LEADS BY 340 DEG
alterparam tref=$&tlag
alterparam tfb=$&start
reset
tran 1p 28n 0 5p
let from = start + 3.5*period
meas tran tother when v(ref)=$&vhalf rise=1 from=$&from
meas tran tgate when v(xpfd.xref.ind)=$&vhalf rise=1 from=$&tother
meas tran tpass when v(xpfd.xfb.pass)=$&vhalf fall=1 from=$&tother
meas tran tblk when v(xpfd.xfb.blk)=$&vhalf rise=1 from=$&tother
let tshut = max(tpass, tblk)
meas tran trst when v(xpfd.rst)=$&vhalf fall=1 from=$&tother
meas tran tpre when v(xpfd.xfb.pre)=$&vhalf rise=1 from=$&trst
let tready = max(trst, tpre)
let tsettled = tshut + 50p
meas tran passmax max v(xpfd.xfb.pass) from=$&tsettled to=$&tready
meas tran blkmin min v(xpfd.xfb.blk) from=$&tsettled to=$&tready
meas tran tpassup when v(xpfd.xfb.pass)=$&vhalf rise=1 from=$&tshut
meas tran tblkdn when v(xpfd.xfb.blk)=$&vhalf fall=1 from=$&tshut
meas tran tedge when v(fb)=$&vhalf rise=1 from=$&tother
meas tran tregen when v(dn)=$&vhalf rise=1 from=$&tother
let to = tother + 2*period
meas tran upmean avg v(up) from=$&tother to=$&to
meas tran dnmean avg v(dn) from=$&tother to=$&to
let predict_fb = (tshut - tother) * 1e12
let block_fb = (tshut - tgate) * 1e12
let recover_fb = (min(tpassup, tblkdn) - tready) * 1e12
let break_fb = max(passmax, supply - blkmin) * 1e3
let regen_fb = (tregen - tedge) * 1e12
let kept_fb = (regen_fb lt period*0.5e12) * (dnmean gt upmean)

* WORST OF BOTH HALVES
let predict = max($predict_ref, predict_fb)
let block = max($block_ref, block_fb)
let recover = min($recover_ref, recover_fb)
let gap = max($break_ref, break_fb)
let regen = max($regen_ref, regen_fb)
echo "pfd_predict_ps = $&predict"
echo "pfd_block_ps = $&block"
echo "pfd_recover_ps = $&recover"
echo "pfd_break_mv = $&gap"
echo "pfd_regen_ps = $&regen"
echo "pfd_kept_p340 = $kept_ref"
echo "pfd_kept_m340 = $&kept_fb"
.endc
.end
