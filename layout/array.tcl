# jewdac_array layout: Magic Tcl on the kit's device generator, run from the project's root by
# `make layout` (magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
# layout/array.tcl). Writes build/layout/jewdac_array.gds and build/layout/jewdac_array.geom (the
# drawn pitches and vdd metal that layout/array_report.py reads for the drop and the gradients).
#
# Sites come from scripts/gen_array.py (--sites): one source of truth for the netlist and this.
# Every site holds the same unit, sky130_fd_pr__pfet_01v8 W 1.5 / L 18 drawn once by
# sky130::sky130_fd_pr__pfet_01v8_draw (no guard ring: the wells and taps are shared) and placed
# turned by 270 degrees, so the 18 um channel runs up the page: drain at the bottom, source at
# the top, gate contact strip (metal 1) on the left. All units face the same way (no mirrored
# rows), so no unit differs from another by the direction of its current.
#
#   site (PX x PY) ........ unit; over its body 14 metal-2 tracks, one per net (vbp and the 13
#                           element nets), straight across the array to metal-3 collectors at
#                           the left; a unit's drain climbs on metal 1 to its own track.
#   channel between rows .. n-tap strip (well tie), metal-1 and metal-2 vdd bars holding the
#                           sources of the row below, a via stack to metal 4 at every site.
#   vdd mesh .............. metal-4 bars over every channel, metal-4 straps up the array every
#                           4 sites, and a metal-4 ring around it all: fed on all four sides.
#   dummies ............... same unit, gate and drain tied on metal 1 to the vdd source bar.

set PX 2.5          ;# site pitch across (um): poly 2.115 wide + 0.385 space
set PY 19.7         ;# site pitch up: diffusion 18.58 + 0.34 to the tap + tap 0.37 + 0.41
set TRACK0 3.0      ;# first track's centre above the site's bottom edge
set TRACKP 0.6      ;# track pitch: metal 2 0.3 wide, 0.3 apart
set TRACKW 0.3
set COLP 0.8        ;# collector pitch (metal 3, 0.4 wide)
set COLW 0.4
set STRAP_EVERY 4   ;# a metal-4 strap up the array every 4 sites
set STRAPW 1.2
set RINGW 3.0
# track order, bottom up; index = collector index from the array outwards
set NETS {vbp er eu1 eu2 eu3 eu4 eu5 eu6 eu7 eb4 eb3 eb2 eb1 eb0}

set out build/layout
file mkdir $out
set python [expr {[info exists ::env(PYTHON)] ? $::env(PYTHON) : "python3"}]
set lines [split [string trim [exec $python scripts/gen_array.py --sites]] "\n"]
lassign [lindex $lines 0] NROWS NCOLS
set sites {}
foreach l [lrange $lines 1 end] {
    lassign $l r c e
    dict set sites $r,$c $e
}

proc um {v} { return [format "%.3fum" $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc net_of {e} { return "e$e" }

# ---- the unit, drawn once by the kit's generator
set unit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 1.5 l 18 m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1]
cellname create jewdac_array
load jewdac_array
snap internal

set W [expr {$NCOLS * $PX}]
proc rowy {r} { global NROWS PY; return [expr {($NROWS - 1 - $r) * $PY}] }
proc colx {c} { global PX; return [expr {$c * $PX}] }
proc tracky {k} { global TRACK0 TRACKP; return [expr {$TRACK0 + $k * $TRACKP}] }

# Where the placed unit's shapes sit, relative to the site's lower-left corner (read from the
# generator's output turned by 270): diffusion x 0.5..2.0, y 0.18..18.76; gate metal 1
# x 0.065..0.295, y 0.49..18.45; drain metal 1 y 0.21..0.44, source metal 1 y 18.5..18.73.
set geom [open $out/jewdac_array.geom w]
puts $geom "# drawn by layout/array.tcl; um"
puts $geom "pitch $PX $PY"
puts $geom "grid $NROWS $NCOLS"
puts $geom "diff_centre 1.25 9.47"

# ---- sites
for {set r 0} {$r < $NROWS} {incr r} {
    for {set c 0} {$c < $NCOLS} {incr c} {
        set e [dict get $sites $r,$c]
        set x [colx $c]
        set y [rowy $r]
        box [um $x] [um $y] [um $x] [um $y]
        getcell $unit 270
        if {$e eq "dummy"} {
            identify [format "Xdum_r%02dc%02d" $r $c]
            rect metal1 [expr {$x + 0.065}] [expr {$y + 18.35}] [expr {$x + 0.6}] [expr {$y + 18.73}]
            rect metal1 [expr {$x + 0.5}] [expr {$y - 0.1}] [expr {$x + 2.0}] [expr {$y + 0.3}]
        } else {
            set n [net_of $e]
            identify [format "X%s_r%02dc%02d" $n $r $c]
            set k [lsearch $NETS $n]
            set ty [expr {$y + [tracky $k]}]
            # drain: metal 1 up to its track; 0.32 wide so the via's cut has 0.085 all round (via.5a)
            rect metal1 [expr {$x + 1.09}] [expr {$y + 0.21}] [expr {$x + 1.41}] [expr {$ty + 0.16}]
            rect via1 [expr {$x + 1.12}] [expr {$ty - 0.13}] [expr {$x + 1.38}] [expr {$ty + 0.13}]
            # gate: a via on the vbp track, with a 0.32 metal-1 pad on the gate strip
            set gy [expr {$y + [tracky 0]}]
            rect metal1 [expr {$x + 0.02}] [expr {$gy - 0.16}] [expr {$x + 0.34}] [expr {$gy + 0.16}]
            rect via1 [expr {$x + 0.05}] [expr {$gy - 0.13}] [expr {$x + 0.31}] [expr {$gy + 0.13}]
        }
    }
}

# ---- collectors (metal 3, left of the array) and tracks (metal 2, over every row)
set ring_x1 [expr {-2.0 - [llength $NETS] * $COLP - 1.0}]
set ring_x2 [expr {$W + 1.0}]
set ring_y1 [expr {[rowy [expr {$NROWS - 1}]] - $PY + 18.0}]
set ring_y2 [expr {[rowy 0] + $PY + 1.5}]
set pin_y [expr {$ring_y1 - $RINGW - 2.0}]
set k 0
foreach n $NETS {
    set cx [expr {-2.0 - $k * $COLP}]
    set top [expr {[rowy 0] + [tracky $k] + 0.2}]
    rect metal3 [expr {$cx - $COLW / 2}] $pin_y [expr {$cx + $COLW / 2}] $top
    for {set r 0} {$r < $NROWS} {incr r} {
        set ty [expr {[rowy $r] + [tracky $k]}]
        rect metal2 [expr {$cx - 0.19}] [expr {$ty - $TRACKW / 2}] $W [expr {$ty + $TRACKW / 2}]
        # 0.38 metal-2 pad: 0.085 round the via2 cut (via2.5)
        rect metal2 [expr {$cx - 0.19}] [expr {$ty - 0.19}] [expr {$cx + 0.19}] [expr {$ty + 0.19}]
        rect via2 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] [expr {$ty + 0.15}]
    }
    box [um [expr {$cx - $COLW / 2}]] [um $pin_y] [um [expr {$cx + $COLW / 2}]] [um [expr {$pin_y + 1.0}]]
    label $n FreeSans 0.4 0 0 0 c metal3
    incr k
}

