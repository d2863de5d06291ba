* ref_zero: the reference's zero-current state is no DC solution; without its start-up the reference rests there
*
* Two copies side by side on one supply at {vdd}, each with the same stand-in consumers on its lines:
*   xref  the reference (cells/ref.spice, subcircuit ref);
*   xcut  its beta multiplier alone (subcircuit ref_bm from the same file): the start-up cut.
* Both start from a forced zero state (.ic: nb = 0, pb = vdd, resistor and start-up nodes at rest) and run
* 40 us with the supply steady. (An operating point solved from a .nodeset at the zero state is no evidence:
* ngspice finds the running state for both copies from there.)
* Prints:
*   iref_ua        the reference's current at 40 us (v(ra) over R, R from a copy of the resistor)
*   zero_left      1 if that is above the 0.1 uA floor (the start-up pulled the reference out of zero)
*   icut_ua        the cut copy's current at 40 us; icut20_ua at 20 us (pA, growing by about 1% in 20 us: leakage
*                  lifts it only after milliseconds with the supply steady)
*   zero_held_cut  1 if the cut copy is still under 1 nA: without the start-up the zero state holds, so the
*                  start-up rows would see a start-up that never fires
* Gear integration, as in ref_startup.spice.
.option method=gear

Vdd vdd 0 {vdd}

xref vdd 0 nb pb ref
XLN1 vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 N units of gate load
XLP1 0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 P units of gate load

xcut vdd 0 nbc pbc rac ref_bm
XLN2 vdd nbc 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 N units of gate load
XLP2 0 pbc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 P units of gate load

* Ruler: the reference resistor's copy (6 segments of w=0.35 l=55.5) carrying 0.25 uA gives R at this corner.
Iruler 0 q0 0.25u
XQ1 q0 q1 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ2 q1 q2 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ3 q2 q3 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ4 q3 q4 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ5 q4 q5 0 sky130_fd_pr__res_high_po w=0.35 l=55.5
XQ6 q5 0 0 sky130_fd_pr__res_high_po w=0.35 l=55.5

* The zero state: both lines off, the resistor idle, the start-up node x low (its own pull-up must raise it).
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
