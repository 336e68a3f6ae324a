# ==============================================================================
# draw.tcl   Drawing helpers shared by the cell scripts
# ==============================================================================

# Sourced by each layout/<cell>.tcl after it loads its cell, from the
# project's root. Coordinates are in um.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.26}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}]  [expr {$y - 0.17}] [expr {$x + 0.17}]  [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}] [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# tap strip with its contacts up to metal1, along its longer side
proc tap {kind x1 y1 x2 y2} {
    set contact [dict get {psd psc nsd nsc} $kind]
    rect $kind $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {abs($x2 - $x1) > abs($y2 - $y1)} {
        set a [expr {min($x1, $x2) + 0.12}]
        set b [expr {max($x1, $x2) - 0.12}]
        rect $contact $a [expr {$cy - 0.085}] $b [expr {$cy + 0.085}]
        rect locali [expr {$a - 0.08}] [expr {$cy - 0.085}] [expr {$b + 0.08}] [expr {$cy + 0.085}]
        rect mcon $a [expr {$cy - 0.085}] $b [expr {$cy + 0.085}]
        rect metal1 [expr {$a - 0.06}] [expr {$cy - 0.15}] [expr {$b + 0.06}] [expr {$cy + 0.15}]
    } else {
        set a [expr {min($y1, $y2) + 0.12}]
        set b [expr {max($y1, $y2) - 0.12}]
        rect $contact [expr {$cx - 0.085}] $a [expr {$cx + 0.085}] $b
        rect locali [expr {$cx - 0.085}] [expr {$a - 0.08}] [expr {$cx + 0.085}] [expr {$b + 0.08}]
        rect mcon [expr {$cx - 0.085}] $a [expr {$cx + 0.085}] $b
        rect metal1 [expr {$cx - 0.15}] [expr {$a - 0.06}] [expr {$cx + 0.15}] [expr {$b + 0.06}]
    }
}

# The kit's generators draw about the box and read it in internal units, so
# the box is parked at the origin and the units switched while they run.
proc generate {device args} {
    units internal
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    units microns
    return $cell
}

# Single-finger transistor with its diffusion centred on (x, y) and its gate
# contact on the top or bottom side. The generator centres the bounding box,
# gate contact included, so the diffusion sits off the cell origin.
proc mos {model w l gate x y} {
    set top [expr {$gate eq "top"}]
    set offset [expr {[string match pfet* $model] ? 0.18 : 0.155}]
    set cell [generate $model w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]]
    getcell $cell child 0 0 parent $x [expr {$top ? $y + $offset : $y - $offset}]
}

# 3 x 3 um MIM capacitor turned so its bottom-plate contact lies at the top,
# with its bottom plate centred on (x, y)
proc mim {x y} {
    getcell [generate cap_mim_m3_1 w 3 l 3] 270 child 0 0 parent $x $y
}

# source or drain column of a finger, and the gate contact centre
proc column {x l side} { expr {$x + $side * ($l / 2.0 + 0.145)} }
proc ngate {y w gate} { expr {$y + ($gate eq "top" ? 1 : -1) * ($w / 2.0 + 0.275)} }
proc pgate {y w gate} { expr {$y + ($gate eq "top" ? 1 : -1) * ($w / 2.0 + 0.32)} }

proc tag {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
}
