# Procedures that every block script sources. A script sets top_cell and creates it and
# the scratch cell shovane_scratch before it generates a device.

# GRID AND PAINT
proc on_grid {v} {expr {round($v * 200) / 200.0}}
proc um {v} {format %.3fum [on_grid $v]}
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# DEVICE CELLS
# Every device is drawn once by the kit's generator in a scratch cell, and its contacts
# are read back from the cell it wrote.

proc read_cell {def} {
    set layer ""
    set scale 1.0
    set rects {}
    set fp [open $def.mag]
    while {[gets $fp line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.5}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer ne "checkpaint" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend rects $layer [list \
                [expr {$a * $scale / 100}] [expr {$b * $scale / 100}] \
                [expr {$c * $scale / 100}] [expr {$d * $scale / 100}]]
        }
    }
    close $fp
    return $rects
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rs} $rects {
        foreach c $rs {
            set x0 [expr {min($x0, [lindex $c 0])}]
            set y0 [expr {min($y0, [lindex $c 1])}]
            set x1 [expr {max($x1, [lindex $c 2])}]
            set y1 [expr {max($y1, [lindex $c 3])}]
        }
    }
    list $x0 $y0 $x1 $y1
}

set scratch_count 0
proc generate {device params} {
    global scratch_count top_cell
    load shovane_scratch
    box 0 0 0 0
    set inst g[incr scratch_count]
    eval magic::gencell sky130::$device $inst $params
    set def [instance list celldef $inst]
    writeall force $def
    load $top_cell
    return $def
}

# A transistor with its gate contacts below and its strip contacts above, as
# {cell strips gates bounds}.
proc mos_cell {type w l nf} {
    global mos
    set key $type/$w/$l/$nf
    if {![info exists mos($key)]} {
        set def [generate sky130_fd_pr__${type}fet_01v8 \
            "w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 100"]
        set g [read_cell $def]
        set contacts [dict get $g viali]
        set top -1e9
        foreach c $contacts {set top [expr {max($top, [lindex $c 3])}]}
        set strips {}
        set gates {}
        foreach c [lsort -real -index 0 $contacts] {
            lassign $c x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2}]
            if {abs($y1 - $top) < 1e-6} {
                lappend strips [list $x [expr {max(($y0 + $y1) / 2, $y1 - 0.13)}]]
            } else {
                lappend gates [list $x [expr {($y0 + $y1) / 2}]]
            }
        }
        set mos($key) [list $def $strips $gates [bounds $g]]
    }
    return $mos($key)
}

# A tap with its contacts along its long side, stopping short of its ends by end.
proc tap {kind x0 y0 x1 y1 {end 0.2}} {
    set diffusion [expr {$kind eq "n" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "n" ? "psc" : "nsc"}]
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        rect $contact [expr {$x0 + 0.12}] $y0 [expr {$x1 - 0.12}] $y1
        rect viali [expr {$x0 + $end}] [expr {$y0 + 0.085}] [expr {$x1 - $end}] [expr {$y1 - 0.085}]
        rect m1 [expr {$x0 + $end - 0.06}] [expr {$y0 + 0.025}] [expr {$x1 - $end + 0.06}] [expr {$y1 - 0.025}]
    } else {
        rect $contact $x0 [expr {$y0 + 0.12}] $x1 [expr {$y1 - 0.12}]
        rect viali [expr {$x0 + 0.085}] [expr {$y0 + $end}] [expr {$x1 - 0.085}] [expr {$y1 - $end}]
        rect m1 [expr {$x0 + 0.025}] [expr {$y0 + $end - 0.06}] [expr {$x1 - 0.025}] [expr {$y1 - $end + 0.06}]
    }
}
