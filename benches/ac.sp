* ---------------------------------------------------------------------------
* ac.sp  transconductance from Y to each output short
* ---------------------------------------------------------------------------

* Rx of the specification. The report's run sets it with signoff sim --at rx=...,
* whose .param comes first in the deck and is the one that ngspice keeps.
.param rx = 100k

Vdd   vdd   0      {vdd}
Ibias vdd   ibias  25u
Vy    y     0      {vdd/2} ac 1
Rx    x     middle {rx}
Vmid  middle 0     {vdd/2}
Vzp   zp    0      0.9
Vzm1  zm1   0      0.9
Vzm2  zm2   0      0.9
Xdut  vdd 0 ibias y x zp zm1 zm2 moccii

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10g

* Magnitudes of the output currents
let gm_zp = mag(i(vzp))
let gm_zm1 = mag(i(vzm1))
let gm_zm2 = mag(i(vzm2))
wrdata ac.txt gm_zp gm_zm1 gm_zm2

* Phases in degrees, for the report's plots
let ph_zp = cph(i(vzp)) * 180 / pi
let ph_zm1 = cph(i(vzm1)) * 180 / pi
let ph_zm2 = cph(i(vzm2)) * 180 / pi
wrdata ac_phase.txt ph_zp ph_zm1 ph_zm2
.endc
.end
