* vco_tail_timer: tail gate settling and bypass opening after en, tank held

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vtune vtune 0 0.9
Venbias enbias 0 pwl(0 0 10n {vdd})
Ven en 0 pwl(0 0 2u 0 2.04u {vdd} 4u {vdd} 4.04u 0 4.1u 0 4.14u {vdd})

* BIAS AND OSCILLATOR
* The tank is held near its running common mode, so only the tail and its timer move.
Xbias enbias ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias
Xvco outp outn vtune vdd 0 0 0 en ibias_vco vdd 0 vco
Vp outp 0 {vdd*0.55}
Vn outn 0 {vdd*0.55}

.control
set num_threads=1
tran 1n 5u 0 2n
meas tran gate_final find v(xvco.tailgate) at=3.95u
let near = 0.99*gate_final
meas tran settle_at when v(xvco.tailgate)=near rise=1 td=2u
meas tran open_at when v(xvco.fast)=0.9 fall=1 td=2u
meas tran settle_again when v(xvco.tailgate)=near rise=1 td=4.1u
meas tran gate_end find v(xvco.tailgate) at=4.95u
meas tran diode_end find v(ibias_vco) at=4.95u
let tail_settle_ns = (settle_at - 2.02u)*1e9
let bypass_open_ns = (open_at - 2.02u)*1e9
let tail_settle_again_ns = (settle_again - 4.12u)*1e9
let gate_offset_mv = (diode_end - gate_end)*1e3
echo "tail_settle_ns = $&tail_settle_ns"
echo "bypass_open_ns = $&bypass_open_ns"
echo "tail_settle_again_ns = $&tail_settle_again_ns"
echo "gate_offset_mv = $&gate_offset_mv"
.endc
.end
