* ref_startup: the reference from a 10 us supply ramp, its gate lines loaded by stand-in consumers

.param tramp=10u tend=80u
* Gear integration, because the trapezoidal rule leaves a ringing of tens of nA on the start-up node after it fires.
.option method=gear

Vsup sup 0 PWL(0 0 {tramp} {vdd})
Rsup sup vdd 10 $ supply source resistance
Vam vdd vddr 0 $ the reference's own supply current

xref vddr 0 nb pb ref

* Consumers, one device each
XLN vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 N units of gate load
XLP 0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 P units of gate load

* One N and one P unit, drains held at vdd/2
Emid mid 0 vdd 0 0.5
Vun mid dn 0
XUN dn nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one N unit on nb
Vup dp mid 0
XUP dp pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one P unit on pb

* Copy of the nb diode at v(nb), for the nb branch's current
Ediode ed 0 nb 0 1
Vdiode ed dd 0
XDD1 dd nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMNB1
XDD2 dd nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMNB2
XDD3 dd nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMNB3
XDD4 dd nb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XMNB4

* Copy of the reference resistor, R at this corner
Iruler 0 q0 0.25u
XQ1 q0 q1 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ2 q1 q2 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ3 q2 q3 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ4 q3 q4 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ5 q4 q5 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ6 q5 0 0 sky130_fd_pr__res_high_po w=0.35 l=55.5

.control
save v(xref.ra) v(q0) v(nb) v(pb) i(vam) i(vun) i(vup) i(vdiode) v(vdd)
tran 10n 80u 0 20n
let rref = v(q0) / 0.25e-6
let iref = v(xref.ra) / rref
meas tran vra_fin find v(xref.ra) at=79u
meas tran rr find rref at=79u
meas tran ir_fin find iref at=79u
meas tran iun_fin find i(vun) at=79u
meas tran iup_fin find i(vup) at=79u
meas tran iam_fin find i(vam) at=79u
meas tran idd_fin find i(vdiode) at=79u
let iref_ua = ir_fin * 1e6
let iu_ua = iun_fin * 1e6
let iup_ua = iup_fin * 1e6
* start-up current, the supply current less the ra and nb branches
let startup_na = (iam_fin - ir_fin - idd_fin) * 1e9
let rref_kohm = rr / 1e3
echo "rref_kohm = $&rref_kohm"
echo "iref_ua = $&iref_ua"
echo "iu_ua = $&iu_ua"
echo "iup_ua = $&iup_ua"
echo "startup_na = $&startup_na"
if iref_ua > 0.1
  let outside = abs(v(xref.ra) / vra_fin - 1) gt 0.05
  let t95_us = vecmax(time * outside) * 1e6
  echo "t95_us = $&t95_us"
else
  echo "no t95_us: the final reference current is below the 0.1 uA floor (zero-current state)"
end
.endc
.end
