* core_step: build-up and decay of the tail boost, for the model's fit (model/fit.py). Biased by the reference at
* the corner, o1 held at vdd - 0.6 V, inputs through 1 kOhm with 20 ns edges. The inputs take the driver's own edges
* as its first stage sees them before the output moves:
*   1 us: inp from 0.5 to 1.3 V with inn at 0.5 V (the rising step: the tail node rides up with inp);
*   3 us: inn to 1.3 V (balance at 1.3 V);
*   5 us: inp from 1.3 to 0.5 V with inn at 1.3 V (the falling step: the tail node stays with inn);
*   7 us: inn to 0.5 V (balance at 0.5 V);
*   9 us: both to 0.9 V; 11 us: inp to 1.0 V (0.1 V: boosted to its plateau with both sides still on);
*   13 us: inp back to 0.9 V (the boost's decay once the input is balanced again, as a settling loop brings it);
*   15 us: inp to 1.0 V, back at 16 us, then to 0.96 V for 0.45 us from 16.15 us (a ring that passes the dead zone
*   soon after a boost: whether the detector has recovered); 18 us: the same 60 mV for 0.45 us from rest;
*   20 us: inp from 0.5 to 1.3 V with inn following it as a slewing loop would, at 3 V/us, and 23 us the same from
*   1.3 to 0.5 V: vd comes back through the dead zone in a ramp, as in the driver, rather than at once.
* Writes the tail current and the current that the core gives into the held o1 against time (core_step.txt).
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
Vrep rep 0 1
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1 l=36 $ replica of Rs
Vp inps 0 PWL(0 0.5 1u 0.5 1.02u 1.3 5u 1.3 5.02u 0.5 9u 0.5 9.02u 0.9 11u 0.9 11.02u 1.0 13u 1.0 13.02u 0.9
+ 15u 0.9 15.02u 1.0 16u 1.0 16.02u 0.9 16.15u 0.9 16.17u 0.96 16.6u 0.96 16.62u 0.9 18u 0.9 18.02u 0.96 18.45u 0.96
+ 18.47u 0.9 19.5u 0.9 19.52u 0.5 20u 0.5 20.02u 1.3 23u 1.3 23.02u 0.5 26u 0.5)
Vn inns 0 PWL(0 0.5 3u 0.5 3.02u 1.3 7u 1.3 7.02u 0.5 9u 0.5 9.02u 0.9 19.5u 0.9 19.52u 0.5 20.02u 0.5 20.29u 1.3
+ 23.02u 1.3 23.29u 0.5 26u 0.5)
Rsp inps inp 1k
Rsn inns inn 1k
Vo1 o1 0 {vdd - 0.6}
xdut vdd 0 inp inn o1 nb tail core
.control
save v(xdut.%P%sa) v(xdut.%P%sb) v(tail) i(vrep) i(vo1)
tran 2n 26u
let rs = -1 / i(vrep)
let it = (v(xdut.%P%sa) + v(xdut.%P%sb) - 2 * v(tail)) / rs
let io1 = i(vo1)
wrdata core_step.txt it io1
.endc
.end
