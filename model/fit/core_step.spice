* core_step: the boost's course in time, for the model's fit (model/fit.py). Biased by the reference at the corner,
* o1 held at the corner's rest level of pg (pg_q), inputs through 1 kOhm with 20 ns edges, as the driver's first
* stage sees them:
*   1 us: inp from 0.5 to 1.3 V, inn at 0.5 V (a rising step before the output moves; the tail node rides up);
*   3 us: inn to 1.3 V at once (back to balance from full overdrive);
*   5 us: inp from 1.3 to 0.5 V, inn at 1.3 V (a falling step; the tail node stays with inn);
*   7 us: inn to 0.5 V at once;
*   9 us: inp from 0.5 to 1.3 V, inn following from 9.1 us at 3.2 V/us as a slewing loop does;
*   12 us: the same from 1.3 to 0.5 V: vd comes back through the ratio test's threshold in a ramp.
* Writes the tail current and the current that the core gives into the held o1 against time (core_step.txt).
Vdd vdd 0 {vdd}
xref vdd 0 nb pb ref
Vrep rep 0 1
%RS%
Vp inps 0 PWL(0 0.5 1u 0.5 1.02u 1.3 5u 1.3 5.02u 0.5 9u 0.5 9.02u 1.3 12u 1.3 12.02u 0.5 15u 0.5)
Vn inns 0 PWL(0 0.5 3u 0.5 3.02u 1.3 7u 1.3 7.02u 0.5 9.1u 0.5 9.35u 1.3 12.1u 1.3 12.35u 0.5 15u 0.5)
Rsp inps inp 1k
Rsn inns inn 1k
Vo1 o1 0 %PGQ%
xdut vdd 0 inp inn o1 nb tail core
.control
save v(xdut.%P%sa) v(xdut.%P%sb) v(tail) i(vrep) i(vo1)
tran 2n 15u
let rs = -1 / i(vrep)
let it = (v(xdut.%P%sa) + v(xdut.%P%sb) - 2 * v(tail)) / rs
let io1 = i(vo1)
wrdata core_step.txt it io1
.endc
.end
