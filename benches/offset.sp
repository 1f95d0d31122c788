* ---------------------------------------------------------------------------
* offset.sp  V(X) - V(Y) of the MOCCII at Y = VDD/2
* ---------------------------------------------------------------------------

Vdd   vdd   0      {vdd}
Ibias vdd   ibias  25u
Vy    y     0      {vdd/2}
Rx    x     middle 100k
Vmid  middle 0     {vdd/2}
Vzp   zp    0      0.9
Vzm1  zm1   0      0.9
Vzm2  zm2   0      0.9
Xdut  vdd 0 ibias y x zp zm1 zm2 moccii

.control
op
let vos_mv = (v(x) - v(y)) * 1e3
print vos_mv
.endc
.end
