* ref: beta-multiplier current reference with a self-disabling start-up; the driver's bias lines nb and pb.
*
* I0 = n Ut ln(K) / R, K = 8, R = 6 x res_high_po w=0.35 l=55.5 (337 kOhm at 27 C). The N units run in
* moderate inversion, so V(ra) is 85 mV at tt where n Ut ln 8 alone would give 70 mV. sizing/ref.py prints
* the sizes quoted here and the reasons for them.
*
*   nb  gate of the diode-connected N units XMNB1-4 (nfet_01v8 w=1 l=4, sources at vss), each carrying IU.
*   pb  gate of the diode-connected P unit XMPA (pfet_01v8 w=2 l=4, source at vdd), carrying IU.
*   IU = I0 = 0.25 uA at tt. Consumers mirror nb with nfet_01v8 l=4 w=k and pb with pfet_01v8 l=4 w=2k.
*
* The reference resistor runs from ra (its high end) to vss: its low end, rb, IS vss. The reference current
* is v(ra)/R; a bench reads R at its own corner from a copy of the same resistor fed a known current.
*
* Start-up: the pull-up XMS1A-C (gates on nb) holds x high while nb is low, and XMS3 (gate x) pulls pb to
* vss. Once running, XMS2 (two N units on nb: 2 IU) pulls x to vss far harder than the pull-up sources (its
* Vsg has fallen to vdd - Vgs(nb)), so XMS3 sits at Vgs = v(x), under a millivolt. The start-up then draws
* the pull-up's current: 17 nA at tt (45 nA at 1.98 V). The start-up is one path, so a slip in any of its
* three parts leaves the reference at zero past the 20 us of the start-up row: ref_zero.spice holds the
* start-up-less copy at zero for its 40 us at every corner. Leakage alone lifts a dead-start-up reference
* only after about 36 us at ff 85 C (in ref_startup.spice, XMS3's gate tied to vss) and milliseconds at tt.
*
* Supply current at tt: branch ra 1 IU, branch nb 4 IU, start-up 0.02 uA: 1.27 uA (budget 1.5 uA).

* ref_bm: the beta multiplier alone (ra is its resistor's high end, brought out so that ref names it).
* benches/blocks/ref_zero.spice runs it without the start-up.
.subckt ref_bm vdd vss nb pb ra

* ---- beta multiplier ----
* P mirror in P units (pfet_01v8 w=2 l=4, as the bias interface fixes). XMPA is the pb diode. Its Vsg at IU
* is 1.10 V at tt and 1.20 V at sf cold, which leaves XMNA 0.35 V of Vds at 1.62 V: no room for a cascode.
XMPA pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pb diode: the P unit
* XMPB: four P units feed the nb diode with 4 IU, so that nb (loaded by the consumers' gates, 1.3 pF for 40
* units) charges four times faster after start-up and sits at a quarter of the impedance against kicks.
XMPB1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed, P unit 1 of 4
XMPB2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed, P unit 2 of 4
XMPB3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed, P unit 3 of 4
XMPB4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nb feed, P unit 4 of 4
* nb diode: four N units at IU each, so nb is the gate of an N unit carrying IU.
XMNB1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb diode, N unit 1 of 4
XMNB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb diode, N unit 2 of 4
XMNB3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb diode, N unit 3 of 4
XMNB4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nb diode, N unit 4 of 4
* XMNA: K = 8 N units carrying IU together (density IU/8 against IU in the diode units), each its own instance
* (own mismatch draw, the unit's own narrow-width Vth), so K is exact at every corner.
XMNA1 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 1 of 8
XMNA2 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 2 of 8
XMNA3 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 3 of 8
XMNA4 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 4 of 8
XMNA5 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 5 of 8
XMNA6 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 6 of 8
XMNA7 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 7 of 8
XMNA8 pb nb ra vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ K unit 8 of 8
* R = 85 mV / 0.25 uA = 337 kOhm: 6 segments in series (a serpentine), each w=0.35 l=55.5, 56.2 kOhm with
* its heads at 27 C. Minimum width: the least area for the value.
XR1 ra r1 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ reference resistor, segment 1 of 6 (ra: high end)
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 2 of 6
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 3 of 6
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 4 of 6
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 5 of 6
XR6 r5 vss vss sky130_fd_pr__res_high_po w=0.35 l=55.5 $ segment 6 of 6 (its low end, rb, is vss)

Cw_ra ra vss 3f $ wire-load estimate: the eight XMNA sources to the resistor head, about 30 um of metal 1
Cw_r1 r1 vss 1f $ wire-load estimate: serpentine turn
Cw_r2 r2 vss 1f $ wire-load estimate: serpentine turn
Cw_r3 r3 vss 1f $ wire-load estimate: serpentine turn
Cw_r4 r4 vss 1f $ wire-load estimate: serpentine turn
Cw_r5 r5 vss 1f $ wire-load estimate: serpentine turn
.ends ref_bm

* ref: the beta multiplier and its start-up.
.subckt ref vdd vss nb pb
XBM vdd vss nb pb ra ref_bm $ beta multiplier; its resistor's high end is ra here, so v(xref.ra) reads it

* ---- start-up ----
* Pull-up: three pfet_01v8 w=0.42 l=20 in series, gates on nb. With nb near zero (Vsg = vdd) they source
* 100-280 nA and fire the start-up. Running, Vsg = vdd - Vgs(nb) is near the pfet's threshold: 17 nA at tt
* (3-45 nA from 1.62 to 1.98 V), 1 nA at ss cold, 66 nA at ff 85 C 1.98 V, at least 10 times under the 2 IU
* that XMS2 sinks. Three is the fewest that keep 50 nA at tt up to 1.98 V; four fire 1 us later at ss cold
* (the chain starves as nb leaks up to 0.2-0.3 V during the ramp).
XMS1A su1 nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 1 of 3
XMS1B su2 nb su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 2 of 3
XMS1C x nb su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 3 of 3
* Sense: two N units on nb: 2 IU (0.5 uA at tt, 0.4 uA at ss cold) against the pull-up.
XMS2 x nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls x low once running
* Injector: with x high it pulls pb towards vss; the P mirror then drives the nb diode hard. It puts nothing
* into nb itself: an injector from pb into nb ties pb to nb and so holds the P and N diodes in series, which
* needs 1.84 V at ss cold (tried: the reference then crawled up only after the start-up let go).
XMS3 pb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up injector, l=2 for low leakage

* ---- wire-load estimates ----
Cw_x x vss 2f $ wire-load estimate: start-up node, about 20 um of metal 1
Cw_su1 su1 vss 0.5f $ wire-load estimate: pull-up series node between abutted devices
Cw_su2 su2 vss 0.5f $ wire-load estimate: pull-up series node between abutted devices
.ends ref
