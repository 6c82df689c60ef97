.subckt cp up upb dn dnb trim3 trim2 trim1 trim0 en vctrl vdd vss

* SOURCE UNITS
* Every current source is built from these 8 uA units so that all mirror ratios are whole instance counts.
* The kit bins FETs by total width, so one device with nf=24 would not match 24 single units.
.subckt cp_up_unit out vp vpc vdd
XMS mid vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 0.5 uA/um keeps VDSAT near 0.1 V (own lvt sweep, no table)
XMC out vpc mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ L 1 for DIBL (bench cp_dc); 12 um halves its drain load on sup, 8 um left Iup 3.5 % low at ss, 1.3 V, trim 15


.ends cp_up_unit

.subckt cp_dn_unit out vn vnc vss
XMS mid vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA/um, VGS 0.69 V, gm/ID 16 (gmid_nfet_01v8_L0p5)
XMC out vnc mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, 2 uA/um, gm/ID 19 (gmid_nfet_01v8_L0p3)


.ends cp_dn_unit

.subckt cp_up_src out vp vdd
XMS out vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ the unit's source device alone, 8 uA


.ends cp_up_src

* SWITCH BUFFERS
* Each switch pair breaks before it makes, at every vctrl. The switches carry the body effect of their
* common node, so the gate level where a switch turns moves by several hundred mV over vctrl, and a pair
* that overlapped at one end left a gap at the other. With a deliberate gap the charge that gathers on sup
* or sdn goes into the branch that comes on, and the window into vctrl runs from one turn-off to the next.
* Both are the same edge of the same buffer, so the window does not depend on the switching level.
* Every buffer therefore turns its switch off with the strong device of its last stage and on with the weak one.
* The first stage is a NOR or NAND so that en can hold both vctrl switches off. The dummy-side buffers use
* the same gate with the second input tied off, which keeps all four input loads and delays alike.
.subckt cp_bufp in hold out vdd vss
XP1A stack hold vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of two acts as a 3 um pull-up, FO4 (delay.tsv)
XP1B mid in stack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XN1A mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ FO4 stage, delay.tsv
XN1B mid hold vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast rise turns the pfet switch off first
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ slow fall, gap at vctrl 0.55 to 1.25 V (bench spe); 6 um overlapped at 0.55 V


.ends cp_bufp

.subckt cp_bufn in pass out vdd vss
XP1A mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ FO4 stage, delay.tsv
XP1B mid pass vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1A mid in stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two acts as a 1.5 um pull-down
XN1B stack pass vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ slow rise turns the nfet switch on last (bench spe)
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast fall turns the nfet switch off first


.ends cp_bufn

* CONTROL INVERTERS
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static trim bits, minimum inverter
XI3N trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0P trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VDD/3 DIVIDER
XSD dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.1 % ratio error at 5 uA
XRD1 dtop dmid vss sky130_fd_pr__res_high_po w=0.35 l=120 $ 120 kOhm, 5 uA at 1.8 V
XRD2 dmid vref vss sky130_fd_pr__res_high_po w=0.35 l=120
XRD3 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=120
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF, 8 MHz pole on the divider noise, 40 ns settling at enable

* TAIL BIAS
* A plain resistor bias keeps the amplifier tails and the cascode bias alive while vp is still at vdd,
* so the reference loop has no zero-current state.
XST ttop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA, 2 mV drop
XRT ttop vnt vss sky130_fd_pr__res_high_po w=0.35 l=140 $ 140 kOhm, 8 uA
XMT vnt vnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA/um, VGS 0.70 V (gmid_nfet_01v8_L1p0)
XOT vnt enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pull-down, minimum size

* REFERENCE LOOP
* The amplifier holds x at vref, so each unit carries vref/(5 Rref) = 8 uA at 1.8 V.
* The diode above x sets the unit drains near the middle of their range in the pump, so the
* remaining output-resistance error splits either side of vctrl 0.9 V.
* Rref has the width and length of the filter resistor, which keeps Icp*R free of process and temperature.
XRREF x vss vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ 15.0 kOhm at tt, same as the filter R
XUR1 xr vp vpc vdd cp_up_unit
XUR2 xr vp vpc vdd cp_up_unit
XUR3 xr vp vpc vdd cp_up_unit
XUR4 xr vp vpc vdd cp_up_unit
XUR5 xr vp vpc vdd cp_up_unit
XMXR x x xr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ lifts the unit outputs to about 1.05 V, mid-range of sup
XMO1 o1 x otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt input, tail headroom at vref 0.57 V
XMO2 vp vref otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load mirror, L 1 for offset
XMO4 vp o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5A otail vnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 uA, slews vp in 0.2 us at enable
XMO5B otail vnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCVP vp vdd sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, with the source gates the dominant pole of the reference loop
XOVP vp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pull-up, minimum size

