* ---------------------------------------------------------------------------
* startup.sp  MOCCII from a supply ramped from 0 V in 1 us
* ---------------------------------------------------------------------------

* No node is initialised: the cell must leave the state with X at VDD and
* MN1 off on its own, so the transient starts from zero bias.
Vdd   vdd   0      pwl(0 0 1u {vdd})
Ibias vdd   ibias  25u
Vy    y     0      {vdd/2}
Rx    x     middle 100k
Vmid  middle 0     {vdd/2}
Vzp   zp    0      0.9
Vzm1  zm1   0      0.9
Vzm2  zm2   0      0.9
Xdut  vdd 0 ibias y x zp zm1 zm2 moccii

.control
set wr_singlescale
set wr_vecnames
tran 10n 20u uic
wrdata startup.txt v(x) v(y)
.endc
.end
