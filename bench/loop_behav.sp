behavioural loop, settling from a 1 ns phase error

Vdd vdd 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} 1n 40p 40p 1.96n 4n)
Rref refsrc ref 200
Cref ref 0 10f
Xpd ref fb vctrl vdd 0 pfdcp_behav icp=150u
Rz vctrl z 15k
C1 z 0 20p
C2 vctrl 0 0.75p
Xosc vctrl fb vdd 0 vcodiv_behav phase0=-0.5 cin=0.35p
+ v1=0.4 f1=3.9595e9 v2=0.625 f2=3.97975e9 v3=0.85 f3=4.0e9 v4=1.075 f4=4.02025e9 v5=1.3 f5=4.0405e9
.ic v(vctrl)=0.9 v(z)=0.9

.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
tran 5p 3u 0 20p uic
wrdata loop_behav.txt v(ref) v(fb) v(vctrl)
.endc
.end
