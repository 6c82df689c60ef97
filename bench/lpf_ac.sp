* lpf: R, C1 and C2 from the impedance at vctrl
* C2 is read at 1 GHz, where the R-C1 branch is a plain resistor. R and C1 follow at 1 MHz, near the loop crossover,
* from the branch impedance left after C2 is taken off the admittance.

Xlpf vctrl 0 lpf

* AC current into vctrl. The 1 GOhm resistor only gives the floating node a DC path.
Iin 0 vctrl dc 0 ac 1
Rbias vctrl bias 1g
Vbias bias 0 0.9

.control
set num_threads=1

ac lin 1 1e9 1e9
let omega = 2*pi*1e9
let admittance = 1/v(vctrl)
let lpf_c2_pf = imag(admittance)/omega*1e12
set c2 = $&lpf_c2_pf

ac lin 1 1e6 1e6
let omega = 2*pi*1e6
let branch = 1/(1/v(vctrl) - 1/1g - j(omega*$c2*1e-12))
let lpf_r_kohm = real(branch)/1e3
let lpf_c1_pf = -1/(omega*imag(branch))*1e12

echo lpf_r_kohm = $&lpf_r_kohm
echo lpf_c1_pf = $&lpf_c1_pf
echo lpf_c2_pf = $c2
quit
.endc
.end
