# Camber core layout

# All coordinates are in Magic's internal units of 5 nm.
snap internal
proc u {um} { return [expr {int(round($um * 200))}] }

set models {
    nfet     sky130_fd_pr__nfet_01v8
    pfet     sky130_fd_pr__pfet_01v8
    pfet_lvt sky130_fd_pr__pfet_01v8_lvt
}

# Wiring rules
set riser_width 52
set track_width 76
set track_pitch 160
set trunk_width 68
set trunk_pitch 200
set element_gap [u 1.4]
set channel_margin [u 0.7]

# Capacitors side by side in a row share their clearance. The generator's
# bottom plate reaches 1.66 um past the right of the top plate, so plates
# 3 um apart keep capm.11.
set capacitor_gap [u 3]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a via1 with its metal stretched along y, or m1 along x for a gate pad
proc via1 {x y {m1 vertical}} {
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    rect m2 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    if {$m1 eq "vertical"} {
        rect m1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    } else {
        rect m1 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    }
}

proc mcon {x y} {
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect m1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
    rect m3 [expr {$x - 38}] [expr {$y - 38}] [expr {$x + 38}] [expr {$y + 38}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect m4 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
    rect m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
}

# An element is a dict: cells {name x y}, paint {layer x1 y1 x2 y2},
# pins {x y up|down net} and bbox, all relative to its own origin.

# Draw one row of fingers from the kit's generator, with a via1 on every
# source or drain stripe and every top gate contact.
# stripes holds nf+1 nets from left to right, gates nf nets.
proc mos_group {model w l nf stripes gates body {dummy 0} {tap left}} {
    global models
    if {[llength $stripes] != $nf + 1 || [llength $gates] != $nf} {
        error "mos_group: $nf fingers need [expr {$nf + 1}] stripes and $nf gates"
    }
    # the generator centres each finger, so half its width must lie on the 5 nm grid
    if {abs($w * 100 - round($w * 100)) > 1e-6} {
        error "mos_group: a finger of $w um is not a multiple of 0.01 um; change nf"
    }
    if {$nf > 1 && $l < 0.26} {
        error "mos_group: the generator staggers gate contacts of fingers under 0.26 um"
    }
    set cell [magic::gencell_makecell sky130::[dict get $models $model] \
        w $w l $l nf $nf m 1 guard 1]
    lassign [cellname list property $cell FIXED_BBOX] gx1 gy1 gx2 gy2
    set pitch [expr {[u $l] + 58}]
    set gate_y [expr {[u $w] / 2 + ([string match nfet* $model] ? 55 : 64)}]
    set paint {}
    set pins {}

    if {$dummy} {
        # Tie every stripe and gate of a dummy row to its guard ring with one m1 plate
        lappend paint [list m1 [expr {$gx1 - 17}] [expr {$gy1 - 17}] [expr {$gx2 + 17}] [expr {$gy2 + 17}]]
        lappend paint [list mcon $gx1 0] [list mcon $gx2 0]
    } else {
        for {set k 0} {$k <= $nf} {incr k} {
            set x [expr {(2 * $k - $nf) * $pitch / 2}]
            lappend paint [list via1 $x 0]
            lappend pins [list $x 0 down [lindex $stripes $k]]
        }
        for {set i 0} {$i < $nf} {incr i} {
            set x [expr {(2 * $i - $nf + 1) * $pitch / 2}]
            lappend paint [list via1g $x $gate_y]
            # widen the unused bottom gate contact to the least m1 area
            lappend paint [list m1 [expr {$x - 32}] [expr {-$gate_y - 26}] [expr {$x + 32}] [expr {-$gate_y + 26}]]
            lappend pins [list $x $gate_y up [lindex $gates $i]]
        }
        set gx [expr {$tap eq "left" ? $gx1 : $gx2}]
        lappend paint [list mcon $gx 0] [list via1 $gx 0]
        lappend pins [list $gx 0 down $body]
    }
    set grow 80
    return [dict create cells [list [list $cell 0 0]] paint $paint pins $pins \
        bbox [list [expr {$gx1 - $grow}] [expr {$gy1 - $grow}] [expr {$gx2 + $grow}] [expr {$gy2 + $grow}]]]
}

# A device as one group: sources on the even stripes, drains on the odd ones.
# The riser of an outboard net leaves its stripe sideways on m2 and drops
# halfway across the gap beside the group, away from the riser of the next
# stripe. To leave on the left the stripes are reversed and the body tap
# moves to the right.
proc device {model W L nf d g s b {outboard {}}} {
    global element_gap
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$k % 2 ? $d : $s}]
    }
    lassign $outboard net side
    if {$side eq "left"} {
        set stripes [lreverse $stripes]
        set group [mos_group $model [expr {double($W) / $nf}] $L $nf $stripes [lrepeat $nf $g] $b 0 right]
    } else {
        set group [mos_group $model [expr {double($W) / $nf}] $L $nf $stripes [lrepeat $nf $g] $b]
    }
    if {$outboard eq {}} {
        return $group
    }
    set outboard $net
    set outer [expr {$side eq "left" ? [lindex $stripes 0] : [lindex $stripes end]}]
    if {$outer ne $outboard || [llength [lsearch -all -exact $stripes $outboard]] != 1} {
        error "device: outboard net $outboard must be on the $side stripe alone"
    }
    lassign [dict get $group bbox] x1 y1 x2 y2
    set edge [expr {$side eq "left" ? $x1 - $element_gap / 2 : $x2 + $element_gap / 2}]
    set pins {}
    foreach p [dict get $group pins] {
        lassign $p x y dir net
        if {$net eq $outboard && $dir eq "down"} {
            dict lappend group paint [list m2 [expr {min($x, $edge) - 26}] [expr {$y - 26}] [expr {max($x, $edge) + 26}] [expr {$y + 26}]]
            set x $edge
        }
        lappend pins [list $x $y $dir $net]
    }
    dict set group pins $pins
    return $group
}

