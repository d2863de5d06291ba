* core_step_model: model/driver.va's first stage (sessile_core) on core_step.spice's inputs, o1 held at pg_q, for
* the fit of its dynamic parameters (model/fit.py puts in the sources and the parameters). Writes core_step.txt as
* core_step.spice does: the tail current (uA, from the model's itail port) and the o1 current.
vsup vdd 0 {vdd}
%STIM%
Rsp inps inp 1k
Rsn inns inn 1k
Vo1 o1 0 %PGQ%
ncore vdd 0 inp inn o1 itl drvcore
%MODEL%
.control
tran 2n 15u 0 2n
let it = v(itl) * 1e-6
let io1 = i(vo1)
wrdata core_step.txt it io1
.endc
.end
