* det: the slew detector of the driver (dynamic tail biasing). It reads the pair's imbalance through the sense
* units only (DR-6), forms the two one-sided differences I1s - I2s and I2s - I1s, each less a dead zone Idz, and
* pulls k times their sum out of the tail node, capped by a clamp mirrored from nb (DR-2).
* Ports: vdd vss s1 s2 nb tail
*   s1 s2  drains of the sense units (I1s, I2s: a fifth of each side's current)
*   nb     gate line of the reference's N unit (IU = 0.25 uA at tt)
*   tail   the pair's tail node: the boost is drawn from it
* Law: Iboost = min(k * (max(0, a(I1s - I2s) - Idz) + max(0, a(I2s - I1s) - Idz)), Iclamp), a = 2, k = 60,
* Idz = IU, Iclamp = 40 IU (10 uA at tt). Loop gain k a / 5 = 24 at full overdrive, so every corner reaches the
* clamp; at rest a|I1s - I2s| is far under Idz and no boost flows. Rest current 1.75 uA (copies and the clamp's
* mirror). Sizes: sizing/core.py; their history: docs/failures.md.
.subckt det vdd vss s1 s2 nb tail
* sense diodes, pfet_01v8_lvt at the load's current density (so s1, s2 keep the pair's drain headroom at 1.3 V
* input): two units of 7.5/2 um a side. 15 um2 a unit: a copy's error about 10 nA at rest (sigma), against Idz.
XD1a s1 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ sense diode 1, unit a
XD1b s1 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ sense diode 1, unit b
XD2a s2 s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ sense diode 2, unit a
XD2b s2 s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ sense diode 2, unit b
* rectifier A: I1s in (a = 2: four units), 2 I2s and Idz out; the rest (when positive) into the diode at xa.
* The sinking copy of 2 I2s goes through an N mirror at a quarter (one P unit into c2, N 1:4) to save 0.3 uA.
XPa1a xa s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I1s into xa, unit a
XPa1b xa s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I1s into xa, unit b
XPa1c xa s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I1s into xa, unit c
XPa1d xa s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I1s into xa, unit d
XPc2 c2 s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I2s/2 to N diode c2 (one unit of the sense diode's two)
XNc2 c2 c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N diode of I2s/2
XNa2a xa c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I2s (1:4) from xa, unit a
XNa2b xa c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I2s (1:4) from xa, unit b
XNa2c xa c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I2s (1:4) from xa, unit c
XNa2d xa c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I2s (1:4) from xa, unit d
XNza xa nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dead zone Idz = IU (one N unit)
XNra xa xa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=2.08 ps=2.08 $ rectified current, diode (W/L 1/4)
XNoa tail xa y vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ boost output, W/L 15: k = 60
XCxa vss xa sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF on xa (top plate vss): keeps rectifier A's pole out of the boosted loop (pm_boost)
* rectifier B: the mirror image
XPb2a xb s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I2s into xb, unit a
XPb2b xb s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I2s into xb, unit b
XPb2c xb s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I2s into xb, unit c
XPb2d xb s2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I2s into xb, unit d
XPc1 c1 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=2 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ copy of I1s/2 to N diode c1
XNc1 c1 c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N diode of I1s/2
XNb1a xb c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I1s (1:4) from xb, unit a
XNb1b xb c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I1s (1:4) from xb, unit b
XNb1c xb c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I1s (1:4) from xb, unit c
XNb1d xb c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink of 2 I1s (1:4) from xb, unit d
XNzb xb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dead zone Idz = IU (one N unit)
XNrb xb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=2.08 ps=2.08 $ rectified current, diode (W/L 1/4)
XNob tail xb y vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ boost output, W/L 15: k = 60
XCxb vss xb sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF on xb, as XCxa
* clamp (DR-2, R3-1): 40 short N units under both boost outputs, mirrored 20:1 from a local two-unit diode fed
* 2 IU, so the clamp is 40 IU (10 uA at tt) and follows I0. Short units carry little channel charge and overlap,
* so y's 0.3 V rise kicks ncl by 5 mV (the l=4 units did 38 mV, 1.7x the clamp: docs/failures.md).
XNcf pcl nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IU from nb: the reference's N unit
XPcd pcl pcl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P diode of IU; lvt for headroom at 1.62 V
XPcc1 ncl pcl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IU into the clamp diode, 1 of 2
XPcc2 ncl pcl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IU into the clamp diode, 2 of 2
XNcd1 ncl ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp diode unit 1 of 2 (two units halve its mismatch share)
XNcd2 ncl ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp diode unit 2 of 2
XMc1 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 1 of 40: l=0.5 for little channel charge, w=1 for little overlap
XMc2 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 2 of 40
XMc3 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 3 of 40
XMc4 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 4 of 40
XMc5 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 5 of 40
XMc6 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 6 of 40
XMc7 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 7 of 40
XMc8 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 8 of 40
XMc9 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 9 of 40
XMc10 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 10 of 40
XMc11 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 11 of 40
XMc12 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 12 of 40
XMc13 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 13 of 40
XMc14 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 14 of 40
XMc15 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 15 of 40
XMc16 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 16 of 40
XMc17 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 17 of 40
XMc18 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 18 of 40
XMc19 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 19 of 40
XMc20 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 20 of 40
XMc21 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 21 of 40
XMc22 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 22 of 40
XMc23 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 23 of 40
XMc24 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 24 of 40
XMc25 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 25 of 40
XMc26 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 26 of 40
XMc27 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 27 of 40
XMc28 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 28 of 40
XMc29 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 29 of 40
XMc30 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 30 of 40
XMc31 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 31 of 40
XMc32 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 32 of 40
XMc33 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 33 of 40
XMc34 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 34 of 40
XMc35 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 35 of 40
XMc36 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 36 of 40
XMc37 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 37 of 40
XMc38 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 38 of 40
XMc39 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 39 of 40
XMc40 y ncl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp unit 40 of 40
XCcl ncl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF hold: the kick's charge over it and the gates is 5 mV
.ends det