# A memory device inside a ring of dummies: one dummy finger at each end,
# tied to the source, and a dummy row above and below, tied to the well.
# The three rows share their guard ring strips.
proc memory_device {model W L nf d g s b} {
    set stripes [list $s]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$k % 2 ? $d : $s}]
    }
    lappend stripes $s
    set gates [concat [list $s] [lrepeat $nf $g] [list $s]]
    set w [expr {double($W) / $nf}]
    set middle [mos_group $model $w $L [expr {$nf + 2}] $stripes $gates $b]
    set ring [mos_group $model $w $L [expr {$nf + 2}] $stripes $gates $b 1]
    lassign [cellname list property [lindex [dict get $ring cells] 0 0] FIXED_BBOX] gx1 gy1 gx2 gy2
    set step [expr {$gy2 - $gy1}]
    return [stack [list [shift $ring 0 $step] $middle [shift $ring 0 [expr {-$step}]]]]
}

proc shift {element dx dy} {
    set cells {}
    foreach c [dict get $element cells] {
        lassign $c name x y
        lappend cells [list $name [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    set paint {}
    foreach p [dict get $element paint] {
        set kind [lindex $p 0]
        if {$kind in {via1 via1g mcon via2 via3}} {
            lassign $p kind x y
            lappend paint [list $kind [expr {$x + $dx}] [expr {$y + $dy}]]
        } else {
            lassign $p layer x1 y1 x2 y2
            lappend paint [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set pins {}
    foreach p [dict get $element pins] {
        lassign $p x y dir net
        lappend pins [list [expr {$x + $dx}] [expr {$y + $dy}] $dir $net]
    }
    lassign [dict get $element bbox] x1 y1 x2 y2
    return [dict create cells $cells paint $paint pins $pins \
        bbox [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]]
}

proc stack {elements} {
    set result [dict create cells {} paint {} pins {} bbox {}]
    foreach e $elements {
        foreach key {cells paint pins} {
            dict set result $key [concat [dict get $result $key] [dict get $e $key]]
        }
        lassign [dict get $e bbox] x1 y1 x2 y2
        if {[dict get $result bbox] eq {}} {
            dict set result bbox [list $x1 $y1 $x2 $y2]
        } else {
            lassign [dict get $result bbox] a1 b1 a2 b2
            dict set result bbox [list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] \
                [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]]
        }
    }
    return $result
}

# A MIM capacitor with both plates brought down to via2 below it.
# The top plate leaves on m4 at the left and drops to m3 clear of the bottom plate.
proc mim {W L top bottom} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $W l $L]
    set hw [expr {[u $W] / 2}]
    set hl [expr {[u $L] / 2}]
    set plate_bottom [expr {-$hl - 40}]
    # keep other m3 1.4 um from the bottom plate
    set clear 280
    set xt [expr {-$hw - 107 + 34}]
    set xb [expr {$hw + 143}]
    set yt3 [expr {$plate_bottom - 320}]
    set yt2 [expr {$yt3 - 100}]
    set yb2 [expr {$plate_bottom - 150}]
    set paint [list \
        [list m4 [expr {$xt - 34}] $yt3 [expr {$xt + 34}] [expr {-$hl + 39}]] \
        [list via3 $xt $yt3] \
        [list m3 [expr {$xt - 42}] $yt2 [expr {$xt + 42}] $yt3] \
        [list via2 $xt $yt2] \
        [list m3 [expr {$xb - 38}] $yb2 [expr {$xb + 38}] $plate_bottom] \
        [list via2 $xb $yb2]]
    set pins [list [list $xt $yt2 down $top] [list $xb $yb2 down $bottom]]
    return [dict create cells [list [list $cell 0 0]] paint $paint pins $pins \
        bbox [list [expr {-$hw - 186 - $clear}] [expr {$yt2 - 60}] [expr {$hw + 186 + $clear}] [expr {$hl + 40 + $clear}]]]
}

proc draw_paint {p dx dy} {
    set kind [lindex $p 0]
    switch $kind {
        via1 { via1 [expr {[lindex $p 1] + $dx}] [expr {[lindex $p 2] + $dy}] }
        via1g { via1 [expr {[lindex $p 1] + $dx}] [expr {[lindex $p 2] + $dy}] horizontal }
        mcon { mcon [expr {[lindex $p 1] + $dx}] [expr {[lindex $p 2] + $dy}] }
        via2 { via2 [expr {[lindex $p 1] + $dx}] [expr {[lindex $p 2] + $dy}] }
        via3 { via3 [expr {[lindex $p 1] + $dx}] [expr {[lindex $p 2] + $dy}] }
        default {
            lassign $p layer x1 y1 x2 y2
            rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
    }
}

# Place rows of elements from the bottom up, each between a channel below for
# its down pins and a channel above for its up pins. Every channel net gets an
# m3 track, and a net in more than one channel an m4 trunk that joins its
# tracks.
# A net in shields, such as a memory gate, runs between two tracks and two
# trunks of its shield net, so that no other signal lies beside it.
# Ports are labelled on their trunks, in the order given.
proc build {cellname rows ports {shields {}} {quiet {}} {noisy {}}} {
    global riser_width track_width track_pitch trunk_width trunk_pitch element_gap channel_margin
    # start from an empty cell, not the one saved by the last run
    file delete -force $cellname.mag
    load $cellname

    # rows end at the right, where the trunks are
    set right 0
    foreach row $rows {
        set width [expr {-$element_gap}]
        foreach e $row {
            lassign [dict get $e bbox] x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1 + $element_gap}]
        }
        lappend widths $width
        set right [expr {max($right, $width)}]
    }

    set y 0
    set tracks {}
    set guards {}
    set keepout {}
    set quiet_risers {}
    foreach row $rows width $widths {
        set down {}
        set up {}
        set height 0
        foreach e $row {
            foreach p [dict get $e pins] {
                set net [lindex $p 3]
                if {[lindex $p 2] eq "down"} {
                    if {$net ni $down} { lappend down $net }
                } elseif {$net ni $up} {
                    lappend up $net
                }
            }
            lassign [dict get $e bbox] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }

        # channel below, then the row, then the channel above
        set track_y [dict create down {} up {}]
        foreach side {down up} {
            if {$side eq "up"} {
                set base [expr {$y + $channel_margin}]
                set y [expr {$base + $height + $channel_margin}]
            }
            # Put a quiet net's track next to the row, where the risers of
            # other nets cross it the least, and keep the noisy nets' tracks
            # one pitch further off from the rest.
            set nets [set $side]
            set loud [lmap n $nets {expr {$n in $noisy ? $n : [continue]}}]
            set others [lmap n $nets {expr {$n in $noisy || $n in $quiet ? [continue] : $n}}]
            set near [lmap n $nets {expr {$n in $quiet ? $n : [continue]}}]
            if {$side eq "down"} {
                set nets [concat $loud $others $near]
                set parted [lindex $loud end]
            } else {
                set nets [concat $near $others $loud]
                set parted [lindex $others end]
            }
            if {$loud eq {} || [llength $loud] == [llength $nets]} {
                set parted {}
            }
            foreach net $nets {
                if {[dict exists $shields $net]} {
                    lappend guards [list [dict get $shields $net] $y "$net [expr {$y + $track_pitch}]"]
                    set y [expr {$y + $track_pitch}]
                }
                dict set track_y $side $net $y
                if {[dict exists $shields $net]} {
                    set y [expr {$y + $track_pitch}]
                    lappend guards [list [dict get $shields $net] $y "$net [expr {$y - $track_pitch}]"]
                }
                set y [expr {$y + $track_pitch}]
                if {$net eq $parted} {
                    set y [expr {$y + $track_pitch}]
                }
            }
        }
        set y [expr {$y + $channel_margin}]

        set x [expr {$right - $width}]
        foreach e $row {
            lassign [dict get $e bbox] x1 y1 x2 y2
            set dx [expr {$x - $x1}]
            set dy [expr {$base - $y1}]
            foreach c [dict get $e cells] {
                lassign $c name cx cy
                box values 0 0 0 0
                getcell $name child 0 0 parent [expr {$cx + $dx}] [expr {$cy + $dy}]
            }
            foreach p [dict get $e paint] {
                draw_paint $p $dx $dy
            }
            if {[string match *cap_mim* [lindex [dict get $e cells] 0 0]]} {
                lappend keepout [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
            }
            foreach p [dict get $e pins] {
                lassign $p px py dir net
                set px [expr {$px + $dx}]
                set py [expr {$py + $dy}]
                set ty [dict get $track_y $dir $net]
                if {[dict exists $shields $net] || $net in $quiet} {
                    lappend quiet_risers [list $px $px [expr {min($py, $ty, $y1 + $dy)}] [expr {max($py, $ty, $y2 + $dy)}] $net]
                }
                rect m2 [expr {$px - $riser_width / 2}] [expr {min($py, $ty)}] \
                    [expr {$px + $riser_width / 2}] [expr {max($py, $ty)}]
                via2 $px $ty
                dict lappend tracks "$net $ty" $px
            }
            set x [expr {$x + $x2 - $x1 + $element_gap}]
        }
    }

    # Trunks for the ports and for nets in more than one channel. A trunk runs
    # over the rows at one of its net's risers, clear of the capacitors, of
    # other trunks and of the risers of shielded and quiet nets, so that its
    # tracks stay short. A quiet trunk keeps three pitches from the others.
    # A net with no clear riser gets a trunk to the right of the rows. A
    # shielded net gets its trunk to the left of the rows, between two trunks
    # of its shield, so that its tracks end before the switches and their
    # drivers at the right of its row. A noisy trunk also keeps clear of the
    # shielded tracks, which it would otherwise cross on metal 4.
    set channels [dict create]
    set pin_x [dict create]
    dict for {key xs} $tracks {
        lassign $key net ty
        dict lappend channels $net $ty
        foreach px $xs { dict lappend pin_x $net $px }
    }
    set shielded_tracks {}
    dict for {key xs} $tracks {
        lassign $key net ty
        if {[dict exists $shields $net]} {
            lappend shielded_tracks [list 0 [expr {[tcl::mathfunc::max {*}$xs] + 100}] \
                [expr {$ty - $track_pitch}] [expr {$ty + $track_pitch}] $net]
        }
    }
    set nets $ports
    dict for {net ys} $channels {
        if {[llength $ys] > 1 && $net ni $nets} { lappend nets $net }
    }
    set trunk_x [dict create]
    set guard_x [dict create]
    set taken {}
    set x [expr {$right + $element_gap}]
    set left [expr {-$element_gap}]
    set outside {}
    foreach net $nets {
        if {![dict exists $channels $net]} {
            error "$cellname: net $net has no pin"
        }
        set ys [dict get $channels $net]
        set lo [expr {[tcl::mathfunc::min {*}$ys] - $track_pitch}]
        set hi [expr {max([tcl::mathfunc::max {*}$ys], [tcl::mathfunc::min {*}$ys] + 400) + $track_pitch}]
        if {![dict exists $shields $net]} {
            set xs [lsort -integer -unique [dict get $pin_x $net]]
            set middle [lindex $xs [expr {[llength $xs] / 2}]]
            set order {}
            foreach px $xs { lappend order [list [expr {abs($px - $middle)}] $px] }
            foreach candidate [lsort -integer -index 0 $order] {
                set px [lindex $candidate 1]
                set clear 1
                set obstacles [concat $taken $keepout $quiet_risers]
                if {$net in $noisy} {
                    lappend obstacles {*}$shielded_tracks
                }
                foreach t $obstacles {
                    lassign $t x1 x2 y1 y2 owner
                    if {$owner eq $net || ([dict exists $shields $owner] && [dict get $shields $owner] eq $net)} continue
                    set gap [expr {$owner in $quiet ? 3 * $trunk_pitch : $trunk_pitch}]
                    if {$px > $x1 - $gap && $px < $x2 + $gap && $hi > $y1 && $lo < $y2} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    dict set trunk_x $net $px
                    lappend taken [list $px $px $lo $hi $net]
                    break
                }
            }
            if {[dict exists $trunk_x $net]} continue
        }
        if {[dict exists $shields $net]} {
            dict set guard_x $net [list $left [expr {$left - 2 * $trunk_pitch}]]
            dict set trunk_x $net [expr {$left - $trunk_pitch}]
            set left [expr {$left - 3 * $trunk_pitch}]
            continue
        }
        lappend outside $net
    }

    # Order the trunks right of the rows with the noisy nets nearest, so that
    # their tracks stop short of the other trunks, and the ports between them
    # and the rest, so that a supply trunk parts the two.
    set order {}
    foreach net $outside {
        lappend order [list [expr {$net in $noisy ? 0 : ($net in $ports && $noisy ne {} ? 1 : 2)}] $net]
    }
    foreach item [lsort -integer -index 0 $order] {
        dict set trunk_x [lindex $item 1] $x
        set x [expr {$x + $trunk_pitch}]
    }
    set span [dict create]
    dict for {key xs} $tracks {
        lassign $key net ty
        if {[dict exists $trunk_x $net]} {
            lappend xs [dict get $trunk_x $net]
        }
        # at least 0.7 um long, for the least m3 area
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 42}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 42, $x1 + 140)}]
        rect m3 $x1 [expr {$ty - $track_width / 2}] $x2 [expr {$ty + $track_width / 2}]
        if {![dict exists $trunk_x $net]} continue
        set tx [dict get $trunk_x $net]
        via3 $tx $ty
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
        } else {
            dict set span $net [list $ty $ty]
        }
    }

    # guard tracks beside each shielded track, tied to the guard trunks and to the shield's own trunk
    foreach g $guards {
        lassign $g shield gy key
        set net [lindex $key 0]
        set xs [dict get $tracks $key]
        set ends [concat [dict get $guard_x $net] [list [dict get $trunk_x $shield]]]
        rect m3 [expr {min([tcl::mathfunc::min {*}$xs] - 100, [tcl::mathfunc::min {*}$ends] - 42)}] [expr {$gy - $track_width / 2}] \
            [expr {max([tcl::mathfunc::max {*}$xs] + 100, [tcl::mathfunc::max {*}$ends] + 42)}] [expr {$gy + $track_width / 2}]
        foreach tx $ends {
            via3 $tx $gy
        }
        lassign [dict get $span $shield] lo hi
        dict set span $shield [list [expr {min($lo, $gy)}] [expr {max($hi, $gy)}]]
    }
    dict for {net xs} $guard_x {
        lassign [dict get $span $net] lo hi
        foreach tx $xs {
            rect m4 [expr {$tx - $trunk_width / 2}] [expr {$lo - $track_pitch - 34}] \
                [expr {$tx + $trunk_width / 2}] [expr {$hi + $track_pitch + 34}]
        }
    }

    set index 1
    foreach net $nets {
        if {![dict exists $span $net]} {
            error "$cellname: net $net has no pin"
        }
        set tx [dict get $trunk_x $net]
        lassign [dict get $span $net] lo hi
        set hi [expr {max($hi, $lo + 400)}]
        rect m4 [expr {$tx - $trunk_width / 2}] [expr {$lo - 34}] [expr {$tx + $trunk_width / 2}] [expr {$hi + 34}]
        if {$net in $ports} {
            box values [expr {$tx - $trunk_width / 2}] [expr {$hi - 100}] [expr {$tx + $trunk_width / 2}] [expr {$hi + 34}]
            label $net c metal4
            port make $index
            incr index
        }
    }
    puts "$cellname: [llength $nets] nets, [expr {($x - min(0, $left + $element_gap)) / 200.0}] x [expr {$y / 200.0}] um"
    save $cellname
    gds write $cellname
}

