.subckt refbuf refin ref vdd vss

XM1N mid refin vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ fan-out 3.3 into stage 2, 5.2 fF on refin (bench refbuf_edges)
XM1P mid refin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2N ref mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges 50 ps at ss into the pfd, a div4_tspc and the route (bench refbuf_edges)
XM2P ref mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* WIRE LOADS
Cwmid mid vss 1f
Cwref ref vss 10f $ ref crosses to the pfd and the logic divider

.ends refbuf
