# ==============================================================================
# comparator.tcl   Drawn switched double-tail comparator core
# ==============================================================================

drc off
load comparator
units microns

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Coordinates are in um. The cell is mirror-symmetric about x = 0, and each
# half is drawn with its side s = -1 (left) or +1 (right) multiplying x.

# rows, top to bottom
set vdd_top         0.0
set load_top       -0.7
set load_drain     -1.2
set clkd_gate      -2.6
set ring_top       -5.2
set row1           -9.1
set row2          -14.1
set ring_bottom   -18.0
set switch_top    -19.8
set tail_track    -23.3
set vss_mid       -24.5
set second_bottom -29.1
set latch_top     -33.4
set vdd_bottom    -38.1

# first-stage columns and side buses, distance from the axis
set x_precharge     1.0
set x_switch        2.0
set x_control       2.6
set ring_x          5.6
set bus_in          6.2
set bus_s           6.9
set bus_f           7.7
set vdd_x           8.5

# second-stage and latch columns, nMOS above pMOS
set x_tail2         0.5
set x_clkb          0.8
set x_clock         1.65
set x_cross         2.9
set x_out           3.55
set x_second        4.2
set x_nor_in        5.5
set x_q             6.15
set x_nor_fb        6.8

# Gate channel between the second-stage rows. Every track has its mirror
# image at the same distance from the middle one, so the outputs see equal
# coupling.
set track(outp)   -30.25
set track(Q)      -30.75
set track(f)      -31.25
set track(QB)     -31.75
set track(outn)   -32.25

# drain levels beside the channel and the gate contact rows
set nmos_level    [expr {$second_bottom + 0.25}]
set pmos_level1   [expr {$latch_top - 0.25}]
set pmos_level2   [expr {$latch_top - 0.75}]
set nmos_gates    [ngate [expr {$second_bottom + 0.25}] 0.5 bottom]
set pmos_gates    [pgate [expr {$latch_top - 0.5}] 1 top]

# ------------------------------------------------------------------------------
# Rails, wells and substrate ties
# ------------------------------------------------------------------------------

rect nwell -3.8 -3.25 3.8 0.6
tap nsd -3.4 [expr {$vdd_top - 0.205}] 3.4 [expr {$vdd_top + 0.205}]
hwire metal1 $vdd_top [expr {-$vdd_x - 0.2}] [expr {$vdd_x + 0.2}] 0.48

rect nwell -7.5 [expr {$vdd_bottom - 0.6}] 7.5 [expr {$latch_top + 0.5}]
tap nsd -7.2 [expr {$vdd_bottom - 0.205}] 7.2 [expr {$vdd_bottom + 0.205}]
hwire metal1 $vdd_bottom [expr {-$vdd_x - 0.2}] [expr {$vdd_x + 0.2}] 0.48

tap psd -7.2 [expr {$vss_mid - 0.205}] 7.2 [expr {$vss_mid + 0.205}]
hwire metal1 $vss_mid -7.4 7.4 0.48

# ring around the input pair, tied down to the middle rail
foreach y [list $ring_top $ring_bottom] {
    tap psd [expr {-$ring_x - 0.205}] [expr {$y - 0.205}] [expr {$ring_x + 0.205}] [expr {$y + 0.205}]
}
foreach x [list [expr {-$ring_x}] $ring_x] {
    tap psd [expr {$x - 0.205}] [expr {$ring_bottom - 0.205}] [expr {$x + 0.205}] [expr {$ring_top + 0.205}]
    vwire metal1 $x $vss_mid $ring_bottom 0.3
}

foreach s {-1 1} {
    vwire metal1 [expr {$s * $vdd_x}] $vdd_bottom $vdd_top 0.4
}

# ------------------------------------------------------------------------------
# Input pair M1 and M2, common centroid
# ------------------------------------------------------------------------------

# Row 1 is A B B A and row 2 is B A A B, with a dummy at each end. A is a
# finger of M1 (INP, fn, sn) and B one of M2 (INN, fp, sp). Every drain faces
# the axis, and row 2's tracks mirror row 1's with A and B exchanged.
set pitch 1.7
set order(1) {D A B B A D}
set order(2) {D B A A B D}
set centre(1) $row1
set centre(2) $row2
set gate_side(1) top
set gate_side(2) bottom
set net(A) {INP fn sn}
set net(B) {INN fp sp}