# Common-centroid rows of two-finger units that share the source stripes.
# An end dummy finger on each side is tied to the source.
proc matched_row {model w l units devices source body} {
    set stripes [list $source $source]
    set gates [list $source]
    foreach unit $units {
        lassign [dict get $devices $unit] drain gate
        lappend stripes $drain $source
        lappend gates $gate $gate
    }
    lappend stripes $source
    lappend gates $source
    return [mos_group $model $w $l [llength $gates] $stripes $gates $body]
}

# Build the table into rows of elements. A device whose row is a pattern name
# is drawn in that pattern's matched rows, which start at the pattern's row.
# Capacitors that follow one another in a row become one element.
# outboard maps a device to the net and side of its outboard riser.
proc elements {table memory {patterns {}} {outboard {}}} {
    global capacitor_gap
    set rows [dict create]
    set last_capacitor [dict create]
    set matched [dict create]
    foreach line [split [string trim $table] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign $line name model W L nf d g s b row
        if {$model eq "mim"} {
            # top plate in the drain column, bottom plate in the gate column
            set capacitor [mim $W $L $d $g]
            if {[dict exists $last_capacitor $row]} {
                lassign [dict get $last_capacitor $row] last_width last_x
                set capacitor_x [expr {$last_x + ([u $last_width] + [u $W]) / 2 + $capacitor_gap}]
                set row_elements [dict get $rows $row]
                set pair [stack [list [lindex $row_elements end] [shift $capacitor $capacitor_x 0]]]
                dict set rows $row [lreplace $row_elements end end $pair]
            } else {
                set capacitor_x 0
                dict lappend rows $row $capacitor
            }
            dict set last_capacitor $row [list $W $capacitor_x]
            continue
        }
        dict unset last_capacitor $row
        if {[dict exists $patterns $row]} {
            dict set matched $row $name [list $model $W $L $nf $d $g $s $b]
        } elseif {$name in $memory} {
            dict lappend rows $row [memory_device $model $W $L $nf $d $g $s $b]
        } else {
            set net [expr {[dict exists $outboard $name] ? [dict get $outboard $name] : {}}]
            dict lappend rows $row [device $model $W $L $nf $d $g $s $b $net]
        }
    }

    # check that each pattern holds every finger of its devices
    dict for {pattern members} $matched {
        lassign [dict get $patterns $pattern] start pattern_rows
        set devices [dict create]
        set units [concat {*}$pattern_rows]
        dict for {name line} $members {
            lassign $line model W L nf d g s b
            set count [llength [lsearch -all -exact $units $name]]
            if {2 * $count != $nf} {
                error "$pattern: $name has $nf fingers but $count two-finger units"
            }
            dict set devices $name [list $d $g]
            set shape [list $model [expr {double($W) / $nf}] $L $s $b]
            if {[info exists first] && $shape ne $first} {
                error "$pattern: $name differs from the other devices in finger, source or body"
            }
            set first $shape
        }
        lassign $first model w l source body
        unset first
        set index $start
        foreach units $pattern_rows {
            dict lappend rows $index [matched_row $model $w $l $units $devices $source $body]
            incr index
        }
    }

    set result {}
    foreach row [lsort -integer [dict keys $rows]] {
        lappend result [dict get $rows $row]
    }
    return $result
}