* CASCODE BIAS
* Each source sits at VDS = I x Rv = 0.2 V, because the diode below Rv replicates the cascode at the same density.
* The up side runs at 16 uA so that vpc, which carries every cascode gate, slews down quickly at enable.
XRVP vdd pc1 vss sky130_fd_pr__res_high_po w=0.35 l=11.6 $ 12.5 kOhm
XMPCA vpc vpc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ two replicas of the up cascode
XMPCB vpc vpc pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMPSA vpc vnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two tail-bias units, 16 uA
XMPSB vpc vnt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOVPC vpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pull-up, minimum size
XUNC vnc vp vpc vdd cp_up_unit
XMNC vnc vnc nc1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the down cascode
XRVN nc1 vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kOhm
XOVNC vnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pull-down, minimum size

* DOWN MIRROR
* Five units, as in the reference. With two, the mismatch run gave Idn a sigma of 4.6 % against 1.9 % for Iup
* (bench spe, 16 samples at tt), almost all from the area of the two diode units.
XUN1 vnr vp vpc vdd cp_up_unit
XUN2 vnr vp vpc vdd cp_up_unit
XUN3 vnr vp vpc vdd cp_up_unit
XUN4 vnr vp vpc vdd cp_up_unit
XUN5 vnr vp vpc vdd cp_up_unit
XMNR vn vn vnr vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ same size and current as the reference diode
XDN1 vn vn vnc vss cp_dn_unit
XDN2 vn vn vnc vss cp_dn_unit
XDN3 vn vn vnc vss cp_dn_unit
XDN4 vn vn vnc vss cp_dn_unit
XDN5 vn vn vnc vss cp_dn_unit
XOVN vn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static pull-down, minimum size

* TRIM GATES
* A trim group is turned off at its cascode gate, so no switch sits in the current path.
XTP3N cgp3 trim3 vpc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate line, minimum transmission gate
XTP3P cgp3 trimb3 vpc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP3U cgp3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the group cascode off
XTP2N cgp2 trim2 vpc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP2P cgp2 trimb2 vpc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2U cgp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1N cgp1 trim1 vpc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP1P cgp1 trimb1 vpc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1U cgp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP0N cgp0 trim0 vpc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTP0P cgp0 trimb0 vpc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP0U cgp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN3N cgn3 trim3 vnc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static gate line, minimum transmission gate
XTN3P cgn3 trimb3 vnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN3D cgn3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the group cascode off
XTN2N cgn2 trim2 vnc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN2P cgn2 trimb2 vnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2D cgn2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN1N cgn1 trim1 vnc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN1P cgn1 trimb1 vnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN1D cgn1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN0N cgn0 trim0 vnc vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTN0P cgn0 trimb0 vnc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN0D cgn0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* UP SOURCES
XUF01 sup vp vpc vdd cp_up_unit
XUF02 sup vp vpc vdd cp_up_unit
XUF03 sup vp vpc vdd cp_up_unit
XUF04 sup vp vpc vdd cp_up_unit
XUF05 sup vp vpc vdd cp_up_unit
XUF06 sup vp vpc vdd cp_up_unit
XUF07 sup vp vpc vdd cp_up_unit
XUF08 sup vp vpc vdd cp_up_unit
XUF09 sup vp vpc vdd cp_up_unit
XUF10 sup vp vpc vdd cp_up_unit
XUF11 sup vp vpc vdd cp_up_unit
XUF12 sup vp vpc vdd cp_up_unit
XUT0 sup vp cgp0 vdd cp_up_unit
XUT1A sup vp cgp1 vdd cp_up_unit
XUT1B sup vp cgp1 vdd cp_up_unit
XUT2A sup vp cgp2 vdd cp_up_unit
XUT2B sup vp cgp2 vdd cp_up_unit
XUT2C sup vp cgp2 vdd cp_up_unit
XUT2D sup vp cgp2 vdd cp_up_unit
XUT3A sup vp cgp3 vdd cp_up_unit
XUT3B sup vp cgp3 vdd cp_up_unit
XUT3C sup vp cgp3 vdd cp_up_unit
XUT3D sup vp cgp3 vdd cp_up_unit
XUT3E sup vp cgp3 vdd cp_up_unit
XUT3F sup vp cgp3 vdd cp_up_unit
XUT3G sup vp cgp3 vdd cp_up_unit
XUT3H sup vp cgp3 vdd cp_up_unit

