# ==============================================================================
# tgate.tcl   Drawn input switch with its own S inverter
# ==============================================================================

drc off
load tgate
units microns

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Coordinates are in um from the cell's lower-left corner. The cell is a row
# cell 5.5 um wide, placed side by side along x under the capacitor array to
# the north. VSS (metal1), A (metal2), S (metal1) and VDD (metal1) run as
# straps across the whole width, so abutting cells join them, and B leaves at
# the north edge on metal2. The nMOS sit in the lower half and the pMOS in an
# nwell across the upper half, with the inverter in the left column.
set width          5.5
set top           11.4

# columns
set x_inverter     1.15
set x_n_switch     3.48
set x_plate        3.7
set x_a_low        2.41
set x_a_high       4.99

# rows
set y_vss          0.0
set y_a            2.0
set y_n_switch     2.6
set y_n_inverter   4.1
set y_s            4.875
set nwell_bottom   5.2
set y_p_inverter   6.11
set y_sb           6.11
set y_p_switch     8.43
set y_vdd         11.0

# ------------------------------------------------------------------------------
# Rails, well and substrate ties
# ------------------------------------------------------------------------------

rect nwell 0 $nwell_bottom $width $top
tap nsd 0.2 [expr {$y_vdd - 0.205}] [expr {$width - 0.2}] [expr {$y_vdd + 0.205}]
hwire metal1 $y_vdd 0 $width 0.48

tap psd 0.2 [expr {$y_vss - 0.205}] [expr {$width - 0.2}] [expr {$y_vss + 0.205}]
hwire metal1 $y_vss 0 $width 0.48

# ------------------------------------------------------------------------------
# Straps A and S
# ------------------------------------------------------------------------------

hwire metal2 $y_a 0 $width 0.4
hwire metal1 $y_s 0 $width 0.23

# ------------------------------------------------------------------------------
# Inverter MNI MPI, S to SB
# ------------------------------------------------------------------------------

# Both gate contacts face the S strap. The SB drains are joined on metal2
# because the S strap lies between them on metal1.
mos nfet_01v8 1 0.35 top $x_inverter $y_n_inverter
mos pfet_01v8_hvt 0.42 1 bottom $x_inverter $y_p_inverter
vwire metal1 $x_inverter $y_s [pgate $y_p_inverter 0.42 bottom] 0.3

set n_drain [column $x_inverter 0.35 1]
set p_drain [column $x_inverter 1 1]
vwire metal1 [column $x_inverter 0.35 -1] $y_vss $y_n_inverter 0.23
vwire metal1 [column $x_inverter 1 -1] $y_p_inverter $y_vdd 0.23
via1 $n_drain $y_n_inverter
via1 $p_drain $y_sb
vwire metal2 $n_drain $y_n_inverter $y_sb
hwire metal2 $y_sb $n_drain $p_drain

# ------------------------------------------------------------------------------
# Switch MN, A on the left column and B on the right
# ------------------------------------------------------------------------------

mos nfet_01v8_lvt 4 0.15 top $x_n_switch $y_n_switch
via1 [column $x_n_switch 0.15 -1] $y_a
via1 $x_plate [expr {$y_n_switch + 1.7}]

# ------------------------------------------------------------------------------
# Switch MP, two fingers with B on the shared middle column
# ------------------------------------------------------------------------------

# The generator centres the gate contacts with the diffusion, so the cell
# sits 0.18 below the diffusion's centre when the contacts are at the bottom.
set cell [generate pfet_01v8_lvt w 4 l 1 nf 2 guard 0 topc 0 botc 1]
getcell $cell child 0 0 parent $x_plate [expr {$y_p_switch - 0.18}]
hwire metal1 $y_sb $p_drain [expr {$x_plate + 1.125}] 0.23

foreach x [list $x_a_low $x_a_high] {
    via1 $x $y_p_switch
    vwire metal2 $x $y_a $y_p_switch
}
via1 $x_plate $y_p_switch

# ------------------------------------------------------------------------------
# Plate B up to the north edge
# ------------------------------------------------------------------------------

vwire metal2 $x_plate [expr {$y_n_switch + 1.55}] $top 0.32

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag VDD metal1 0.1 $y_vdd
tag VSS metal1 0.1 $y_vss
tag A   metal2 0.5 $y_a
tag S   metal1 0.3 $y_s
tag B   metal2 $x_plate [expr {$top - 0.2}]
tag SB  metal2 $n_drain $nwell_bottom

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

gds write build/layout/tgate.gds
quit -noprompt