# camber_copier
# Each line is one device of cells/camber_copier.spice: edit its size here and
# rerun make layout. Rows are placed bottom up, devices left to right: the NMOS
# booster, the NMOS side, the switch drivers, the PMOS side, the PMOS booster.
# The two sample switches of each gate sit either side of its cascode, with
# their risers of the middle node (MN, MP) turned toward it, and the series
# switch from X sits between them and the cascode, its X riser beside the
# cascode's, so that no X riser stands beside a gate riser. The extra memory
# capacitor of each side sits beside the memory capacitor, with its two
# switches to its right.
set copier_table {
    # name  model    W     L     nf  drain  gate  source body  row
    XMN     nfet     20    1     4   DN     GN    VSSA   VSSA   2
    XCN     mim      19    19    -   GN     VSSA  -      -      2
    XCNW    mim      23    23    -   CNW    VSSA  -      -      2
    XWNN    nfet     0.84  0.15  1   GN     WON   CNW    VSSA   2
    XWNP    pfet_lvt 0.84  0.35  1   GN     WOFF  CNW    VDDA   2
    XSNN    nfet     0.84  0.15  1   MN     SON   GN     VSSA   2
    XSNX    nfet     1.68  0.15  1   X      SLATE MN     VSSA   2
    XMNC    nfet     10    0.5   2   X      BNC   DN     VSSA   2
    XSNP    pfet_lvt 0.84  0.35  1   MN     SOFF  GN     VDDA   2
    XDNN    nfet     0.42  0.15  1   GN     SDN   GN     VSSA   2
    XDNP    pfet_lvt 0.42  0.35  1   GN     SON   GN     VDDA   2
    XMP     pfet_lvt 40    1     8   DP     GP    VCOP   VWELL  4
    XCP     mim      19    19    -   GP     VCOP  -      -      4
    XCPW    mim      23    23    -   CPW    VCOP  -      -      4
    XWPN    nfet     0.84  0.15  1   GP     WON   CPW    VSSA   4
    XWPP    pfet_lvt 0.84  0.35  1   GP     WOFF  CPW    VDDA   4
    XSPN    nfet     0.84  0.15  1   MP     SON   GP     VSSA   4
    XSPX    nfet     1.68  0.15  1   X      SLATE MP     VSSA   4
    XMPC    pfet_lvt 64    0.5   8   X      BPC   DP     VDDA   4
    XSPP    pfet_lvt 0.84  0.35  1   MP     SOFF  GP     VDDA   4
    XDPN    nfet     0.42  0.15  1   GP     SDN   GP     VSSA   4
    XDPP    pfet_lvt 0.42  0.35  1   GP     SON   GP     VDDA   4
    XW1P    pfet     0.84  0.15  1   WOFF   W     VDDA   VDDA   3
    XW1N    nfet     0.42  0.15  1   WOFF   W     VSSA   VSSA   3
    XW2P    pfet     0.84  0.15  1   WON    WOFF  VDDA   VDDA   3
    XW2N    nfet     0.42  0.15  1   WON    WOFF  VSSA   VSSA   3
    XD1P    pfet     0.84  0.15  1   SOFF   S     VDDA   VDDA   3
    XD1N    nfet     0.42  0.15  1   SOFF   S     VSSA   VSSA   3
    XD2P    pfet     0.84  0.15  1   SON    SOFF  VDDA   VDDA   3
    XD2N    nfet     0.42  0.15  1   SON    SOFF  VSSA   VSSA   3
    XD3P    pfet     0.84  0.15  1   SDN    SON   VDDA   VDDA   3
    XD3N    nfet     0.42  0.15  1   SDN    SON   VSSA   VSSA   3
    XD4P    pfet     0.84  0.15  1   SLATE  SDN   VDDA   VDDA   3
    XD4N    nfet     0.42  0.15  1   SLATE  SDN   VSSA   VSSA   3
    XBNT    pfet     4     2     1   NT     BP    VDDA   VDDA   1
    XBNA    pfet_lvt 4     0.5   1   NA     VBN   NT     VDDA   1
    XBNB    pfet_lvt 4     0.5   1   NB     DN    NT     VDDA   1
    XBNDA   nfet     1     1     1   NA     NA    VSSA   VSSA   1
    XBNDB   nfet     1     1     1   NB     NB    VSSA   VSSA   1
    XBNOA   nfet     1     1     1   BNC    NA    VSSA   VSSA   1
    XBNOB   nfet     1     1     1   NM     NB    VSSA   VSSA   1
    XBNPD   pfet     1     1     1   NM     NM    VDDA   VDDA   1
    XBNPO   pfet     1     1     1   BNC    NM    VDDA   VDDA   1
    XBNC    mim      5     5     -   BNC    VSSA  -      -      1
    XBPT    nfet     2     2     1   PT     BN    VSSA   VSSA   5
    XBPA    nfet     4     0.5   1   PA     VBP   PT     VSSA   5
    XBPB    nfet     4     0.5   1   PB     DP    PT     VSSA   5
    XBPDA   pfet_lvt 1     1     1   PA     PA    VDDA   VDDA   5
    XBPDB   pfet_lvt 1     1     1   PB     PB    VDDA   VDDA   5
    XBPOA   pfet_lvt 1     1     1   BPC    PA    VDDA   VDDA   5
    XBPOB   pfet_lvt 1     1     1   PM     PB    VDDA   VDDA   5
    XBPND   nfet     1     1     1   PM     PM    VSSA   VSSA   5
    XBPNO   nfet     1     1     1   BPC    PM    VSSA   VSSA   5
    XBPC    mim      5     5     -   BPC    VSSA  -      -      5
}