# ---- channels: n-tap, vdd bars on metals 1, 2 and 4, via stacks (channel r is above row r)
puts $geom [format "ring %.3f %.3f %.3f %.3f %.3f" $ring_x1 $ring_y1 $ring_x2 $ring_y2 $RINGW]
for {set r 0} {$r <= $NROWS} {incr r} {
    set yb [expr {[rowy 0] - ($r - 0) * $PY}]
    set y1 [expr {$yb + 18.6}]
    set y2 [expr {$yb + $PY + 0.06}]
    rect nsubdiff 0.2 [expr {$yb + 19.1}] [expr {$W - 0.2}] [expr {$yb + 19.47}]
    rect nsubdiffcont 0.4 [expr {$yb + 19.2}] [expr {$W - 0.4}] [expr {$yb + 19.37}]
    rect locali 0.25 [expr {$yb + 19.2}] [expr {$W - 0.25}] [expr {$yb + 19.37}]
    rect viali 0.4 [expr {$yb + 19.2}] [expr {$W - 0.4}] [expr {$yb + 19.37}]
    rect metal1 0 $y1 $W $y2
    rect metal2 0 $y1 $W $y2
    rect metal4 $ring_x1 $y1 $ring_x2 $y2
    puts $geom [format "bar %d %.3f %.3f 0 %.3f" $r $y1 $y2 $W]
    for {set c 0} {$c < $NCOLS} {incr c} {
        set x [colx $c]
        set sy1 [expr {$yb + 18.83}]
        set sy2 [expr {$yb + 19.53}]
        rect via1 [expr {$x + 0.85}] $sy1 [expr {$x + 1.65}] $sy2
        rect metal3 [expr {$x + 0.8}] [expr {$sy1 - 0.05}] [expr {$x + 1.7}] [expr {$sy2 + 0.05}]
        rect via2 [expr {$x + 0.85}] $sy1 [expr {$x + 1.65}] $sy2
        rect via3 [expr {$x + 0.85}] $sy1 [expr {$x + 1.65}] $sy2
    }
}
rect nwell -0.6 [expr {[rowy [expr {$NROWS - 1}]] - $PY + 18.0}] [expr {$W + 0.6}] [expr {[rowy 0] + $PY + 1.0}]
puts $geom "stack 0.85 1.65 18.83 19.53"

# ---- metal-4 straps up the array and the ring (vdd is fed from the ring on all four sides)
set strap_cols {}
for {set c 0} {2 * $c < $NCOLS - 1} {incr c $STRAP_EVERY} {
    lappend strap_cols $c [expr {$NCOLS - 1 - $c}]
}
foreach c $strap_cols {
    set sx [expr {[colx $c] + $PX / 2}]
    rect metal4 [expr {$sx - $STRAPW / 2}] $ring_y1 [expr {$sx + $STRAPW / 2}] $ring_y2
    puts $geom [format "strap %.3f %.3f" $sx $STRAPW]
}
rect metal4 [expr {$ring_x1 - $RINGW}] [expr {$ring_y1 - $RINGW}] [expr {$ring_x2 + $RINGW}] $ring_y1
rect metal4 [expr {$ring_x1 - $RINGW}] $ring_y2 [expr {$ring_x2 + $RINGW}] [expr {$ring_y2 + $RINGW}]
rect metal4 [expr {$ring_x1 - $RINGW}] $ring_y1 $ring_x1 $ring_y2
rect metal4 $ring_x2 $ring_y1 [expr {$ring_x2 + $RINGW}] $ring_y2
box [um [expr {$ring_x1 - $RINGW}]] [um [expr {$ring_y1 - $RINGW}]] [um $ring_x1] [um $ring_y1]
label vdd FreeSans 1 0 0 0 c metal4

select top cell
lassign [box values] bx1 by1 bx2 by2
puts $geom [format "bbox %.3f %.3f %.3f %.3f" [expr {$bx1 * 0.005}] [expr {$by1 * 0.005}] [expr {$bx2 * 0.005}] [expr {$by2 * 0.005}]]
close $geom
gds write $out/jewdac_array.gds
quit -noprompt
