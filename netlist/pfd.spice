.subckt pfd ref fb en up upb dn dnb vdd vss

* INPUT HALF
* Both inputs go through this same half, so their paths match device for device and load for load.
.subckt pfd_half in other q qx rst rstx en out outb vdd vss

* INPUT DELAY
* The predictor alone shuts the gate 82 ps after the other edge at ss, past the 80 ps allowed, so both
* inputs are delayed and the predictor takes the undelayed other input.
XMD1N d1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 85 ps for the pair and the gate at tt, 114 ps at ss (pfd_predict_ps less pfd_block_ps)
XMD1P d1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMD2N ind d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2P ind d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BLOCKING GATE
* While the gate is open, clk floats and holds its level, and a held edge reaches the flip-flop when it closes.
XMTN ind pass clk vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ clk follows ind in 27 ps at tt, own run
XMTP ind blk clk vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FLIP-FLOP
* The clk devices sit next to the rails, so the precharge and output nodes do not couple into a held clk.
XMF1C f1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pre recharged before the gate closes, pfd_recover_ps 108 ps at tt
XMF1R pre rst f1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1N pre rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.42 um, with MF2P 1.2 um and the reset inverter 0.75/1.5 um, gave 465 ps overlap at ss on the extraction
XMF2P x pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ x rising ends the reset, 1.2 um is in the 465 ps above, and the drawn row holds no wider pfet
XMF2N x pre f2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x falls 54 ps after clk at tt, own run
XMF2C f2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQN q x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight gate loads and 3 fF, 83 ps at tt
XMQP q x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLEAR
* While en is low, pre is held low and x high, so the flip-flop stays cleared whatever clk does, and
* the blocking gate passes once both halves are cleared. pre and x belong to the reset loop, so both
* devices are minimum size.
XMCN pre enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds pre low against the precharge while clk is low
XMCP x en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, en is static in lock
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PREDICTOR
* pass = not (q (other + qx) + rstx), with q and qx taken ahead of the reset delay
XMBN1 pass q b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate shut 58 ps after the other pin edge at tt, 80 ps at ss (pfd_predict_ps)
XMBN2 b1 other vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN3 b1 qx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN4 pass rstx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP4 b2 rstx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow release on purpose, pfd_recover_ps 108 ps at tt
XMBP1 pass q b2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 b3 other b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the other edge couples into pass through it, 1 um sped a near edge by 1 ps (bench spe)
XMBP3 pass qx b3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN blk pass vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ blk follows pass in 26 ps at tt, own run
XMBP blk pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* OUTPUT DRIVERS
* The outputs take their own inverter from x. q carries the reset NAND and the other half's predictor,
* whose load on q depends on the other flip-flop's state, and near lock it made the later q slower.
* The pass gate in the complement path matches the extra inverter of the true path.
XMSN qs x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the q inverter
XMSP qs x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOAN oa qs vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ up to upb skew 8 ps at tt (pfd_output_skew_ps)
XMOAP oa qs vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOTN qs vdd ot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOTP qs vss ot vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ puts the upb fall beside the up rise, 0.84 um led it by 11 ps
XMOBN out oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ into the pump input buffer, lockdet and 5 fF of route
XMOBP out oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOCN outb ot vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOCP outb ot vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pfd_half

* HALVES
Xref ref fb qup qdn rst rstx en up upb vdd vss pfd_half
Xfb fb ref qdn qup rst rstx en dn dnb vdd vss pfd_half

* RESET
XMRN1 rstb qup r1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ overlap 291, 384 and 231 ps at tt, ss and ff on the shielded extraction (bench pfd_overlap), 0.84 um gave 405 ps at ss, 1.3 um 363 ps
XMRN2 r1 qdn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMRP1 rstb qup vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRP2 rstb qdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN rst rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.75/1.5 um gave 465 ps at ss on the extraction, before the clear
XMRP rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET EXTENSION
* rstx rises with the reset NAND and falls one inverter after rst, so the gates stay open until the
* flip-flops have recovered.
XMXN rstlate rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ FO4 76.5 ps at tt (delay.tsv)
XMXP rstlate rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXN1 rstx rstb x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the reset NAND
XMXN2 x1 rstlate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXP1 rstx rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXP2 rstx rstlate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends pfd