proc draw_copier {} {
    global copier_table
    build camber_copier [elements $copier_table {XMN XMP} {} {XSNN {MN right} XSNX {X right} XSNP {MN left} XSPN {MP right} XSPX {X right} XSPP {MP left}}] \
        {X S W VBN VBP VCOP VWELL BN BP VDDA VSSA} {GN VSSA GP VCOP} {X} {S SON SOFF SDN SLATE W WON WOFF}
}

# camber_reference
# Each line is one device of cells/camber_reference.spice. The mirror devices
# are drawn in the matched rows below, as two-finger units, so their finger
# counts must be even and their units must appear in the pattern. The PMOS
# mirror has 12 fingers of 6.25 um for 75 um, where the schematic says five,
# so that both devices split into whole units.
set reference_table {
    # name  model    W     L     nf  drain  gate   source body  row
    XMN1    nfet     150   20    10  NI     IREF   VSSA   VSSA  nmirror
    XMN2    nfet     150   20    10  NK     IREFN  VSSA   VSSA  nmirror
    XMN5    nfet     150   20    10  NL     IREFN  VSSA   VSSA  nmirror
    XMN3    nfet     200   2     10  IREF   VCN    NI     VSSA  6
    XMN4    nfet     200   2     10  KOUT   VCN    NK     VSSA  6
    XMN6    nfet     200   2     10  PGL    VCN    NL     VSSA  6
    XMP3    pfet_lvt 200   2     10  PG     VCP    NP     VDDA  6
    XMP4    pfet_lvt 200   2     10  SOUT   VCP    NS     VDDA  6
    XMP1    pfet_lvt 75    15    12  NP     PG     VDDA   VDDA  pmirror
    XMP2    pfet_lvt 75    15    12  NS     PG     VDDA   VDDA  pmirror
    XMNB    nfet     20    20    2   PBL    IREFN  VSSA   VSSA  12
    XMND    nfet     20    20    2   VCP    IREFN  VSSA   VSSA  12
    XMNC    nfet     20    2     2   VCN    VCN    NC     VSSA  12
    XMNC2   nfet     7     20    1   NC     VCN    VSSA   VSSA  12
    XMPASS  nfet     4     0.5   1   IREF   VDDA   IREFN  VSSA  12
    XMHOLD  nfet     4     0.5   1   IREF   PD     VCN    VSSA  12
    XMCUTL  nfet     4     0.5   1   PG     PDB    PGL    VSSA  12
    XMCUTB  nfet     1     1     1   PB     PDB    PBL    VSSA  12
    XMOFFC  nfet     1     1     1   VCP    PD     VSSA   VSSA  12
    XMINVN  nfet     0.42  0.15  1   PDB    PD     VSSA   VSSA  12
    XMPB    pfet_lvt 4     6     1   PB     PB     VDDA   VDDA  13
    XMPC    pfet_lvt 4     6     1   VCN    PB     VDDA   VDDA  13
    XMPD    pfet_lvt 20    2     2   VCP    VCP    NB     VDDA  13
    XMPD2   pfet_lvt 5     15    1   NB     VCP    NE     VDDA  13
    XMPE    pfet     4     0.5   1   NE     PD     VDDA   VDDA  13
    XMOFFP  pfet     1     1     1   PG     PDB    VDDA   VDDA  13
    XMOFFQ  pfet     1     1     1   PB     PDB    VDDA   VDDA  13
    XMINVP  pfet     0.42  0.15  1   PDB    PD     VDDA   VDDA  13
}

