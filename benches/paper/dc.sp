* ---------------------------------------------------------------------------
* dc.sp  operating point and Y sweep of the MOCCII, paper variant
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
set wr_singlescale
set wr_vecnames

* Operating point at Y = VDD/2
op
let idd_ua = -i(vdd) * 1e6
let vcn_v = v(xdut.vcn)
let vcp_v = v(xdut.vcp)
let vb_v = v(xdut.vb)
let node_s_v = v(xdut.s)
print idd_ua vcn_v vcp_v vb_v node_s_v

* Quiescent currents out of the outputs, which no row judges
let iq_zp_ua = i(vzp) * 1e6
let iq_zm1_ua = i(vzm1) * 1e6
let iq_zm2_ua = i(vzm2) * 1e6
print iq_zp_ua iq_zm1_ua iq_zm2_ua

* Sweep of Y over VDD/2 +-0.3 V in 5 mV steps
let bottom = v(y) - 0.3
let top = v(y) + 0.3
set low = "$&bottom"
set high = "$&top"
dc Vy $low $high 5m
wrdata dc.txt v(x) i(vzp) i(vzm1) i(vzm2)
.endc
.end
