.subckt cml2cmos inp inn out vdd vss

* AC COUPLING
* Each side is coupled onto an inverter biased at its own trip point by a feedback resistor, so the
* duty cycle follows the trip point and not the CML common mode. The inn side only balances the load.
XCP gp inp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 98 fF, passes 95% of the swing at 2.35 GHz
XCN gn inn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRP gp ap vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50 kohm, high-pass corner near 240 MHz with the Miller gain
XRN gn an vss sky130_fd_pr__res_high_po w=0.35 l=50

* LINEAR STAGES
* These two stages amplify a small signal around the trip point, where regular devices run at almost
* no overdrive at ss -40C. The lvt pair gives a gain of 2.5 a stage at 2.35 GHz there, against 0.85.
XM1PP ap gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; trip point 0.87 V at ss -40C, 0.91 V at tt
XM1PN ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 78 uA class A at tt
XM1NP an gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM1NN an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2PP bp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same ratio as stage 1, so it sits at its own trip point
XM2PN bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2NP bn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2NN bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFER
XM3PP cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; FO2, 76 ps FO4 at tt (delay.tsv)
XM3PN cp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4P out cp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives the div8_tspc clock, about 12 fF with the wire
XM4N out cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cwap ap vss 1f
Cwan an vss 1f
Cwbp bp vss 2f
Cwbn bn vss 2f
Cwcp cp vss 1f
Cwout out vss 5f ; to div8_tspc

.ends cml2cmos
