# ==============================================================================
# drv.tcl   Drawn three-state bottom-plate driver
# ==============================================================================

drc off
load drv
units microns

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source layout/draw.tcl

# Limiter of 0.42 x 18 um turned so that its channel runs along y, with its
# diffusion centred on (x, y) and its gate contact strip on the east or west
# side. Its source and drain pads sit 9.145 um above and below y.
proc limiter {model x y side} {
    set offset [expr {[string match pfet* $model] ? 0.18 : 0.155}]
    set cell [generate $model w 0.42 l 18 nf 1 guard 0 topc 1 botc 0]
    if {$side eq "east"} {
        getcell $cell 90 child 0 0 parent [expr {$x + $offset}] $y
    } else {
        getcell $cell 270 child 0 0 parent [expr {$x - $offset}] $y
    }
}
proc strip {model x side} {
    set reach [expr {[string match pfet* $model] ? 0.53 : 0.485}]
    expr {$side eq "east" ? $x + $reach : $x - $reach}
}

# Multi-finger transistor with its diffusion centred on (x, y) and every gate
# contact on the top or bottom side. Column k counts from the west.
proc fingers {model w l nf gate x y} {
    set top [expr {$gate eq "top"}]
    set offset [expr {[string match pfet* $model] ? 0.18 : 0.155}]
    set cell [generate $model w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]]
    getcell $cell child 0 0 parent $x [expr {$top ? $y + $offset : $y - $offset}]
}
proc finger_x {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }

proc via12 {x y} { via1 $x $y; via2 $x $y }

