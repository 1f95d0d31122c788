* ---------------------------------------------------------------------------
* bias.sp  device margins of the MOCCII, wide variant
* ---------------------------------------------------------------------------
* Devices are probed by name, which only the schematic keeps, so this bench
* feeds no row: run it with signoff sim CONFIG bias --schematic.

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
* Operating point at Y = VDD/2
op
let sink_ua = @m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[id] * 1e6
let margin_mnb3_mv = (@m.xdut.xmnb3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_mpb1_mv = (abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let margin_mpb9_mv = (abs(@m.xdut.xmpb9.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpb9.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print sink_ua margin_mnb3_mv margin_mpb1_mv margin_mpb9_mv

* Fold current left when the nMOS pair steers its whole tail into one side
let fold_margin_ua = (abs(@m.xdut.xmoa9.msky130_fd_pr__pfet_01v8[id]) - @m.xdut.xmoa8.msky130_fd_pr__nfet_01v8[id]) * 1e6
print fold_margin_ua

* Margins and tails at the bottom of the sweep
let bottom = v(y) - 0.3
let top = v(y) + 0.3
set low = "$&bottom"
set high = "$&top"
alter Vy dc = $low
op
let margin_mn1_mv = (@m.xdut.x1.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xmn1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_mc1_mv = (@m.xdut.x1.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x1.xmc1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_mnb1_mv = (@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_mnb2_mv = (@m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let tail_vsd_bottom_v = abs(@m.xdut.xmoa5.msky130_fd_pr__pfet_01v8[vds])
let tailn_vds_bottom_v = @m.xdut.xmoa8.msky130_fd_pr__nfet_01v8[vds]
print margin_mn1_mv margin_mc1_mv margin_mnb1_mv margin_mnb2_mv tail_vsd_bottom_v tailn_vds_bottom_v

* Tails and cascodes at the top of the sweep
* S and X sit highest here, so the cascodes of the S sink and the X source
* have their least room, which a narrower MNB5 or a shorter MPB2 takes first.
alter Vy dc = $high
op
let tail_vsd_top_v = abs(@m.xdut.xmoa5.msky130_fd_pr__pfet_01v8[vds])
let tailn_vds_top_v = @m.xdut.xmoa8.msky130_fd_pr__nfet_01v8[vds]
let margin_mnb2_top_mv = (@m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnb2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_mpb2_top_mv = (abs(@m.xdut.xmpb2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpb2.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
print tail_vsd_top_v tailn_vds_top_v margin_mnb2_top_mv margin_mpb2_top_mv
.endc
.end
