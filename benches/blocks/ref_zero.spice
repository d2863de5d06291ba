* ref_zero: the reference's zero-current state is no DC solution, and without its start-up it rests there

* Both copies start from a forced zero state by .ic. An operating point solved from a .nodeset at the zero state
* is no evidence, because ngspice finds the running state for both copies from there.

* Gear integration, as in ref_startup
.option method=gear

Vdd vdd 0 {vdd}

* The reference
xref vdd 0 nb pb ref
XLN1 vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 N units of gate load
XLP1 0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 P units of gate load

* The beta multiplier alone, start-up cut
xcut vdd 0 nbc pbc rac ref_bm
XLN2 vdd nbc 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 N units of gate load
XLP2 0 pbc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 P units of gate load

* Copy of the reference resistor, R at this corner
Iruler 0 q0 0.25u
XQ1 q0 q1 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ2 q1 q2 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ3 q2 q3 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ4 q3 q4 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ5 q4 q5 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ6 q5 0 0 sky130_fd_pr__res_high_po w=0.35 l=55.5

* Zero state, with x low so that its own pull-up must raise it
.ic v(nb)=0 v(pb)={vdd} v(xref.ra)=0 v(xref.x)=0 v(xref.su1)={vdd}
+ v(nbc)=0 v(pbc)={vdd} v(rac)=0

.control
save v(xref.ra) v(rac) v(q0) v(nb) v(pb) v(nbc) v(pbc)
tran 10n 40u 0 20n
meas tran rr find v(q0) at=39.9u
meas tran vra find v(xref.ra) at=39.9u
meas tran vrc find v(rac) at=39.9u
meas tran vrc20 find v(rac) at=20u
let iref_ua = vra / (rr / 0.25e-6) * 1e6
let icut_ua = vrc / (rr / 0.25e-6) * 1e6
let icut20_ua = vrc20 / (rr / 0.25e-6) * 1e6
let zero_left = iref_ua gt 0.1
let zero_held_cut = icut_ua lt 0.001
echo "iref_ua = $&iref_ua"
echo "zero_left = $&zero_left"
echo "icut_ua = $&icut_ua"
echo "icut20_ua = $&icut20_ua"
echo "zero_held_cut = $&zero_held_cut"
.endc
.end