set row_track(1,INP) [expr {$row1 + 3.25}]
set row_track(1,INN) [expr {$row1 + 2.75}]
set row_track(1,fn)  [expr {$row1 + 1.2}]
set row_track(1,fp)  [expr {$row1 + 0.4}]
set row_track(1,sn)  [expr {$row1 - 0.4}]
set row_track(1,sp)  [expr {$row1 - 1.2}]
set row_track(2,sn)  [expr {$row2 + 1.2}]
set row_track(2,sp)  [expr {$row2 + 0.4}]
set row_track(2,fn)  [expr {$row2 - 0.4}]
set row_track(2,fp)  [expr {$row2 - 1.2}]
set row_track(2,INP) [expr {$row2 - 2.75}]
set row_track(2,INN) [expr {$row2 - 3.25}]

set dummy_strap [expr {($row1 + $row2) / 2.0}]

foreach row {1 2} {
    set y $centre($row)
    set side $gate_side($row)
    set gy [ngate $y 4 $side]
    set far_end [expr {$side eq "top" ? $y - 2.0 : $y + 2.0}]
    for {set i 0} {$i < 6} {incr i} {
        set device [lindex $order($row) $i]
        set x [expr {($i - 2.5) * $pitch}]
        set inward [expr {$x < 0 ? 1 : -1}]
        mos nfet_01v8_lvt 4 0.6 $side $x $y
        set drain  [column $x 0.6 $inward]
        set source [column $x 0.6 [expr {-$inward}]]

        if {$device eq "D"} {
            # dummy: gate, source and drain on the ring
            set ring [expr {-$inward * $ring_x}]
            rect metal1 $x [expr {$gy - 0.115}] $ring [expr {$gy + 0.115}]
            foreach c [list $drain $source] {
                vwire metal1 $c $far_end $dummy_strap 0.23
            }
            hwire metal1 $dummy_strap $drain $ring 0.5
            continue
        }

        lassign $net($device) in f sn
        via1 $drain  $row_track($row,$f)
        via1 $source $row_track($row,$sn)
        vwire metal1 $x $gy $row_track($row,$in)
        via1 $x $row_track($row,$in)
        lappend reach($row,$f)  $drain
        lappend reach($row,$sn) $source
        lappend reach($row,$in) $x
    }
}

# each track runs out to its own side's bus
foreach row {1 2} {
    foreach {f sn in s} {fn sn INP -1 fp sp INN 1} {
        foreach {name bus} [list $f $bus_f $sn $bus_s $in $bus_in] {
            set ends [lsort -real $reach($row,$name)]
            set far [lindex $ends [expr {$s < 0 ? "end" : 0}]]
            hwire metal2 $row_track($row,$name) [expr {$s * $bus}] $far
        }
        via2 [expr {$s * $bus_f}] $row_track($row,$f)
        via2 [expr {$s * $bus_s}] $row_track($row,$sn)
        via1 [expr {$s * $bus_in}] $row_track($row,$in)
    }
}
foreach {in s} {INP -1 INN 1} {
    vwire metal1 [expr {$s * $bus_in}] $row_track(2,$in) $row_track(1,$in)
}

# ------------------------------------------------------------------------------
# Tail switch M5 and the clkd line
# ------------------------------------------------------------------------------

mos nfet_01v8 1 0.5 top 0 $tail_track
vwire metal1 [column 0 0.5 1] [expr {$tail_track - 0.5}] $vss_mid 0.23
via1 [column 0 0.5 -1] $tail_track
hwire metal2 $tail_track [expr {-$x_switch + 0.22}] [expr {$x_switch - 0.22}]
set tail_gate [expr {$tail_track + 1.0}]
via1 0 $tail_gate
via2 0 $tail_gate

# clkd runs up the axis from the buffer to the precharge gates. The MIM
# bottom plates keep 1.2 um clear of it.
vwire metal3 0 $pmos_level1 $clkd_gate 0.34
via2 0 $clkd_gate
hwire metal2 $clkd_gate [expr {-$x_precharge}] $x_precharge

# ------------------------------------------------------------------------------
# Second-stage tail M14
# ------------------------------------------------------------------------------

