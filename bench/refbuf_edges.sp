Reference buffer edges, input capacitance and supply current

.param period=4n
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam supply={vdd}

* CLOCK
Vsup vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} 3n 40p 40p {period/2-40p} {period})
Rrefsrc refsrc refin 200

* BUFFER AND ITS LOADS
Xrefbuf refin ref vdd_buf 0 refbuf
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd
Xdivref ref clk_logic vdd 0 div4_tspc
Vfb fb 0 0
* Pump switch buffers, estimated as their input capacitance
Cpumpup up 0 6f
Cpumpupb upb 0 6f
Cpumpdn dn 0 6f
Cpumpdnb dnb 0 6f

.options method=trap

.control
set num_threads=1
tran 1p 20n 0 2p
meas tran rise trig v(ref) val=$&vlow rise=3 targ v(ref) val=$&vhigh rise=3
meas tran fall trig v(ref) val=$&vhigh fall=3 targ v(ref) val=$&vlow fall=3
meas tran qin integ i(vrefsrc) from=10.9n to=12.9n
meas tran ibuf avg i(vbuf) from=7n to=19n
let refbuf_rise_ps = rise * 1e12
let refbuf_fall_ps = fall * 1e12
let refbuf_cin_ff = -qin / supply * 1e15
let refbuf_supply_ua = -ibuf * 1e6
echo "refbuf_rise_ps = $&refbuf_rise_ps"
echo "refbuf_fall_ps = $&refbuf_fall_ps"
echo "refbuf_cin_ff = $&refbuf_cin_ff"
echo "refbuf_supply_ua = $&refbuf_supply_ua"
.endc
.end
