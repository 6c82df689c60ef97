.subckt outbuf inp inn en ibias clkout vdd vss

* ENABLE
XMENP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum logic inverter
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CML STAGE
XMDIODE ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 100 uA at 6.3 uA/um, VGS 0.76 V, gm/ID 12 (gmid_nfet_01v8_L0p5)
XMOFF ibias enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls the mirror off while en is low
XMTAIL0 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 10 diode units, 1.0 mA, leaves the current for the lvt slicers
XMTAIL1 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL2 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL3 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL4 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL6 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL7 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL8 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMTAIL9 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMINP cmln inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; switches fully from 0.45 V per side, about 15 fF on each tank side
XMINN cmlp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRLP vdd cmlp vss sky130_fd_pr__res_high_po w=2.85 l=4.8 ; 1.0 V peak to peak per side at 1.0 mA (bench outbuf)
XRLN vdd cmln vss sky130_fd_pr__res_high_po w=2.85 l=4.8

* SLICERS
* Each side is a self-biased NOR with enb, so its input sits at its own threshold and a disabled
* buffer leaves every node at a rail with no feedback current.
* Both slicer stages are lvt. At ss, -40 C, 1.71 V the regular thresholds add up to the supply, so a
* regular stage at its trip point has almost no overdrive and the buffer gave no clock there.
XCCA slice_a cmln sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF, 10 times the slicer input
XRFBA first_a slice_a vss sky130_fd_pr__res_high_po w=0.35 l=50 ; about 47k, 4.7 ns with the coupling capacitor
XM1PA first_a slice_a stack_a vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; P/N 4 with the header, as the regular stage had
XM1QA stack_a enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1NA first_a slice_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; at 1.75 um first_a swung only 0.46 to 1.16 V at ss, -40 C (bench outbuf)
XM1MA first_a enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2PA second_a first_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a regular pfet reached only 0.82 V at ss, -40 C (bench outbuf)
XM2NA second_a first_a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

XCCB slice_b cmlp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRFBB first_b slice_b vss sky130_fd_pr__res_high_po w=0.35 l=50
XM1PB first_b slice_b stack_b vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1QB stack_b enb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1NB first_b slice_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM1MB first_b enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2PB second_b first_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2NB second_b first_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KEEPER
* The keeper runs from its own header and footer, because both sides rest high while the buffer is off
* and a powered keeper would then fight the second stage.
XMKH keeptop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKF keepbottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKPA second_b second_a keeptop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak, holds the two sides complementary
XMKNA second_b second_a keepbottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMKPB second_a second_b keeptop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKNB second_a second_b keepbottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DRIVER AND DUMMY
XM3PA clkout second_a vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; P/N 16/14 gives duty 53 % at tt into 50 fF at 4.1 GHz (bench outbuf)
XM3NA clkout second_a vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=2.03 pd=15.16 ps=15.16
XCDUMMY second_b vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 ; 40 fF, about the driver's gate, so side b loads like side a without a dummy driver's current

* WIRE LOADS
Cwcmlp cmlp vss 2f ; local nets
Cwcmln cmln vss 2f
Cwtail tail vss 2f
Cwfirsta first_a vss 1f
Cwfirstb first_b vss 1f
Cwseconda second_a vss 2f
Cwsecondb second_b vss 2f
Cwclkout clkout vss 15f ; crosses the macro
.ends outbuf
