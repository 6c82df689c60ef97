.subckt div2_cml inp inn outp outn ibias en vdd vss

* ENABLE
* The tail follows en_vco, because with the tank idle the latches free-run near 3.7 GHz.
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic inverter
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOFF ibias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the mirror gate to vss and sinks the 50 uA reference while en is low

* TAIL MIRROR
* The mirror and the clock pairs are lvt because the tank common mode can sit at 0.8 V. With regular
* devices the tail leaves saturation there at the slow corner and the latch current collapses.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 6 uA/um, VGS 0.65 V at tt (operating point, lvt has no table)
XMTM tailm ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=30 ad=17.4 as=17.4 pd=128.7 ps=128.7 ; 15 x XMB, 0.7 mA per latch at tt
XMTS tails ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=30 ad=17.4 as=17.4 pd=128.7 ps=128.7 ; 15 x XMB

* MASTER LATCH
XRM1 vdd mp vss sky130_fd_pr__res_high_po w=1.41 l=1.83 ; 700 ohm at tt, latch gain 2.6 at tt and 2.0 at ff 125C
XRM2 vdd mn vss sky130_fd_pr__res_high_po w=1.41 l=1.83
XMMT1 mn outn trackm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; same as the latch pair
XMMT2 mp outp trackm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMML1 mn mp holdm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 22 uA/um balanced, gm/ID 11 at L 0.15 (gmid_nfet_01v8_L0p15)
XMML2 mp mn holdm vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMMC1 trackm inp tailm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; w=8 starved the tail at 0.8 V common mode (swing 0.14 V at ss)
XMMC2 holdm inn tailm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* SLAVE LATCH
XRS1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=1.83
XRS2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=1.83
XMST1 outn mp tracks vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMST2 outp mn tracks vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSL1 outn outp holds vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSL2 outp outn holds vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSC1 tracks inn tails vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMSC2 holds inp tails vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* WIRE LOADS
Cwmp mp vss 3f ; master to slave
Cwmn mn vss 3f
Cwop outp vss 5f ; to cml2cmos
Cwon outn vss 5f
Cwtm tailm vss 2f
Cwts tails vss 2f

.ends div2_cml
