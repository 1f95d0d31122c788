* ---------------------------------------------------------------------------
* zout.sp  resistance into X and into each output at 1 kHz
* ---------------------------------------------------------------------------

Vdd   vdd   0      {vdd}
Ibias vdd   ibias  25u
Vy    y     0      {vdd/2}
Rx    x     middle 100k
Vmid  middle 0     {vdd/2}
Vzp   zp    0      0.9    ac 0
Vzm1  zm1   0      0.9    ac 0
Vzm2  zm2   0      0.9    ac 0
Ix    0     x      0      ac 0
Xdut  vdd 0 ibias y x zp zm1 zm2 moccii

* Each port is driven alone, the others held at their AC value of zero.
.control

* X driven by 1 A with Rx in place
alter @ix[acmag] = 1
ac lin 1 1k 1k
let rx_ohm = real(v(x))
print rx_ohm
alter @ix[acmag] = 0

* ZP driven by 1 V from its source
alter @vzp[acmag] = 1
ac lin 1 1k 1k
let rz_zp_mohm = real(-1 / i(vzp)) * 1e-6
print rz_zp_mohm
alter @vzp[acmag] = 0

* ZM1 driven by 1 V from its source
alter @vzm1[acmag] = 1
ac lin 1 1k 1k
let rz_zm1_mohm = real(-1 / i(vzm1)) * 1e-6
print rz_zm1_mohm
alter @vzm1[acmag] = 0

* ZM2 driven by 1 V from its source
alter @vzm2[acmag] = 1
ac lin 1 1k 1k
let rz_zm2_mohm = real(-1 / i(vzm2)) * 1e-6
print rz_zm2_mohm
.endc
.end
