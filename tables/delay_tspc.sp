* TSPC divide-by-2 stage delay and toggle limit
* Measures the clock-to-output delay at 2 GHz of a nine-transistor TSPC flip-flop with QB fed back to D and loaded by a like stage, and the highest clock frequency at which it still divides by two.

* STAGE
* Every nfet is 0.84/0.15 and every pfet 1.68/0.15.
.subckt tspc_div2 clk qb vdd vss
XP1 s1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XP2 n1 clk s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN1 n1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP3 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN2 n2 n1 s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP4 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XN4 qb clk s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN5 s3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* CLOCK DRIVER
* The pulse is rewritten for every frequency from .control, so its values here are placeholders.
Vsup vdd 0 {vdd}
Vsrc src 0 pulse(0 {vdd} 0 40p 40p 210p 500p)
XPD clk src vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND clk src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STAGE UNDER TEST AND ITS LOAD
Xdut clk qb vdd 0 tspc_div2
Xnext qb qb2 vdd 0 tspc_div2

.options method=trap

.control
set num_threads=1
let vsup = @vsup[dc]
let vhalf = vsup/2

* CLOCK-TO-OUTPUT DELAY AT 2 GHZ
* The window opens as the stage clock falls after ten cycles, well after the last output edge, so the first rising
* clock edge and the first output crossing after it belong together.
let period = 500e-12
let edge = 40e-12
let width = period/2 - edge
alter @vsrc[pulse] = [ 0 $&vsup 0 $&edge $&edge $&width $&period ]
let tstop = 16*period
tran 1p $&tstop
let start = 10*period
meas tran dff_a trig v(clk) val=$&vhalf td=$&start rise=1 targ v(qb) val=$&vhalf td=$&start cross=1
meas tran dff_b trig v(clk) val=$&vhalf td=$&start rise=2 targ v(qb) val=$&vhalf td=$&start cross=2
let tspc_dff_ps = (dff_a + dff_b)/2*1e12
echo tspc_dff_ps = $&tspc_dff_ps

* TOGGLE LIMIT
* Bisection over a 0.25 GHz grid from 1 to 16 GHz. A frequency passes when four output periods take exactly eight
* clock periods (within 1%) and the output swings past 10% and 90% of the supply.
* Loop state is held in shell variables because every tran run opens a new plot and hides older vectors.
set low = 4
set high = 64
set probe = 4
set trials = 0
set result = -1
while $trials lt 12
  let period = 1/($probe*0.25e9)
  let edge = min(40e-12, period/4)
  let width = period/2 - edge
  alter @vsrc[pulse] = [ 0 $&vsup 0 $&edge $&edge $&width $&period ]
  let tstop = 28*period
  let tstep = period/100
  tran $&tstep $&tstop

  let period = 1/($probe*0.25e9)
  let start = 12*period
  let first = -1
  let fifth = -1
  let top = 0
  let bottom = $&vsup
  meas tran first when v(qb)=$&vhalf rise=1 td=$&start
  meas tran fifth when v(qb)=$&vhalf rise=5 td=$&start
  meas tran top max v(qb) from=$&start
  meas tran bottom min v(qb) from=$&start
  let ratio = (fifth - first)/(8*period)
  let divides = first gt 0 and fifth gt 0 and abs(ratio - 1) lt 0.01 and top gt 0.9*vsup and bottom lt 0.1*vsup
  set divides = $&divides
  echo tspc_probe $probe $divides
  let count = $trials + 1
  set trials = $&count

  * BISECTION STEP
  if $probe eq $low
    if $divides eq 0
      set result = 0
      break
    end
    set probe = $high
    continue
  end
  if $probe eq $high
    if $divides eq 1
      set result = $high
      break
    end
  end
  if $divides eq 1
    set low = $probe
  else
    set high = $probe
  end
  if $high - $low le 1
    set result = $low
    break
  end
  let middle = floor(($low + $high)/2)
  set probe = $&middle
end
let tspc_fmax_ghz = $result*0.25
echo tspc_fmax_ghz = $&tspc_fmax_ghz
quit
.endc
.end
