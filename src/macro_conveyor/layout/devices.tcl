# ---------------------------------------------------------------------------
# devices.tcl  unit devices from Magic's sky130 generators
# ---------------------------------------------------------------------------
# Expects out_dir and devices, a list of {name type width length fingers}.

# Gate contacts on top only, so that source and drain wires leave downwards.
foreach device $devices {
    lassign $device name type width length fingers
    set generated [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $width l $length nf $fingers guard 0 topc 1 botc 0 full_metal 1]
    load $generated
    cellname rename $generated $name
    gds write [file join $out_dir $name.gds]
    puts "drawn $name"
}

quit -noprompt
