# Clamp device cells

set cells_list $::env(LAYOUT_DEVICES)
set out $::env(LAYOUT_CELLS)
file mkdir $out

proc generator {model w} {
    if {$model eq "sky130_fd_pr__res_xhigh_po"} {
        return "${model}_[string map {. p} [format %.2f $w]]"
    }
    return $model
}

proc draw {name model w l nf} {
    set gen [generator $model $w]
    set params [sky130::${gen}_defaults]
    dict set params w $w
    dict set params l $l
    switch -glob $model {
        *fet_* {
            # Poly contacts are drawn on the bottom end only. The assembly reaches
            # every terminal from that side.
            dict set params nf $nf
            dict set params guard 0
            dict set params topc 0
            dict set params botc 1
        }
        *res_* {
            dict set params guard 0
        }
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${gen}_draw $params
    puts "devices: drew $name with $gen"
}

# read the list of distinct geometries
set handle [open $cells_list]
set rows [split [string trim [read $handle]] "\n"]
close $handle

# draw each geometry into its own cell
set names {}
foreach row $rows {
    if {[catch {draw {*}$row} problem]} {
        puts stderr "devices: [lindex $row 0]: $problem"
        exit 1
    }
    lappend names [lindex $row 0]
}

# write the cells once all are drawn
foreach name $names {
    load $name
    gds write [file join $out $name.gds]
}
puts "devices: wrote [llength $names] cells to $out"
quit -noprompt
