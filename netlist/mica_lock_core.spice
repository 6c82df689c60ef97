.subckt mica_lock_core refin clkout clk_logic clk_count lk vctrl band3 band2 band1 band0
+ trim3 trim2 trim1 trim0 en_bias en_vco en_cp en_out sel_lo sel_mid sel_hi vdd vss

* REFERENCE AND DETECTOR
Xrefbuf refin ref vdd vss refbuf
Xpfd ref fb en_cp up upb dn dnb vdd vss pfd
Xlockdet up dn lk vdd vss lockdet

* PUMP, FILTER, PRESETS
Xcp up upb dn dnb trim3 trim2 trim1 trim0 en_cp vctrl vdd vss cp
Xlpf vctrl vss lpf
Xvpreset vctrl sel_lo sel_mid sel_hi vdd vss vpreset

* BIAS
* ibias_c2c stays open because cml2cmos biases itself; an open mirror leg carries no current.
Xbias en_bias ibias_vco ibias_div ibias_c2c ibias_out vdd vss bias

* OSCILLATOR
Xvco outp outn vctrl band3 band2 band1 band0 en_vco ibias_vco vdd vss vco
Xcoil outp outn vss coil

* FEEDBACK DIVIDER
Xdiv2 outp outn div2p div2n ibias_div en_vco vdd vss div2_cml
Xc2c div2p div2n clk2g vdd vss cml2cmos
Xdiv8 clk2g fb vdd vss div8_tspc

* LOGIC CLOCKS
Xdivlogic ref clk_logic vdd vss div4_tspc
Xdivcount fb clk_count vdd vss div4_tspc

* OUTPUT
Xoutbuf outp outn en_out ibias_out clkout vdd vss outbuf
.ends mica_lock_core
