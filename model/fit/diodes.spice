* diodes: the laws of the core's diode-connected devices, for the model's fit (model/fit.py): the sense diode of side
* 1, the N diode that copies its current (c1), rectifier A's diode (xa) and the load mirror's diode. model/fit.py
* copies their device lines
* from the netlist (the core extracted) onto ruler nodes, so that whatever the core holds is what is measured: each
* diode with its own source swept from 0 to 0.9 V of Vsg or Vgs. Writes diodes.txt: the four currents.
Vps ps 0 0
Ecn cnx 0 ps 0 1
Vcn cnx cn 0
Epm pmx 0 ps 0 1
Vpm pmx pm 0
Ecx cxx 0 ps 0 1
Vcx cxx cx 0
%DIODES%
.control
dc vps 0 0.9 0.002
let isense = 0 - i(vps)
let icopy = i(vcn)
let imirror = i(vpm)
let irect = i(vcx)
wrdata diodes.txt isense icopy imirror irect
.endc
.end
