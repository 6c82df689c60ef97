* gm/ID tables of nfet_01v8 and pfet_01v8
* Measures drain current, gm, gds and cgg against VGS (0 to 1.8 V) at |VDS| = 0.9 V for W = 5 um and five lengths.
* Current, gm and gds are the model's operating-point values, so the current excludes junction leakage. cgg is taken
* from the gate current of a 1 MHz AC run at each bias point, so it contains the overlap and fringe capacitance that
* the model's own cgg leaves out, and ft = gm/(2 pi cgg).

* NFET, SOURCE AND BULK AT 0
Vgn gn 0 0 ac 1
Vmn_0p15 gn gn_0p15 0
Vmn_0p18 gn gn_0p18 0
Vmn_0p3 gn gn_0p3 0
Vmn_0p5 gn gn_0p5 0
Vmn_1p0 gn gn_1p0 0
Vdn_0p15 dn_0p15 0 0.9
Vdn_0p18 dn_0p18 0 0.9
Vdn_0p3 dn_0p3 0 0.9
Vdn_0p5 dn_0p5 0 0.9
Vdn_1p0 dn_1p0 0 0.9
XN_0p15 dn_0p15 gn_0p15 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN_0p18 dn_0p18 gn_0p18 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN_0p3 dn_0p3 gn_0p3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN_0p5 dn_0p5 gn_0p5 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN_1p0 dn_1p0 gn_1p0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PFET, SOURCE AND BULK AT 0
* Gate and drain sit below ground, which gives the same VGS and VDS as a source at the supply.
Vgp gp 0 0 ac 1
Vmp_0p15 gp gp_0p15 0
Vmp_0p18 gp gp_0p18 0
Vmp_0p3 gp gp_0p3 0
Vmp_0p5 gp gp_0p5 0
Vmp_1p0 gp gp_1p0 0
Vdp_0p15 dp_0p15 0 -0.9
Vdp_0p18 dp_0p18 0 -0.9
Vdp_0p3 dp_0p3 0 -0.9
Vdp_0p5 dp_0p5 0 -0.9
Vdp_1p0 dp_1p0 0 -0.9
XP_0p15 dp_0p15 gp_0p15 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP_0p18 dp_0p18 gp_0p18 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.18 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP_0p3 dp_0p3 gp_0p3 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.3 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP_0p5 dp_0p5 gp_0p5 0 0 sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP_1p0 dp_1p0 gp_1p0 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
let step = 0
while step le 72
  let vgs = step*0.025
  alter vgn dc = $&vgs
  alter vgp dc = -$&vgs

  * OPERATING POINT AND GATE CAPACITANCE
  ac lin 1 1e6 1e6
  foreach len 0p15 0p18 0p3 0p5 1p0
    let id = abs(@m.xn_{$len}.msky130_fd_pr__nfet_01v8[id])
    let gm = @m.xn_{$len}.msky130_fd_pr__nfet_01v8[gm]
    let gds = @m.xn_{$len}.msky130_fd_pr__nfet_01v8[gds]
    let cgg = abs(imag(i(vmn_{$len})))/(2*pi*1e6)
    echo gmid_row nfet $len $&vgs $&id $&gm $&gds $&cgg
    let id = abs(@m.xp_{$len}.msky130_fd_pr__pfet_01v8[id])
    let gm = @m.xp_{$len}.msky130_fd_pr__pfet_01v8[gm]
    let gds = @m.xp_{$len}.msky130_fd_pr__pfet_01v8[gds]
    let cgg = abs(imag(i(vmp_{$len})))/(2*pi*1e6)
    echo gmid_row pfet $len $&vgs $&id $&gm $&gds $&cgg
  end

  destroy all
  let step = step + 1
end
quit
.endc
.end
