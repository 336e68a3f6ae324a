# ==============================================================================
# topsw.tcl   Drawn top-plate switch with its S inverter
# ==============================================================================

drc off
load topsw
units microns

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source layout/draw.tcl

# Multi-finger transistor centred on (x, y). With nf > 1 the generator puts
# the gate contacts alternately at the top and the bottom, so both ends need
# a gate strap.
proc fingers {model w l nf x y} {
    set cell [generate $model w $w l $l nf $nf guard 0]
    getcell $cell child 0 0 parent $x $y
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Coordinates are in um, origin at the south-west corner. The cell sits in a
# row along x with its array to the north. VSS and VDD run across the whole
# width at the south and north edges. A enters from the south on metal3 and S
# from the west on metal1. B runs up the east edge on metal3 to the north
# edge, so it faces the comparator from the west, and the N array's copy is
# mirrored.
set width        8.17
set vss_y        0.5
set vdd_y       25.2
set well_bottom 15.2
set top_edge    25.7

# Switch nMOS MN has 8 fingers of 12.5 um. B takes only the four inner
# diffusions, because the plate floats through a conversion and every um2 of
# junction on it leaks.
set mn_x         5.0
set mn_y         8.0
set mn_fingers   8
set mn_width    12.5
set pitch        0.48

# switch pMOS MP, 2 fingers of 8 um, B on the middle diffusion
set mp_x         6.0
set mp_y        20.0

# inverter column
set inv_x        1.0
set mni_y       12.5
set mpi_y       17.0

# vertical lines
set a_x          2.2
set b_x          8.0
set s_x          2.55
set sb_x         1.27
set sb_gate_x    5.09

# horizontal lines
set s_y          [ngate $mn_y $mn_width top]
set mn_gate_low  [ngate $mn_y $mn_width bottom]
set mn_a_y       [expr {$mn_y + 3.0}]
set mn_b_y       [expr {$mn_y - 3.0}]
set mp_a_y       [expr {$mp_y + 2.0}]
set mp_b_y       $mp_y
set sb_y         [expr {$mp_y - 2.0}]
set mp_gate_low  [pgate $mp_y 8 bottom]
set mp_gate_high [pgate $mp_y 8 top]

# ------------------------------------------------------------------------------
# Rails, well and substrate ties
# ------------------------------------------------------------------------------

rect nwell 0 $well_bottom $width $top_edge
tap nsd 0.2 [expr {$vdd_y - 0.205}] [expr {$width - 0.2}] [expr {$vdd_y + 0.205}]
hwire metal1 $vdd_y 0 $width 0.48

tap psd 0.2 [expr {$vss_y - 0.205}] [expr {$width - 0.2}] [expr {$vss_y + 0.205}]
hwire metal1 $vss_y 0 $width 0.48

# ------------------------------------------------------------------------------
# Switch nMOS MN
# ------------------------------------------------------------------------------

fingers nfet_01v8_lvt $mn_width 0.15 $mn_fingers $mn_x $mn_y

for {set k 0} {$k <= $mn_fingers} {incr k} {
    set x [expr {$mn_x + ($k - $mn_fingers / 2) * $pitch}]
    if {$k % 2 == 0} {
        via1 $x $mn_a_y
    } else {
        via1 $x $mn_b_y
    }
}
set mn_east [expr {$mn_x + $mn_fingers / 2 * $pitch}]
set mn_west [expr {$mn_x - ($mn_fingers / 2 - 1) * $pitch}]
hwire metal2 $mn_a_y $a_x $mn_east
hwire metal2 $mn_b_y $mn_west $b_x

# gate straps over both ends, joined on the west side
set last_gate [expr {$mn_x + ($mn_fingers - 1) / 2.0 * $pitch}]
hwire metal1 $s_y 0 [expr {$last_gate + 0.145}] 0.23
hwire metal1 $mn_gate_low [expr {$s_x - 0.13}] [expr {$last_gate - $pitch + 0.145}] 0.23
vwire metal1 $s_x $mn_gate_low $s_y

# ------------------------------------------------------------------------------
# Switch pMOS MP
# ------------------------------------------------------------------------------

fingers pfet_01v8_hvt 8 0.18 2 $mp_x $mp_y

via1 [expr {$mp_x - $pitch}] $mp_a_y
via1 [expr {$mp_x + $pitch}] $mp_a_y
via1 $mp_x $mp_b_y
hwire metal2 $mp_a_y $a_x [expr {$mp_x + $pitch}]
hwire metal2 $mp_b_y $mp_x $b_x

# the west finger's gate contact is at the bottom, the east finger's at the top
hwire metal1 $mp_gate_low  [expr {$sb_gate_x - 0.13}] [expr {$mp_x - $pitch / 2 + 0.145}] 0.23
hwire metal1 $mp_gate_high [expr {$sb_gate_x - 0.13}] [expr {$mp_x + $pitch / 2 + 0.145}] 0.23
vwire metal1 $sb_gate_x $mp_gate_low $mp_gate_high
via1 $sb_gate_x $sb_y

# ------------------------------------------------------------------------------
# Inverter MNI and MPI
# ------------------------------------------------------------------------------

mos nfet_01v8 1 0.35 top $inv_x $mni_y
mos pfet_01v8_hvt 1.5 0.15 bottom $inv_x $mpi_y

vwire metal1 [column $inv_x 0.35 -1] $vss_y $mni_y 0.23
vwire metal1 [column $inv_x 0.15 -1] $mpi_y $vdd_y 0.23
vwire metal1 $inv_x [ngate $mni_y 1 top] [pgate $mpi_y 1.5 bottom]

via1 [column $inv_x 0.35 1] $mni_y
via1 [column $inv_x 0.15 1] $mpi_y
vwire metal2 $sb_x $mni_y $sb_y 0.42
hwire metal2 $sb_y $sb_x $sb_gate_x

# ------------------------------------------------------------------------------
# A and B lines
# ------------------------------------------------------------------------------

vwire metal3 $a_x 0 $mp_a_y 0.34
via2 $a_x $mn_a_y
via2 $a_x $mp_a_y

vwire metal3 $b_x $mn_b_y $top_edge 0.34
via2 $b_x $mn_b_y
via2 $b_x $mp_b_y

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag VDD metal1 [expr {$width / 2.0}] $vdd_y
tag VSS metal1 [expr {$width / 2.0}] $vss_y
tag A   metal3 $a_x 1.5
tag S   metal1 0.3 $s_y
tag B   metal3 $b_x [expr {$top_edge - 1.0}]
tag SB  metal2 [expr {($sb_x + $sb_gate_x) / 2.0}] $sb_y

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

gds write build/layout/topsw.gds
quit -noprompt
