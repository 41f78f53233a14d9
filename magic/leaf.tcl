# ------------------------------------------------------------------------------
# leaf.tcl   draw each distinct unit once with the kit generators
# ------------------------------------------------------------------------------

set units_file $::env(KAHSETTLE_UNITS)
set out_dir    $::env(KAHSETTLE_LEAF_DIR)

# ==============================================================================
# Units
# ==============================================================================

proc draw_mos {name device w l} {
    load ${name}_gen
    box 0 0 0 0
    magic::gencell sky130::$device dev w $w l $l nf 1 m 1 guard 0 \
        topc 0 botc 1 full_metal 1
    flatten $name
    load $name
    cellname delete ${name}_gen
}

proc draw_mim {name w l} {
    load ${name}_gen
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 dev w $w l $l nx 1 ny 1
    flatten $name
    load $name
    cellname delete ${name}_gen
}

# tap tiles abut into closed guard rings, so every layer fills the tile
proc draw_tap {name kind} {
    load $name
    if {$kind eq "ntap"} {
        box -0.25um -0.25um 0.75um 0.75um
        paint nwell
    }
    box 0 0 0.5um 0.5um
    paint $kind
    paint li
    paint m1
    box 0.16um 0.16um 0.33um 0.33um
    paint ${kind}c
    paint mcon
}

# ==============================================================================
# Main
# ==============================================================================

set handle [open $units_file r]
set lines [split [read $handle] "\n"]
close $handle

foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0} continue
    lassign $words name kind w l
    switch -- $kind {
        sky130_fd_pr__nfet_01v8 -
        sky130_fd_pr__pfet_01v8 { draw_mos $name $kind $w $l }
        sky130_fd_pr__cap_mim_m3_1 { draw_mim $name $w $l }
        ptap -
        ntap { draw_tap $name $kind }
        default {
            puts stderr "leaf.tcl: unknown unit kind $kind"
            exit 1
        }
    }
    gds write [file join $out_dir $name.gds]
    puts "leaf $name"
}
quit -noprompt
