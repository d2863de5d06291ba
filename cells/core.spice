* core: the driver's first stage, drawn as one leaf: the input pair with its load, sense units and tail (pair.spice)
* and the slew detector that boosts the tail (det.spice).
* Ports: vdd vss inp inn o1 nb tail (architecture.md). Rest current at tt: tail 2.0 uA (sense units included)
* and the detector's four copy branches 1.0 uA (core_boost_law prints icore_rest_ua).
.include pair.spice
.include det.spice
.subckt core vdd vss inp inn o1 nb tail
xp vdd vss inp inn o1 s1 s2 nb tail pair
xd vdd vss s1 s2 nb tail det
.ends core
