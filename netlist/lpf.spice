.subckt lpf vctrl vss

* ZERO RESISTOR
XR vctrl zero vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt (bench lpf_ac), width shared with the pump reference and vpreset ladder

* C1
* The kit's MIM generator stops at 30 x 30 um, so the 20 pF is eleven such plates of 1.818 pF each.
XC1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* C2
* Drawn at 0.75 pF so that, with the varactor, pump and wiring on vctrl, the total comes to 1.1 pF.
* The varactor's share is an estimate until the vco bench measures it, and this plate is trimmed then.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* WIRE LOADS
Cwvctrl vctrl vss 10f $ vctrl runs from the pump across to the vco
Cwzero zero vss 3f $ short strap to the C1 array
.ends lpf
