* ---------------------------------------------------------------------------
* noise.sp  noise current into the ZP short at 1 MHz
* ---------------------------------------------------------------------------

Vdd   vdd   0      {vdd}
Ibias vdd   ibias  25u
Vy    y     0      {vdd/2} ac 1
Rx    x     middle 100k
Vmid  middle 0     {vdd/2}
Vzp   zp    0      0.9
Vzm1  zm1   0      0.9
Vzm2  zm2   0      0.9
Xdut  vdd 0 ibias y x zp zm1 zm2 moccii

* ngspice's noise output is a voltage, so a 1 ohm current-controlled source
* turns the ZP source current into one. Its density in V/rtHz is the current's
* in A/rtHz. Vy carries the AC value that the noise command asks of its input.
Hzp   sense 0      Vzp    1

* ngspice's KLU solver has no noise analysis, so this deck asks for SPARSE.
.option sparse

.control
noise v(sense) Vy lin 1 1meg 1meg
let in_zp_pa = onoise_spectrum * 1e12
print in_zp_pa
.endc
.end
