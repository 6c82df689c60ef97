.subckt vco outp outn vtune band3 band2 band1 band0 en ibias vdd vss

* ENABLE
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic inverter
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL MIRROR
* The diode and every tail leg are the same unit, because the kit shifts VTH by total width.
XMDIODE ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 100 uA at 6.3 uA/um, VGS 0.76 V, gm/ID 12 (gmid_nfet_01v8_L0p5)
XMOFF ibias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the mirror off, takes the bias current while en is low

* TAIL GATE FILTER
* The bias block's noise reaches the tail 32 times over, so the tail gate sits behind a 1 MOhm, 5.8 pF
* low-pass (27 kHz) and the loop sees the tail transistors' own noise. XMBYP shorts the resistor while en
* is low and for about 0.3 us after it rises, so the gate follows the diode at start-up.
XRFILT ibias tailgate vss sky130_fd_pr__res_high_po w=0.35 l=1000 ; about 1 MOhm, tail noise 0.18 nA/rtHz at 1 MHz against 1.51 with 1.3k (deck tail_noise by hand, tt)
XCFILT1 tailgate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, the kit's largest plate; two of them with 2.2 pF of tail gates
XCFILT2 tailgate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMBYP ibias fast tailgate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; under 1k, a few ns with the filter capacitance

* BYPASS TIMER
XRDLY en delayed vss sky130_fd_pr__res_high_po w=0.35 l=500 ; about 500k, with CDLY opens the bypass 0.19 to 0.37 us after en rises over the corners
XCDLY delayed vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF
XMDLYR delayed enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the timer while en is low
XMFP fast delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel limits the crossbar current of the slow input
XMFN fast delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TAIL
XMTAIL0 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 32 units, 3.0 mA at typical with the tail partly in triode (bench vco_band)
XMTAIL1 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL2 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL3 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL4 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL5 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL6 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL7 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL8 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL9 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL10 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL11 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL12 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL13 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL14 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL15 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL16 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL17 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL18 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL19 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL20 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL21 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL22 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL23 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL24 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL25 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL26 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL27 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL28 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL29 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL30 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL31 tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* CORE
XMN1 outp outn tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=126.96 ps=126.96 ; 1.5 mA at 12.5 uA/um, gm/ID 13 (gmid_nfet_01v8_L0p15), start-up loop gain 2.9 at ss in band 0 (bench vco_startup)
XMN2 outn outp tail vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=17.4 pd=126.96 ps=126.96
XMP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=211.6 ps=211.6 ; 1.5 mA at 7.5 uA/um, gm/ID 8.9 (gmid_pfet_01v8_L0p15), tank CM 1.07 V at typical
XMP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=29 pd=211.6 ps=211.6

* FIXED CAPACITANCE
XCF1 outp outn sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57 ; 152 fF each, puts band 0 at 4.35 GHz with vtune 1.3 V (bench vco_bands)
XCF2 outn outp sky130_fd_pr__cap_mim_m3_1 w=8.57 l=8.57

* BANK
* Each bit is a pair of unit MIMs per unit of weight with one switch unit between the bottom plates.
* The plates are pulled to the bit's complement, so an open switch sits with its junctions reverse biased at vdd.
XMBI0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic inverters
XMBJ0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBK0 switch0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL0 switch0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCP0_0 outp plate_p0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 ; 66 fF unit, 22 fF differential step with its switch (bench vco_bands)
XCN0_0 outn plate_n0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW0_0 plate_p0 switch0 plate_n0 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74 ; 15 ohm on (own sweep), Q 80 with its unit pair; wider units lose step to off capacitance
XRP0 plate_p0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; about 19k, sets the plates and costs no swing
XRN0 plate_n0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20

XMBI1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBJ1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBK1 switch1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL1 switch1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCP1_0 outp plate_p1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN1_0 outn plate_n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW1_0 plate_p1 switch1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP1_1 outp plate_p1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN1_1 outn plate_n1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW1_1 plate_p1 switch1 plate_n1 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XRP1 plate_p1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRN1 plate_n1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20

