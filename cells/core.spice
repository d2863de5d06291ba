* core: the first stage, drawn as one leaf (layout/core.py)
.include pair.spice
.include det.spice
.subckt core vdd vss inp inn o1 nb tail
xp vdd vss inp inn o1 s1 s2 nb tail pair
xd vdd vss s1 s2 nb tail det
.ends core
