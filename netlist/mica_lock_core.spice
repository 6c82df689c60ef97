* DETECTOR TO PUMP ROUTE
* The detector abuts the pump's switching core, so up, upb, dn and dnb run at most 10 um on met2
* (0.14 um wide) from the detector's pins to the pump's, and each has a grounded rail 0.28 um away on
* both sides, so no route couples to another. Loads from Magic's sky130A coefficients for met2:
* sidewall 50/(0.28 + 0.3) = 86.2 aF/um to each rail, area 17.5 aF/um2 x 0.14 um = 2.5 aF/um, and
* fringe 37.8 aF/um a side to the substrate taken unshielded, about 250 aF/um in all.
* up and dn also reach the lock detector's inputs beside the route on 2 um of met1 (0.14 um wide,
* 25.8 aF/um2 and 40.6 aF/um a side, about 0.2 fF with its via).
.subckt pfd_cp_route up upb dn dnb vss
Cup up vss 2.7f $ 10 um of route and the lock detector's tap
Cupb upb vss 2.5f $ 10 um of route
Cdn dn vss 2.7f $ 10 um of route and the lock detector's tap
Cdnb dnb vss 2.5f $ 10 um of route
.ends pfd_cp_route

.subckt mica_lock_core refin clkout clk_logic clk_count lk vctrl band3 band2 band1 band0
+ trim3 trim2 trim1 trim0 en_bias en_vco en_cp en_out sel_lo sel_mid sel_hi vdd vss

* REFERENCE AND DETECTOR
Xrefbuf refin ref vdd vss refbuf
Xpfd ref fb en_cp up upb dn dnb vdd vss pfd
Xlockdet up dn lk vdd vss lockdet
Xroute up upb dn dnb vss pfd_cp_route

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
