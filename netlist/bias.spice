.subckt bias en ibias_vco ibias_div ibias_c2c ibias_out vdd vss

* ENABLE
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit inverter, delay.tsv
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPB pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pull-up, minimum size
XONB nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pull-down, minimum size

* CONSTANT-GM CORE
* Every mirror PMOS is the same 16/1 device, repeated, so the output ratios are exact counts.
* pfet_01v8 at L 1 has |VTH| near 1 V in this PDK, so the mirror uses the lvt variant.
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 9 at 25 uA (gmid_nfet_01v8_L1p0)
XMN2A pb nb rs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K = 4
XMN2B pb nb rs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2C pb nb rs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2D pb nb rs vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRS rs vss vss sky130_fd_pr__res_high_po w=0.69 l=7 $ 3.7 kOhm, 25 uA a branch and 100 uA into a 4/1 diode at tt (bench bias_start)
XMP3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ VSG 0.66 V at 25 uA, own sweep
XMP4 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* START-UP
* The kick depends on the level of nb, never on a supply edge, because en can rise long after the supply settles.
* While en is high and nb carries no current, y is pulled up and XMSK pulls pb down. Once the core runs,
* XMSD holds y at vss and XMSK is off.
XMSU y enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.8 to 1.6 uA over the corners, a fifth of the detector current
XMSD y nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector, a fifth of the core branch
XMSK pb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ limited kick
XMSY y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pull-down, minimum size

* OUTPUT MIRRORS
XMV1 ibias_vco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ four units, 100 uA
XMV2 ibias_vco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMV3 ibias_vco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMV4 ibias_vco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMD1 ibias_div pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 50 uA
XMD2 ibias_div pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMC1 ibias_c2c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ two units, 50 uA
XMC2 ibias_c2c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMO1 ibias_out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ four units, 100 uA
XMO2 ibias_out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMO3 ibias_out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMO4 ibias_out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* WIRE LOADS
Cwpb pb vss 10f $ gate bus to the twelve output devices
Cwnb nb vss 3f
Cwy y vss 2f
Cwvco ibias_vco vss 20f $ outputs cross the macro
Cwdiv ibias_div vss 20f
Cwc2c ibias_c2c vss 20f
Cwout ibias_out vss 20f

.ends bias