# two fingers, drains inward, so both cross-coupled pMOS see one t2
set y_tail2 [expr {$latch_top - 1.0}]
foreach s {-1 1} {
    mos pfet_01v8_hvt 2 0.15 top [expr {$s * $x_tail2}] $y_tail2
    vwire metal1 [expr {$s * ($x_tail2 + 0.22)}] [expr {$latch_top - 2.0}] $vdd_bottom 0.23
    via1 [expr {$s * ($x_tail2 - 0.22)}] $pmos_level2
}
hwire metal1 [pgate $y_tail2 2 top] [expr {-$x_tail2}] $x_tail2 0.23
vwire metal1 0 [pgate $y_tail2 2 top] $track(f)
via1 0 $track(f)
hwire metal2 $pmos_level2 [expr {-$x_cross + 0.22}] [expr {$x_cross - 0.22}]

# ------------------------------------------------------------------------------
# Clock inverter M10 M11 and buffer M12 M13
# ------------------------------------------------------------------------------

# inverter on the left: CLK to clkb
set x [expr {-$x_clock}]
mos nfet_01v8 0.5 0.15 bottom $x [expr {$second_bottom + 0.25}]
mos pfet_01v8_hvt 1 0.15 top $x [expr {$latch_top - 0.5}]
vwire metal1 [expr {$x - 0.22}] [expr {$second_bottom + 0.5}] $vss_mid 0.23
vwire metal1 [expr {$x - 0.22}] [expr {$latch_top - 1.0}] $vdd_bottom 0.23
vwire metal1 $x $nmos_gates $pmos_gates
foreach y [list $nmos_level $pmos_level1] {
    via1 [expr {$x + 0.22}] $y
    hwire metal2 $y [expr {$x + 0.22}] [expr {-$x_clkb}]
    via2 [expr {-$x_clkb}] $y
}
vwire metal3 [expr {-$x_clkb}] $pmos_level1 $nmos_level 0.34
via2 [expr {-$x_clkb}] $track(f)
hwire metal2 $track(f) [expr {-$x_clkb}] $x_clock

# buffer on the right: clkb to clkd
set x $x_clock
mos nfet_01v8 1 0.15 bottom $x [expr {$second_bottom + 0.5}]
mos pfet_01v8_hvt 2 0.15 top $x [expr {$latch_top - 1.0}]
vwire metal1 [expr {$x + 0.22}] [expr {$second_bottom + 1.0}] $vss_mid 0.23
vwire metal1 [expr {$x + 0.22}] [expr {$latch_top - 2.0}] $vdd_bottom 0.23
vwire metal1 $x $nmos_gates $pmos_gates
via1 $x $track(f)
foreach y [list $nmos_level $pmos_level1] {
    via1 [expr {$x - 0.22}] $y
    hwire metal2 $y 0 [expr {$x - 0.22}]
    via2 0 $y
}

# ------------------------------------------------------------------------------
# Mirrored halves
# ------------------------------------------------------------------------------

