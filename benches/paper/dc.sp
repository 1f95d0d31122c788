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
let sink_ua = @m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[id] * 1e6
let margin_mnb3_mv = (@m.xdut.xmnb3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_mpb1_mv = (abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_mpb9_mv = (abs(@m.xdut.xmpb9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpb9.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let vcn_v = v(xdut.vcn)
let vcp_v = v(xdut.vcp)
let vb_v = v(xdut.vb)
let node_s_v = v(xdut.s)
print idd_ua sink_ua margin_mnb3_mv margin_mpb1_mv margin_mpb9_mv vcn_v vcp_v vb_v node_s_v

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

* Margins and tails at the bottom of the sweep
alter Vy dc = $low
op
let margin_mn1_mv = (@m.xdut.x1.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xmn1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

let margin_mnb1_mv = (@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_mnb2_mv = (@m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let tail_vsd_bottom_v = abs(@m.xdut.xmoa5.msky130_fd_pr__pfet_01v8[vds])
print margin_mn1_mv margin_mnb1_mv margin_mnb2_mv tail_vsd_bottom_v

* Tails at the top of the sweep
alter Vy dc = $high
op
let tail_vsd_top_v = abs(@m.xdut.xmoa5.msky130_fd_pr__pfet_01v8[vds])
print tail_vsd_top_v
.endc
.end
