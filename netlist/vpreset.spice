.subckt vpreset vctrl sel_lo sel_mid sel_hi vdd vss

* SELECT LOGIC
* The selects change at 62.5 MHz and the preset settles in microseconds, so every gate here is the unit inverter
* of the FO4 row in delay.tsv (nfet 0.42/0.15, pfet 1.0/0.15).
XMPN_lo nor_a sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, delay.tsv
XMPN_mid nor_b sel_mid nor_a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, delay.tsv
XMPN_hi idle sel_hi nor_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, delay.tsv
XMNN_lo idle sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, delay.tsv
XMNN_mid idle sel_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, delay.tsv
XMNN_hi idle sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, delay.tsv
XMPA active idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, delay.tsv
XMNA active idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, delay.tsv
XMPI_lo sel_lo_b sel_lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, delay.tsv
XMNI_lo sel_lo_b sel_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, delay.tsv
XMPI_mid sel_mid_b sel_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, delay.tsv
XMNI_mid sel_mid_b sel_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, delay.tsv
XMPI_hi sel_hi_b sel_hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, delay.tsv
XMNI_hi sel_hi_b sel_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, delay.tsv

* LADDER
* Six 15 kOhm segments of the filter resistor's width (90 kOhm, 20 uA at 1.8 V). Taps at 2/6, 3/6 and 4/6 of VDD.
XMPH top idle vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ keeps the tap span within 0.4% at every corner (bench vpreset_dc), L 0.18 because L 0.15 leaks 1 nA/um into the clamp at ss 125 C
XR6 top upper vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt (bench lpf_ac)
XR5 upper tap_hi vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt (bench lpf_ac)
XR4 tap_hi tap_mid vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt (bench lpf_ac)
XR3 tap_mid tap_lo vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt (bench lpf_ac)
XR2 tap_lo lower vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt (bench lpf_ac)
XR1 lower bottom vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt (bench lpf_ac)
XMNF bottom active vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the head's drop, mid tap within 0.15% of VDD/2 (bench vpreset_dc)

* IDLE CLAMP
* Left floating, the idle ladder settles where the head and foot leakages balance, which moves with process. Near vdd
* every switch pfet would leak with VSG = 0 (1.9 nA/um for the lvt pfets at ss 125 C). The clamp holds the ladder at
* vss instead, so the pfets stay reverse biased by at least 0.4 V and the nfets' off current is what remains.
XMNC top idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit size, only sinks the head's leakage

* SWITCHES
* Each gate passes its own tap only and is sized for that voltage. Near VDD/2 both standard devices are at threshold
* at ss -40 C, and a standard hi pfet reached 2.2 kOhm there, so the mid and hi pfets are lvt. Figures at ss -40 C
* and ff 125 C come from bench vpreset_dc run at those crossings.
XMNS_lo vctrl sel_lo tap_lo vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VGS 1.2 V at VDD/3, 0.54 kOhm at tt and 0.92 at ss 125 C (bench vpreset_dc), L 0.18 halves the off current of L 0.15
XMPS_lo vctrl sel_lo_b tap_lo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit size, 0.2 uA/um at VSG 0.6 (gmid_pfet_01v8_L0p15), so it adds little at this tap
XMNS_mid vctrl sel_mid tap_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ shares the mid tap with the lvt pfet, L 0.3 for 12.6 pA/um off current at ss 125 C against 20 at L 0.18
XMPS_mid vctrl sel_mid_b tap_mid vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 1.5 kOhm at ss -40 C (standard pfet 18 kOhm), L 0.5 keeps leakage at ff 125 C to 0.66 nA (bench vpreset_dc)
XMNS_hi vctrl sel_hi tap_hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VGS only 0.6 V at 2VDD/3, unit width
XMPS_hi vctrl sel_hi_b tap_hi vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ VSG 1.2 V at 2VDD/3, 1.2 kOhm at ss 125 C (bench vpreset_dc)

* WIRE LOADS
Cwvctrl vctrl vss 10f $ vctrl runs from the pump across to the vco
Cwtap_hi tap_hi vss 3f
Cwtap_mid tap_mid vss 3f
Cwtap_lo tap_lo vss 3f
Cwidle idle vss 2f
Cwactive active vss 2f
.ends vpreset
