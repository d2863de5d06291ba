* driver: top wiring of the unity-gain ADC driver

* tail is the input pair's common source, a test point that only the boost bench drives. Leave it open in use.
.subckt driver vdd vss inp inn out tail
xref  vdd vss nb pb ref
xcore vdd vss inp inn o1 nb tail core
xab   vdd vss nb pb o1 o1 ng abbias
xout  vdd vss o1 ng out outstage

* Wire loads between the blocks, until the driver is laid out
Cw_nb nb vss 10f $ reference to the core and abbias, 150 um of met1
Cw_pb pb vss 5f $ reference to abbias, 80 um of met1
Cw_o1 o1 vss 8f $ o1 and pg, core to abbias and MP, 100 um of met2
Cw_ng ng vss 5f $ abbias to MN, 60 um of met2
.ends driver