# The left half holds M9 M6 C1 M3 M19 M17 M15 and the NOR gate driving QB, the
# right half M8 M7 C2 M4 M20 M18 M16 and the NOR gate driving Q. Each
# cross-coupled gate is fed from the other side's bus or track.
proc half {s own other} {
    global vdd_top load_top load_drain clkd_gate ring_bottom switch_top tail_track
    global vss_mid second_bottom latch_top vdd_bottom bus_f bus_s track nmos_level
    global pmos_level1 pmos_level2 nmos_gates pmos_gates row_track dummy_strap
    global x_control x_precharge x_switch x_cross x_second x_nor_in x_nor_fb x_out x_q
    lassign $own f sn out q inner
    lassign $other out_other q_other

    # first-stage buses
    vwire metal3 [expr {$s * $bus_f}] $track(f) $load_drain 0.34
    vwire metal3 [expr {$s * $bus_s}] [expr {$switch_top - 1.5}] $row_track(1,sn) 0.34
    tag $f  metal3 [expr {$s * $bus_f}] [expr {$switch_top - 0.7}]
    tag $sn metal3 [expr {$s * $bus_s}] [expr {$switch_top - 0.7}]

    # control pMOS M9 and precharge M6, sources up to VDD, drains out
    set xc [expr {$s * $x_control}]
    set xp [expr {$s * $x_precharge}]
    set y_control [expr {$load_top - 1.0}]
    set y_pre     [expr {$load_top - 0.5}]
    mos pfet_01v8_hvt 2 0.15 bottom $xc $y_control
    mos pfet_01v8_hvt 1 0.15 bottom $xp $y_pre
    foreach x [list $xc $xp] {
        vwire metal1 [expr {$x - $s * 0.22}] $load_top $vdd_top 0.23
        via1 [expr {$x + $s * 0.22}] $load_drain
    }
    hwire metal2 $load_drain [expr {$s * $bus_f}] [expr {$xp + $s * 0.22}]
    via2 [expr {$s * $bus_f}] $load_drain

    set cross [expr {-4.35 - 0.25 * $s}]
    vwire metal1 $xc [pgate $y_control 2 bottom] $cross
    via1 $xc $cross
    hwire metal2 $cross [expr {-$s * $bus_f}] $xc
    via2 [expr {-$s * $bus_f}] $cross
    vwire metal1 $xp [pgate $y_pre 1 bottom] $clkd_gate
    via1 $xp $clkd_gate

    # integration capacitor over the pair, top plate to the f bus and bottom
    # plate to the ring
    mim [expr {$s * 3.12}] $dummy_strap
    set y_plate [expr {$dummy_strap - 0.7}]
    hwire metal4 $y_plate [expr {$s * $bus_f}] [expr {$s * 3.12}] 0.6
    via3 [expr {$s * $bus_f}] $y_plate
    vwire metal3 [expr {$s * 3.0}] $ring_bottom [expr {$dummy_strap - 1.5}] 0.6
    via2 [expr {$s * 3.0}] $ring_bottom
    via1 [expr {$s * 3.0}] $ring_bottom

    # switch M3 under the pair, gated from the other first-stage node
    set xw [expr {$s * $x_switch}]
    set y_switch [expr {$switch_top - 2.0}]
    mos nfet_01v8_lvt 4 0.15 top $xw $y_switch
    set y_sn [expr {$switch_top - 1.5}]
    via1 [expr {$xw + $s * 0.22}] $y_sn
    hwire metal2 $y_sn [expr {$s * $bus_s}] [expr {$xw + $s * 0.22}]
    via2 [expr {$s * $bus_s}] $y_sn
    via1 [expr {$xw - $s * 0.22}] $tail_track
    set y_gate [expr {-18.8 - 0.25 * $s}]
    vwire metal1 $xw [ngate $y_switch 4 top] $y_gate
    via1 $xw $y_gate
    hwire metal2 $y_gate [expr {-$s * $bus_f}] $xw
    via2 [expr {-$s * $bus_f}] $y_gate

    # second stage M19 (gate f) and M17 (gate out_other), sources up to VSS
    set xs [expr {$s * $x_second}]
    set xc [expr {$s * $x_cross}]
    mos nfet_01v8 4 0.15 bottom $xs [expr {$second_bottom + 2.0}]
    mos nfet_01v8 1 0.15 bottom $xc [expr {$second_bottom + 0.5}]
    vwire metal1 [expr {$xs + $s * 0.22}] [expr {$second_bottom + 4.0}] $vss_mid 0.23
    vwire metal1 [expr {$xc - $s * 0.22}] [expr {$second_bottom + 1.0}] $vss_mid 0.23
    via1 [expr {$xs - $s * 0.22}] $nmos_level
    via1 [expr {$xc + $s * 0.22}] $nmos_level
    hwire metal2 $nmos_level [expr {$xs - $s * 0.22}] [expr {$xc + $s * 0.22}]
    via2 [expr {$s * $x_out}] $nmos_level
    vwire metal3 [expr {$s * $x_out}] $pmos_level1 $nmos_level 0.34
    tag $out metal3 [expr {$s * $x_out}] [expr {($nmos_level + $pmos_level1) / 2.0}]

    vwire metal1 $xs [ngate [expr {$second_bottom + 2.0}] 4 bottom] $track(f)
    via1 $xs $track(f)
    hwire metal2 $track(f) [expr {$s * $bus_f}] $xs
    via2 [expr {$s * $bus_f}] $track(f)

    # cross-coupled pMOS M15, source on t2
    mos pfet_01v8_hvt 2 0.15 top $xc [expr {$latch_top - 1.0}]
    via1 [expr {$xc + $s * 0.22}] $pmos_level1
    hwire metal2 $pmos_level1 [expr {$s * $x_out}] [expr {$xc + $s * 0.22}]
    via2 [expr {$s * $x_out}] $pmos_level1
    via1 [expr {$xc - $s * 0.22}] $pmos_level2
    vwire metal1 $xc $nmos_gates $pmos_gates
    via1 $xc $track($out_other)

    # own output to the other side's cross-coupled gates and this NOR input
    hwire metal2 $track($out) [expr {$s * $x_nor_in}] [expr {-$s * $x_cross}]
    via2 [expr {$s * $x_out}] $track($out)

    # NOR gate: M21 (gate out) and M22 (gate q_other) pull down, M23 and M24
    # pull up in series
    set xi [expr {$s * $x_nor_in}]
    set xf [expr {$s * $x_nor_fb}]
    mos nfet_01v8 0.5 0.15 bottom $xf [expr {$second_bottom + 0.25}]
    mos nfet_01v8 0.5 0.15 bottom $xi [expr {$second_bottom + 0.25}]
    vwire metal1 [expr {$xf + $s * 0.22}] [expr {$second_bottom + 0.5}] $vss_mid 0.23
    vwire metal1 [expr {$xi - $s * 0.22}] [expr {$second_bottom + 0.5}] $vss_mid 0.23
    via1 [expr {$xf - $s * 0.22}] $nmos_level
    via1 [expr {$xi + $s * 0.22}] $nmos_level
    hwire metal2 $nmos_level [expr {$xf - $s * 0.22}] [expr {$xi + $s * 0.22}]
    via2 [expr {$s * $x_q}] $nmos_level
    vwire metal3 [expr {$s * $x_q}] $pmos_level2 $nmos_level 0.34
    tag $q metal3 [expr {$s * $x_q}] [expr {($nmos_level + $pmos_level2) / 2.0}]

    mos pfet_01v8_hvt 2 0.15 top $xf [expr {$latch_top - 1.0}]
    mos pfet_01v8_hvt 2 0.15 top $xi [expr {$latch_top - 1.0}]
    vwire metal1 [expr {$xi - $s * 0.22}] [expr {$latch_top - 2.0}] $vdd_bottom 0.23
    via1 [expr {$xf - $s * 0.22}] $pmos_level1
    via1 [expr {$xi + $s * 0.22}] $pmos_level1
    hwire metal2 $pmos_level1 [expr {$xf - $s * 0.22}] [expr {$xi + $s * 0.22}]
    tag $inner metal2 [expr {$s * $x_q}] $pmos_level1
    via1 [expr {$xf + $s * 0.22}] $pmos_level2
    hwire metal2 $pmos_level2 [expr {$xf + $s * 0.22}] [expr {$s * $x_q}]
    via2 [expr {$s * $x_q}] $pmos_level2

    foreach {x gate} [list $xf $q_other $xi $out] {
        vwire metal1 $x $nmos_gates $pmos_gates
        via1 $x $track($gate)
    }
    hwire metal2 $track($q) [expr {$s * $x_q}] [expr {-$s * $x_nor_fb}]
    via2 [expr {$s * $x_q}] $track($q)
}

half -1 {fn sn outp QB nqb} {outn Q}
half  1 {fp sp outn Q nq}   {outp QB}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag VDD  metal1 [expr {-$vdd_x}] $row2
tag VSS  metal1 [expr {-$ring_x}] [expr {$vss_mid + 3.0}]
tag CLK  metal1 [expr {-$x_clock}] [expr {$track(Q) - 0.25}]
tag INP  metal1 [expr {-$bus_in}] $row1
tag INN  metal1 $bus_in $row1
tag tail metal2 1.0 $tail_track
tag t2   metal2 1.1 $pmos_level2
tag clkb metal3 [expr {-$x_clkb}] [expr {($nmos_level + $pmos_level1) / 2.0}]
tag clkd metal3 0 $row2

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

gds write build/layout/comparator.gds
quit -noprompt