# Matched rows, each a list of two-finger units from left to right.
# Every device sits at the same mean column and row as the others.
set reference_patterns {
    nmirror {1 {
        {XMN1 XMN2 XMN5}
        {XMN2 XMN5 XMN1}
        {XMN5 XMN1 XMN2}
        {XMN1 XMN5 XMN2}
        {XMN2 XMN5 XMN1}
    }}
    pmirror {8 {
        {XMP1 XMP2 XMP1}
        {XMP2 XMP1 XMP2}
        {XMP2 XMP1 XMP2}
        {XMP1 XMP2 XMP1}
    }}
}

# Lines for one camber_switch, drawn flat with its own names for inner nets
proc switch_lines {name a b enable row} {
    return "
    ${name}_MD1P pfet     0.42 0.15 1 ${name}_ENB $enable      VDDA VDDA $row
    ${name}_MD1N nfet     0.42 0.15 1 ${name}_ENB $enable      VSSA VSSA $row
    ${name}_MD2P pfet     0.42 0.15 1 ${name}_ON  ${name}_ENB VDDA VDDA $row
    ${name}_MD2N nfet     0.42 0.15 1 ${name}_ON  ${name}_ENB VSSA VSSA $row
    ${name}_MN   nfet     4    0.15 1 $a          ${name}_ON  $b   VSSA $row
    ${name}_MP   pfet_lvt 4    0.35 1 $a          ${name}_ENB $b   VDDA $row
"
}
append reference_table [switch_lines XSNK KOUT X SNK 14]
append reference_table [switch_lines XSNKD KOUT DUMP SNKD 14]
append reference_table [switch_lines XSRC SOUT X SRC 14]
append reference_table [switch_lines XSRCD SOUT DUMP SRCD 14]

proc draw_reference {} {
    global reference_table reference_patterns
    build camber_reference [elements $reference_table {} $reference_patterns] \
        {X DUMP SRC SRCD SNK SNKD IREF IREFN PD VDDA VSSA}
}

# Leave Magic with an error status, so make stops, rather than at its prompt
if {[catch {draw_copier; draw_reference} message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