* DOWN SINKS
XDF01 sdn vn vnc vss cp_dn_unit
XDF02 sdn vn vnc vss cp_dn_unit
XDF03 sdn vn vnc vss cp_dn_unit
XDF04 sdn vn vnc vss cp_dn_unit
XDF05 sdn vn vnc vss cp_dn_unit
XDF06 sdn vn vnc vss cp_dn_unit
XDF07 sdn vn vnc vss cp_dn_unit
XDF08 sdn vn vnc vss cp_dn_unit
XDF09 sdn vn vnc vss cp_dn_unit
XDF10 sdn vn vnc vss cp_dn_unit
XDF11 sdn vn vnc vss cp_dn_unit
XDF12 sdn vn vnc vss cp_dn_unit
XDT0 sdn vn cgn0 vss cp_dn_unit
XDT1A sdn vn cgn1 vss cp_dn_unit
XDT1B sdn vn cgn1 vss cp_dn_unit
XDT2A sdn vn cgn2 vss cp_dn_unit
XDT2B sdn vn cgn2 vss cp_dn_unit
XDT2C sdn vn cgn2 vss cp_dn_unit
XDT2D sdn vn cgn2 vss cp_dn_unit
XDT3A sdn vn cgn3 vss cp_dn_unit
XDT3B sdn vn cgn3 vss cp_dn_unit
XDT3C sdn vn cgn3 vss cp_dn_unit
XDT3D sdn vn cgn3 vss cp_dn_unit
XDT3E sdn vn cgn3 vss cp_dn_unit
XDT3F sdn vn cgn3 vss cp_dn_unit
XDT3G sdn vn cgn3 vss cp_dn_unit
XDT3H sdn vn cgn3 vss cp_dn_unit

* STEERING SWITCHES
XBUP up vss ups vdd vss cp_bufp
XBUPB upb enb upbs vdd vss cp_bufp
XBDN dn en dns vdd vss cp_bufn
XBDNB dnb vdd dnbs vdd vss cp_bufn
XSUO vctrl upbs sup vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 65 mV drop at 216 uA, ss 125 C
XSUD dummy ups sup vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XSDO vctrl dns sdn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ same gate as the up switch
XSDD dummy dnbs sdn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* DUMMY AMPLIFIER
* Unity-gain follower of vctrl. Both input pairs are needed because vctrl spans 0.4 to 1.3 V, and they are
* summed in a folded cascode so that neither pair sees a drain swing. A class-A output stage follows, because
* the idle difference of Iup and Idn flows into the dummy node: with the folded cascode alone it set the node
* 2.6 mV per uA off vctrl, and each source node carried that offset into vctrl at every edge (about 2.2 ps of
* static error per uA, bench spe at tt). The output stage's gain brings it under 0.1 mV per uA.
XMNI1 fa1 dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom at vctrl 0.55 V, gm/ID 20
XMNI2 fa2 vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT ntail vnt vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 24 uA from the tail bias
XMPI1 fc1 dummy ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ gm/ID 13 at 15 uA
XMPI2 fc2 vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPT ptail vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=12 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ about 30 uA, three unit sources
XMP1 fa1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 32 uA, four units at the unit density
XMP2 fa2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMPC1 fb1 vpc fa1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ unit cascode density, so fa sits 0.2 V below vdd
XMPC2 fo vpc fa2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=12 ad=6.96 as=6.96 pd=51.48 ps=51.48
XMNC1 fb1 vnc fc1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit cascode density
XMNC2 fo vnc fc2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN1 fc1 fb1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 20 to 47 uA, gm/ID 16 at 32 uA (gmid_nfet_01v8_L0p5)
XMN2 fc2 fb1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMOS dummy fo vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 64 uA, its gm keeps the second pole near 3 times the bandwidth (bench spe hand runs)
XMOP1 dummy vp vdd cp_up_src
XMOP2 dummy vp vdd cp_up_src
XMOP3 dummy vp vdd cp_up_src
XMOP4 dummy vp vdd cp_up_src
XMOP5 dummy vp vdd cp_up_src
XMOP6 dummy vp vdd cp_up_src
XMOP7 dummy vp vdd cp_up_src
XMOP8 dummy vp vdd cp_up_src
XCC fz fo sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.48 pF Miller, 63 MHz at vctrl 0.4 V at ss (small-signal run of bench/cp_pulse.sp)
XRZ dummy fz vss sky130_fd_pr__res_high_po w=0.35 l=1 $ about 1 kOhm, moves the Miller zero off the right half plane
XCDUM dummy vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF, cuts the step that a dummy switch leaves on the node at its edge

* ROW-END DUMMIES
* The layout ends every unit row with a dummy unit and flanks XRREF with a stripe of its size on each side.
* Every terminal is on the supply, so they carry no current and LVS drops them on both sides.
XDMU1S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ an up unit's source and cascode, as drawn at a row end
XDMU1C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMU2S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDMU2C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMU3S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDMU3C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMU4S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDMU4C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMU5S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDMU5C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMU6S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDMU6C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMU7S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDMU7C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMU8S vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XDMU8C vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=3 ad=1.74 as=1.74 pd=12.87 ps=12.87
XDMN1S vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a down unit's sink and cascode, as drawn at a row end
XDMN1C vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMN2S vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMN2C vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMN3S vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMN3C vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMN4S vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDMN4C vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRDM1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=30.73 $ XRREF's width and length, so its edges see the same neighbours
XRDM2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=30.73
.ends cp
