Lock detector window against the detector's phase offset

.param period=4n start=3n
.csparam vhalf={vdd/2}
.csparam supply={vdd}
.csparam period={period}
.csparam start={start}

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
Vlock vdd_lock 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
Rrefsrc refsrc refin 200
Xrefbuf refin ref vdd 0 refbuf
Vfbsrc fbsrc 0 pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
Rfbsrc fbsrc fbin 200
Xfbdriver fbin fb vdd 0 fbdriver
Cwfb fb 0 10f
Xdivref ref clk_logic vdd 0 div4_tspc
Xdivfb fb clk_count vdd 0 div4_tspc

* DETECTOR AND LOCK DETECTOR
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd
* Pump switch buffers, estimated as their input capacitance
Cpumpup up 0 6f
Cpumpupb upb 0 6f
Cpumpdn dn 0 6f
Cpumpdnb dnb 0 6f
Xlockdet up dn lk vdd_lock 0 lockdet
Xroute up upb dn dnb 0 pfd_cp_route
* Synchroniser in the logic, estimated
Clogic lk 0 5f

* The flip-flop output nodes float while both clocks are low, so the operating point would leave them
* anywhere. They start at their cleared level.
.ic v(xpfd.xref.x)={vdd} v(xpfd.xfb.x)={vdd}

.options method=trap

.control
set num_threads=1
let width = period/2 - 40p

* PIN SKEW
* The fb driver is slower than refbuf, so the skew is taken at the detector pins.
tran 5p 12n 0 20p
meas tran tref when v(ref)=$&vhalf rise=2
meas tran tfb when v(fb)=$&vhalf rise=2
meas tran ilock avg i(vlock) from=$&start to=11n
set pinskew = "$&tref - $&tfb"
let current = -ilock * 1e6
set current = "$&current"

* WINDOW EDGE
* Bisection on the skew at the pins, eight steps for each sign.
foreach lead 1 -1
  set inside = 0
  set outside = 300e-12
  foreach step 1 2 3 4 5 6 7 8
    let skew = ($inside + $outside) / 2
    set skew = "$&skew"
    if $lead gt 0
      let tref = start
      let tfb = start + skew + ($pinskew)
    else
      let tref = start + skew
      let tfb = start + ($pinskew)
    end
    alter @vrefsrc[pulse] = [ 0 $&supply $&tref 40p 40p $&width $&period ]
    alter @vfbsrc[pulse] = [ 0 $&supply $&tfb 40p 40p $&width $&period ]
    let tstop = start + 6*period
    tran 5p $&tstop 0 20p
    let from = start + 3*period
    let tstop = start + 6*period
    meas tran lkmin min v(lk) from=$&from to=$&tstop
    if lkmin gt vhalf
      set inside = "$skew"
    else
      set outside = "$skew"
    end
  end
  let edge = ($inside + $outside) / 2 * 1e12
  if $lead gt 0
    set refleads = "$&edge"
  else
    set fbleads = "$&edge"
  end
end

let refleads = $refleads
let fbleads = $fbleads
let window = min(refleads, fbleads)
echo "lockdet_window_ps = $&window"
echo "lockdet_window_ref_ps = $&refleads"
echo "lockdet_window_fb_ps = $&fbleads"
echo "lockdet_supply_ua = $current"
.endc
.end