XMBI2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBJ2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBK2 switch2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL2 switch2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCP2_0 outp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN2_0 outn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW2_0 plate_p2 switch2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP2_1 outp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN2_1 outn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW2_1 plate_p2 switch2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP2_2 outp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN2_2 outn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW2_2 plate_p2 switch2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP2_3 outp plate_p2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN2_3 outn plate_n2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW2_3 plate_p2 switch2 plate_n2 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XRP2 plate_p2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRN2 plate_n2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20

XMBI3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBJ3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBK3 switch3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBL3 switch3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCP3_0 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_0 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_0 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP3_1 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_1 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_1 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP3_2 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_2 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_2 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP3_3 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_3 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_3 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP3_4 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_4 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_4 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP3_5 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_5 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_5 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP3_6 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_6 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_6 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XCP3_7 outp plate_p3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCN3_7 outn plate_n3 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XMSW3_7 plate_p3 switch3 plate_n3 vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=6 ad=7.25 as=7.25 pd=51.74 ps=51.74
XRP3 plate_p3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
XRN3 plate_n3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20

* VARACTOR
* Inversion-mode lvt slices, gate AC-coupled to the tank and channel on vtune, so frequency rises with vtune.
* Two equal slices, one biased at vdd and one at the mirror diode (about 0.4 vdd), keep Kvco within 2 %
* over vtune 0.55 to 1.25 V at typical. Both bias nodes must be stiff, because the gates rectify the swing
* and vtune steps kick them.
XCVP0 outp gate_p0 sky130_fd_pr__cap_mim_m3_1 w=19.44 l=19.44 ; 770 fF, 4.7 times the slice's inversion capacitance
XCVN0 outn gate_n0 sky130_fd_pr__cap_mim_m3_1 w=19.44 l=19.44
XMVP0 vtune gate_p0 vtune vss sky130_fd_pr__nfet_01v8_lvt w=38.5 l=0.5 nf=7 ad=6.38 as=6.38 pd=46.32 ps=46.32 ; Kvco 88 MHz/V in band 8 at 0.9 V (bench vco_bands); lvt puts the C-V midpoint 0.5 V below the gate
XMVN0 vtune gate_n0 vtune vss sky130_fd_pr__nfet_01v8_lvt w=38.5 l=0.5 nf=7 ad=6.38 as=6.38 pd=46.32 ps=46.32
* Gate resistors set the settling of the gate bias, 9 ns with 0.9 pF on the gate. A larger value slows
* the band benches and puts the corner near the loop crossover, where the loop then sees less gain than
* calibration counts.
XRVP0 gate_p0 vdd vss sky130_fd_pr__res_high_po w=0.35 l=10 ; about 10k, costs 1 % of swing
XRVN0 gate_n0 vdd vss sky130_fd_pr__res_high_po w=0.35 l=10

XCVP1 outp gate_p1 sky130_fd_pr__cap_mim_m3_1 w=19.44 l=19.44
XCVN1 outn gate_n1 sky130_fd_pr__cap_mim_m3_1 w=19.44 l=19.44
XMVP1 vtune gate_p1 vtune vss sky130_fd_pr__nfet_01v8_lvt w=38.5 l=0.5 nf=7 ad=6.38 as=6.38 pd=46.32 ps=46.32
XMVN1 vtune gate_n1 vtune vss sky130_fd_pr__nfet_01v8_lvt w=38.5 l=0.5 nf=7 ad=6.38 as=6.38 pd=46.32 ps=46.32
XRVP1 gate_p1 ibias vss sky130_fd_pr__res_high_po w=0.35 l=10
XRVN1 gate_n1 ibias vss sky130_fd_pr__res_high_po w=0.35 l=10

* WIRE LOADS
Cwoutp outp vss 15f ; tank nets run to the coil, divider and buffer
Cwoutn outn vss 15f
Cwtail tail vss 5f ; tail bus under the core
Cwtailgate tailgate vss 2f ; local nets
Cwdelayed delayed vss 2f
Cwfast fast vss 2f
Cwplatep0 plate_p0 vss 2f ; switch plates
Cwplaten0 plate_n0 vss 2f
Cwplatep1 plate_p1 vss 2f
Cwplaten1 plate_n1 vss 2f
Cwplatep2 plate_p2 vss 2f
Cwplaten2 plate_n2 vss 2f
Cwplatep3 plate_p3 vss 2f
Cwplaten3 plate_n3 vss 2f
.ends vco