# jog from a metal2 line at x1 along metal3 at y, then up or down on metal2
# at x2 to y2
proc jog {x1 x2 y y2 {via via1}} {
    via2 $x1 $y
    hwire metal3 $y $x1 $x2 0.34
    via2 $x2 $y
    vwire metal2 $x2 $y $y2
    $via $x2 $y2
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Coordinates are in um, origin at the south-west corner. Drivers sit side by
# side in a row along x with the capacitor array to the north. VSS, VDD, VSS
# again and VREF run across the whole width on metal1, south to north, and Z on
# metal3 near the north edge, so abutting cells join them. D enters from the
# south on metal2 and OUT leaves at the north edge on metal2, facing the
# array. The gate switches sit in two rows at the south, the limiters stand
# in a band above them, and the output stage lies north of the band, joined to
# the rows by straight metal2 lines. Jogs run on metal3.
set width      8.6
set top_edge  35.2

# rails and rows, south to north
set vss_low     0.4
set nrow_y      1.5
set gate_y      2.33
set prow_base   3.0
set vdd_y       4.4
set well_low    2.3
set well_high   4.8
set long_y     14.45
set pad_low    [expr {$long_y - 9.145}]
set pad_high   [expr {$long_y + 9.145}]
set vss_high   24.6
set stub_y     25.2
set out_row_y  27.0
set vref_y     28.9
set pair_base  29.8
set out_low_y  30.2
set x_track_y  30.9

# jogs on metal3 between the rows and the band
set pgl_jog     3.3
set pg_jog      3.95
set ng_jog      4.6

# vertical lines on metal2, shared by the rows, the band and the output row
set vss_link    0.2
set zb_x        3.0
set ng_x        3.9
set d_x         5.2
set pg_x        5.9
set d2_x        6.5
set z_x         7.1
set z_east      8.2
set z_jog      30.4

# limiters, the n pair for PG's ramp in the substrate and the p pair for
# NG's in the VDD well
set mngl2_x     0.8
set mngl_x      2.0
set mpnl2_x     4.5
set mpnl_x      7.85
set well_west   3.55
set ntap_x      6.85

# gate switches and enable inverter
set mnzi_x      2.68
set mpzi_x      2.78
set mnn_x       4.22
set mpn_x       4.28
set mpg_x       5.68
set mng_x       8.0

# output row of helpers, three-state switch and n output
set mhn_x       1.0
set mnz_x       2.6
set mno_x       3.9
set mhu_x       5.2
set mhl_x       7.0
set leg_west    6.03
set leg_east    7.97

# VREF well with the down helper and output pair
set mhd_x       0.675
set mpz_x       3.0
set mpo_x       5.7
set mpo_fingers 2
set mpo_width   5

# ------------------------------------------------------------------------------
# Rails, wells and substrate ties
# ------------------------------------------------------------------------------

tap psd 0.13 [expr {$vss_low - 0.205}] [expr {$width - 0.2}] [expr {$vss_low + 0.205}]
hwire metal1 $vss_low 0 $width 0.48
tap psd 0.13 [expr {$vss_high - 0.205}] [expr {$width - 0.2}] [expr {$vss_high + 0.205}]
hwire metal1 $vss_high 0 $width 0.48

# both VSS rails joined
vwire metal2 $vss_link $vss_low $vss_high
via1 $vss_link $vss_low
via1 $vss_link $vss_high

# VDD well
rect nwell 0 $well_low $width $well_high
rect nwell $well_west $well_high $width [expr {$long_y + 9.55}]
tap nsd 0.2 [expr {$vdd_y - 0.205}] [expr {$width - 0.2}] [expr {$vdd_y + 0.205}]
hwire metal1 $vdd_y 0 $width 0.48

# The p limiters reach 19 um from the VDD tap, beyond the latch-up distance,
# so the well gets a second tap strip between them.
tap nsd [expr {$ntap_x - 0.205}] [expr {$vdd_y + 0.6}] [expr {$ntap_x + 0.205}] 12.0
rect nsd [expr {$ntap_x - 0.205}] $vdd_y [expr {$ntap_x + 0.205}] [expr {$vdd_y + 0.6}]
vwire metal1 $ntap_x $vdd_y 12.0 0.3

# VREF well, with a leg down to MHL
set vref_bottom [expr {$out_row_y + 1.4}]
rect nwell 0 $vref_bottom $width $top_edge
rect nwell $leg_west [expr {$out_row_y - 0.8}] $leg_east $vref_bottom
tap nsd 0.2 [expr {$vref_y - 0.205}] [expr {$width - 0.2}] [expr {$vref_y + 0.205}]
hwire metal1 $vref_y 0 $width 0.48

# ------------------------------------------------------------------------------
# Gate switches and enable inverter
# ------------------------------------------------------------------------------

# n switches under their p partners
set prow_y [expr {$prow_base + 0.21}]
foreach x [list $mnzi_x $mnn_x $mng_x] {
    mos nfet_01v8 0.42 0.35 top $x $nrow_y
}
foreach x [list $mpzi_x $mpn_x] {
    mos pfet_01v8_hvt 0.42 0.15 bottom $x $prow_y
}
set mpg_y [expr {$prow_base + 0.42}]
mos pfet_01v8_hvt 0.84 0.15 bottom $mpg_x $mpg_y

# sources to the rails
vwire metal1 [column $mnzi_x 0.35 -1] $vss_low $nrow_y 0.23
vwire metal1 [column $mnn_x 0.35 1] $vss_low $nrow_y 0.23
vwire metal1 [column $mng_x 0.35 1] $vss_low $nrow_y 0.23
vwire metal1 [column $mpzi_x 0.15 -1] $prow_y $vdd_y 0.23
vwire metal1 [column $mpn_x 0.15 -1] $prow_y $vdd_y 0.23
vwire metal1 [column $mpg_x 0.15 -1] $mpg_y $vdd_y 0.23

# D and Z gate blocks between the rows
set gate_low  [expr {[ngate $nrow_y 0.42 top] - 0.115}]
set gate_high [expr {[pgate $prow_y 0.42 bottom] + 0.115}]
rect metal1 [expr {$mnn_x - 0.155}] $gate_low [expr {$mng_x + 0.155}] $gate_high
set z_in [expr {$mnzi_x - 0.38}]
rect metal1 [expr {$z_in - 0.13}] $gate_low [expr {$mpzi_x + 0.145}] $gate_high
via12 $z_in $gate_y
hwire metal3 $gate_y $z_in $z_x 0.34
via2 $z_x $gate_y

# drains out to the lines and limiters
via1 $zb_x $nrow_y
via1 $zb_x $prow_y
via1 $ng_x $nrow_y
via1 $pg_x $mpg_y
via1 $d_x $gate_y
via1 $d2_x $gate_y

set pgl_x [column $mng_x 0.35 -1]
via1 $pgl_x $nrow_y
vwire metal2 $pgl_x $nrow_y $pgl_jog
jog $pgl_x $mngl2_x $pgl_jog $pad_low
jog $pg_x $mngl_x $pg_jog $pad_low
jog $ng_x $mpnl_x $ng_jog $pad_low

via1 $mpnl2_x $prow_y
vwire metal2 $mpnl2_x $prow_y $pad_low
via1 $mpnl2_x $pad_low

# ------------------------------------------------------------------------------
# Limiters
# ------------------------------------------------------------------------------

limiter nfet_01v8 $mngl2_x $long_y west
limiter nfet_01v8 $mngl_x  $long_y east
limiter pfet_01v8 $mpnl2_x $long_y west
limiter pfet_01v8 $mpnl_x  $long_y east

# n limiters gated from VDD below, p limiters from VSS above
foreach {x side} [list $mngl2_x west $mngl_x east] {
    vwire metal1 [strip nfet_01v8 $x $side] $vdd_y [expr {$long_y - 8.9}] 0.23
}
foreach {x side} [list $mpnl2_x west $mpnl_x east] {
    vwire metal1 [strip pfet_01v8 $x $side] [expr {$long_y + 8.9}] $vss_high 0.23
}

# PGM and NGM, where each pair meets at its north end
hwire metal1 $pad_high $mngl2_x $mngl_x 0.23
hwire metal1 $pad_high $mpnl2_x $mpnl_x 0.23

# ------------------------------------------------------------------------------
# Output row: MHN, MNZ, MNO, MHU and MHL
# ------------------------------------------------------------------------------

mos nfet_01v8 0.42 1 top $mhn_x $out_row_y
mos nfet_01v8 2 0.35 bottom $mnz_x $out_row_y
mos nfet_01v8 2 0.35 bottom $mno_x $out_row_y
mos nfet_01v8_lvt 0.42 0.35 bottom $mhu_x $out_row_y
mos pfet_01v8_lvt 1.1 1 bottom $mhl_x $out_row_y

# MHN's gate up to VREF, MHL's down to VSS
vwire metal1 $mhn_x [ngate $out_row_y 0.42 top] $vref_y 0.23
vwire metal1 $mhl_x [pgate $out_row_y 1.1 bottom] $vss_high 0.23

# MNZ's source reaches VSS on metal2, past its own gate contact
set mnz_vss [column $mnz_x 0.35 -1]
via1 $mnz_vss [expr {$out_row_y - 0.8}]
vwire metal2 $mnz_vss $vss_high [expr {$out_row_y - 0.8}]
via1 $mnz_vss $vss_high

# gates from the lines below: ZB, NG and D
set mnz_gate [ngate $out_row_y 2 bottom]
vwire metal1 $mnz_x $stub_y $mnz_gate 0.23
hwire metal1 $stub_y $mnz_x $zb_x 0.23
vwire metal1 $mno_x $stub_y $mnz_gate 0.23
vwire metal1 $mhu_x $stub_y [ngate $out_row_y 0.42 bottom] 0.23
foreach x [list $zb_x $ng_x $d_x] {
    via1 $x $stub_y
}

# Y, OUT and HU along the row, MHN's Y over MNZ's source
set mhn_y  [column $mhn_x 1 1]
set mnz_y  [column $mnz_x 0.35 1]
set mno_y  [column $mno_x 0.35 -1]
set mno_out [column $mno_x 0.35 1]
set mhu_out [column $mhu_x 0.35 -1]
set mhu_hu [column $mhu_x 0.35 1]
set mhl_hu [column $mhl_x 1 -1]
set mhl_xc [column $mhl_x 1 1]
set mhn_hd [column $mhn_x 1 -1]
hwire metal1 $out_row_y $mnz_y $mno_y 0.32
hwire metal1 $out_row_y $mno_out $mhu_out 0.32
hwire metal1 $out_row_y $mhu_hu $mhl_hu 0.32
via1 $mhn_y $out_row_y
via1 $mnz_y $out_row_y
hwire metal2 $out_row_y $mhn_y $mnz_y

# HD, OUT and X rise to the VREF well
set out_up [expr {($mno_out + $mhu_out) / 2.0}]
foreach {x y w} [list $mhn_hd $out_low_y 0.26 $out_up $out_low_y 0.4 $mhl_xc $x_track_y 0.26] {
    via1 $x $out_row_y
    vwire metal2 $x $out_row_y $y $w
}

# ------------------------------------------------------------------------------
# VREF well: MHD, MPZ and MPO
# ------------------------------------------------------------------------------

set mhd_y [expr {$pair_base + 0.42}]
mos pfet_01v8_lvt 0.84 0.35 bottom $mhd_x $mhd_y
set mpz_y [expr {$pair_base + 2.0}]
fingers pfet_01v8 4 0.35 4 top $mpz_x $mpz_y
set mpo_y [expr {$pair_base + $mpo_width / 2.0}]
fingers pfet_01v8 $mpo_width 0.35 $mpo_fingers bottom $mpo_x $mpo_y

# MHD's gate from D's second branch, HD and OUT on its columns
set mhd_gate [pgate $mhd_y 0.84 bottom]
set d2_in [expr {$mhd_x + 0.525}]
hwire metal1 $mhd_gate $mhd_x $d2_in 0.23
via1 [column $mhd_x 0.35 -1] $out_low_y
via1 [column $mhd_x 0.35 1] $out_low_y

# MPZ's sources down to VREF, drains on the X track, gates up to Z
for {set k 0} {$k <= 4} {incr k} {
    set x [finger_x $mpz_x 0.35 4 $k]
    if {$k % 2 == 0} {
        vwire metal1 $x $vref_y $mpz_y 0.23
    } else {
        via1 $x $x_track_y
    }
}
set mpz_gate [pgate $mpz_y 4 top]
hwire metal1 $mpz_gate [finger_x $mpz_x 0.35 4 0.5] [finger_x $mpz_x 0.35 4 3.5] 0.23
via12 $mpz_x $mpz_gate

# MPO's X and OUT columns alternate, gates down to PG
for {set k 0} {$k <= $mpo_fingers} {incr k} {
    set x [finger_x $mpo_x 0.35 $mpo_fingers $k]
    if {$k % 2 == 0} {
        via1 $x $x_track_y
    } else {
        via1 $x $out_low_y
        via1 $x [expr {$pair_base + $mpo_width - 0.4}]
        lappend mpo_out $x
    }
}
set mpo_gate [pgate $mpo_y $mpo_width bottom]
hwire metal1 $mpo_gate [finger_x $mpo_x 0.35 $mpo_fingers 0.5] \
    [expr {max($pg_x, [finger_x $mpo_x 0.35 $mpo_fingers [expr {$mpo_fingers - 0.5}]])}] 0.23
via1 $pg_x $mpo_gate

# X track and OUT's low link. The plate draws at most 57 uA on unit_drv's
# ramped edges and 160 uA when SMP falls with the plate at the far rail and
# D set (ff_hot, extracted). The kit's average-current limits are 2.8 mA per
# um of metal1 or metal2 and 0.29 mA a via1, so a minimum strap and one via
# would carry that peak even as a steady current. OUT's straps are 0.4 um
# wide to keep their few ohms negligible against the output pair.
set mhd_out [column $mhd_x 0.35 1]
hwire metal2 $x_track_y [finger_x $mpz_x 0.35 4 1] $mhl_xc
hwire metal2 $out_low_y $mhd_out [lindex $mpo_out end] 0.4

# ------------------------------------------------------------------------------
# Lines through the band
# ------------------------------------------------------------------------------

vwire metal2 $zb_x $nrow_y $stub_y
vwire metal2 $ng_x $nrow_y $stub_y
vwire metal2 $d_x 0 $stub_y
vwire metal2 $pg_x $mpg_y $mpo_gate

# D's second branch reaches MHD on metal3 over the VREF rail
vwire metal2 $d2_x $gate_y $vref_y
jog $d2_x $d2_in $vref_y $mhd_gate

# Z runs up the east side to its rail over MPZ's gates
vwire metal2 $z_x $gate_y $z_jog
jog $z_x $z_east $z_jog $mpz_gate via2
hwire metal3 $mpz_gate 0 $width 0.4

# OUT leaves north from MPO's drain
foreach x $mpo_out {
    vwire metal2 $x [expr {$pair_base + $mpo_width - 0.4}] $top_edge 0.4
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

tag VSS  metal1 1.0 $vss_low
tag VDD  metal1 1.0 $vdd_y
tag VREF metal1 1.0 $vref_y
tag Z    metal3 1.0 $mpz_gate
tag D    metal2 $d_x 0.2
tag OUT  metal2 [lindex $mpo_out 0] [expr {$top_edge - 0.2}]
tag PG   metal2 $pg_x 12.0
tag NG   metal2 $ng_x 12.0

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

gds write build/layout/drv.gds
quit -noprompt
