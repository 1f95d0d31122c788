# ---------------------------------------------------------------------------
# capacitor.tcl  CCOMP from Magic's sky130 MIM generator
# ---------------------------------------------------------------------------
# Expects out_dir, name and side in um.

set generated [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $side l $side nx 1 ny 1]
load $generated
cellname rename $generated $name
gds write [file join $out_dir $name.gds]
puts "drawn $name"

quit -noprompt
