namespace eval novum {
    # drawing values in um
    variable rules [dict create \
        via1 0.26 via1_end 0.03 \
        via2 0.28 via2_m2_end 0.05 via2_m3_grow 0.025 \
        via3 0.32 via3_m3_end 0.05 via3_m4_grow 0.005 \
        m2_width 0.26 m2_space 0.14 m4_width 0.40 m4_space 0.30 \
        track_width 0.34 track_pitch 0.64 track_overhang 0.30 track_length 1.00 \
        row_gap 0.60 well_gap 1.40 channel_gap 0.60 \
        mim_space 1.40 joiner_pitch 0.60 ring_margin 1.00 ring_width 0.17 ring_metal 0.23 ring_contact_end 0.40 \
        guard_margin 0.60 guard_edge 0.20]

    variable cell ""
    variable devices {}
    variable device [dict create]
    variable parsed [dict create]
    variable track [dict create]
    variable start 0
    variable pins {}
    variable guard {}
}

# a drawing value in internal units (0.005 um)
proc novum::size {name} {
    variable rules
    return [expr {round([dict get $rules $name] * 200)}]
}

proc novum::begin {name ports} {
    variable cell $name
    variable pins $ports
    variable devices {}
    variable device [dict create]
    variable track [dict create]
    variable guard {}
    file mkdir build/mag/$name build/gds
    units internal
    snap internal
    load $name -silent
    cellname filepath $name build/mag/$name
    box values 0 0 0 0
}

# generator options for each kind and row
proc novum::style {kind row} {
    switch $kind {
        nmos - pmos {
            if {$row eq "bottom"} {
                return {guard 1 topc 1 botc 0 viagr 100}
            }
            return {guard 1 topc 0 botc 1 viagr 100}
        }
        res {return {guard 1 viagr 100}}
        cap {return {}}
    }
    error "unknown device kind $kind"
}

proc novum::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# cell geometry

proc novum::read_mag {def} {
    variable cell
    variable parsed
    if {[dict exists $parsed $def]} {
        return [dict get $parsed $def]
    }
    cellname filepath $def build/mag/$cell
    writeall force $def
    set handle [open build/mag/$cell/$def.mag]
    set text [read $handle]
    close $handle

    set scale 2
    set layer ""
    set layers [dict create]
    foreach line [split $text \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {2 * $num / $den}]
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer in {checkpaint labels properties}} continue
            dict lappend layers $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    dict set parsed $def $layers
    return $layers
}

proc novum::bbox {rects} {
    set box [lindex $rects 0]
    foreach rect $rects {
        lassign $box x1 y1 x2 y2
        lassign $rect a1 b1 a2 b2
        set box [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] \
            [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
    }
    return $box
}

proc novum::root {parent k} {
    while {[lindex $parent $k] != $k} {set k [lindex $parent $k]}
    return $k
}

# merge touching rectangles of the given layers into shapes, each a bbox
proc novum::shapes {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    set count [llength $rects]
    set parent {}
    for {set k 0} {$k < $count} {incr k} {lappend parent $k}
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $rects $a] ax1 ay1 ax2 ay2
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            lassign [lindex $rects $b] bx1 by1 bx2 by2
            if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                lset parent [root $parent $b] [root $parent $a]
            }
        }
    }
    set members [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend members [root $parent $k] [lindex $rects $k]
    }
    set result {}
    dict for {key list} $members {lappend result [bbox $list]}
    return [lsort -integer -index 0 $result]
}

# routing pieces in cell coordinates

proc novum::via1 {x y} {
    set half [expr {[size via1] / 2}]
    set end [expr {$half + [size via1_end]}]
    return [list \
        [list metal1 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]] \
        [list metal2 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]] \
        [list via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

proc novum::via2 {x y} {
    set half [expr {[size via2] / 2}]
    set end [expr {$half + [size via2_m2_end]}]
    set grow [expr {$half + [size via2_m3_grow]}]
    return [list \
        [list metal2 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]] \
        [list metal3 [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]] \
        [list via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

proc novum::via3 {x y} {
    set half [expr {[size via3] / 2}]
    set end [expr {$half + [size via3_m3_end]}]
    set grow [expr {$half + [size via3_m4_grow]}]
    return [list \
        [list metal3 [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]] \
        [list metal4 [expr {$x - $grow}] [expr {$y - $grow}] [expr {$x + $grow}] [expr {$y + $grow}]] \
        [list via3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]]
}

proc novum::middle {shape} {
    lassign $shape x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Each terminal becomes a drop: a vertical wire on metal2 (metal4 for
# capacitors) from a point in the device to its net's track, plus the
# wiring that reaches that point.
proc novum::device {name kind row pins} {
    variable devices
    variable device
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "$name: the generator made no cell"
    }
    set layers [read_mag $def]
    set toward [expr {$row eq "bottom" ? 1 : -1}]
    set paint {}
    set drops {}
    set reserve {}

    switch $kind {
        nmos - pmos {
            set gate {}
            foreach type {nmos pmos nmoslvt pmoslvt} {
                if {[dict exists $layers $type]} {
                    lappend gate {*}[dict get $layers $type]
                }
            }
            lassign [bbox $gate] gx1 gy1 gx2 gy2
            set metal [shapes $layers {metal1 viali}]
            set body [lindex $metal end]
            set strips {}
            set near {}
            set far {}
            foreach shape [lrange $metal 0 end-1] {
                lassign $shape x1 y1 x2 y2
                if {$y2 < $gy1 || $y1 > $gy2} {
                    if {($y1 > $gy2) == ($toward > 0)} {
                        lappend near $shape
                    } else {
                        lappend far $shape
                    }
                } else {
                    lappend strips $shape
                }
            }

            # strips are wired to d and s in turn from the left
            set half [expr {[size via2] / 2}]
            set left [lindex [lindex $strips 0] 0]
            set index 0
            foreach strip $strips {
                lassign [middle $strip] x y
                set net [dict get $pins [expr {$index % 2 ? "s" : "d"}]]
                lappend paint {*}[via1 $x $y]
                lappend drops [list $net metal2 $x $y]
                set left [expr {min($left, $x - $half)}]
                incr index
            }

            # gate pads joined by bars to a column left of the strips
            set column [expr {$left - [size m2_space] - $half}]
            set column1 [expr {$column - [size via1] / 2}]
            set column2 [expr {$column + [size via1] / 2}]
            set bars {}
            foreach side [list $near $far] {
                if {$side eq {}} continue
                lassign [bbox $side] x1 y1 x2 y2
                lappend paint [list metal1 $column1 $y1 $x2 $y2]
                lappend bars [expr {($y1 + $y2) / 2}]
            }
            if {[llength $bars] == 2} {
                lassign [lsort -integer $bars] low high
                lappend paint [list metal1 $column1 $low $column2 $high]
            }
            set y [lindex $bars 0]
            lappend paint {*}[via1 $column $y]
            lappend drops [list [dict get $pins g] metal2 $column $y]

            # body tie on the guard ring's right side
            lassign $body x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {$toward > 0 ? $y2 - [size via1] : $y1 + [size via1]}]
            lappend paint {*}[via1 $x $y]
            lappend drops [list [dict get $pins b] metal2 $x $y]
        }
        res {
            set metal [shapes $layers {metal1 viali}]
            set body [lindex $metal end]
            set ends [lsort -integer -index 1 [lrange $metal 0 end-1]]
            if {[llength $ends] != 2} {
                error "$name: expected two resistor heads, found [llength $ends]"
            }
            set lower [lindex $ends 0]
            set upper [lindex $ends 1]
            if {$toward > 0} {
                set nearest $upper
                set farthest $lower
                set nearnet [dict get $pins r0]
                set farnet [dict get $pins r1]
            } else {
                set nearest $lower
                set farthest $upper
                set nearnet [dict get $pins r1]
                set farnet [dict get $pins r0]
            }
            set half [expr {[size via2] / 2}]
            lassign [middle $nearest] x y
            lappend paint {*}[via1 $x $y]
            lappend drops [list $nearnet metal2 $x $y]

            # far head reaches a column beside the near head
            set left [expr {min($x - $half, [lindex $farthest 0])}]
            set column [expr {$left - [size m2_space] - $half}]
            set column1 [expr {$column - [size via1] / 2}]
            lassign [middle $farthest] fx fy
            set end [expr {[size via1] / 2 + [size via1_end]}]
            lappend paint [list metal1 $column1 [expr {$fy - $end}] [lindex $farthest 2] [expr {$fy + $end}]]
            lappend paint {*}[via1 $column $fy]
            lappend drops [list $farnet metal2 $column $fy]

            lassign $body x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {$toward > 0 ? $y2 - [size via1] : $y1 + [size via1]}]
            lappend paint {*}[via1 $x $y]
            lappend drops [list [dict get $pins sub] metal2 $x $y]
        }
        cap {
            set plates [shapes $layers {metal4 via3 mimcapcontact}]
            if {[llength $plates] != 2} {
                error "$name: expected two capacitor plates, found [llength $plates]"
            }
            set areas {}
            foreach plate $plates {
                lassign $plate x1 y1 x2 y2
                lappend areas [expr {($x2 - $x1) * ($y2 - $y1)}]
            }
            set top [expr {[lindex $areas 0] > [lindex $areas 1] ? 0 : 1}]
            foreach plate $plates index {0 1} {
                lassign $plate x1 y1 x2 y2
                set x [lindex [middle $plate] 0]
                set y [expr {$toward > 0 ? $y2 : $y1}]
                set net [dict get $pins [expr {$index == $top ? "c0" : "c1"}]]
                lappend drops [list $net metal4 $x $y]
            }

            # unrelated metal3 must keep clear of the MIM layer
            set clear [expr {[size mim_space] - [size row_gap]}]
            lassign [bbox [dict get $layers mimcap]] x1 y1 x2 y2
            lappend reserve [list [expr {$x1 - $clear}] [expr {$y1 - $clear}] \
                [expr {$x2 + $clear}] [expr {$y2 + $clear}]]
        }
        default {error "unknown device kind $kind"}
    }

    # footprint: the device's paint and its own wiring
    set rects {}
    dict for {layer list} $layers {lappend rects {*}$list}
    foreach item $paint {lappend rects [lrange $item 1 4]}
    lappend rects {*}$reserve
    foreach drop $drops {
        lassign $drop net layer x y
        set half [expr {$layer eq "metal4" ? [size m4_width] / 2 : [size via2] / 2}]
        lappend rects [list [expr {$x - $half}] $y [expr {$x + $half}] $y]
    }
    lappend devices $name
    dict set device $name [dict create kind $kind row $row def $def \
        cellbox [bbox [concat {*}[dict values $layers]]] \
        footprint [bbox $rects] paint $paint drops $drops]
}

# bottom-up order of nets under the constraints in below; returns the order and the nets left on cycles
proc novum::order {nets below} {
    set placed {}
    set left $nets
    while {[llength $left]} {
        set ready ""
        foreach net $left {
            set ready $net
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] {
                    if {$other in $left} {
                        set ready ""
                        break
                    }
                }
            }
            if {$ready ne ""} break
        }
        if {$ready eq ""} {
            return [list $placed $left]
        }
        lappend placed $ready
        set left [lsearch -all -inline -exact -not $left $ready]
    }
    return [list $placed {}]
}

# Tracks are shared by both rows. A top drop that overlaps a bottom drop of another
# net needs its track above that net's track. A net caught in a cycle of such
# constraints gets a track of its own below everything for the bottom row, one
# above everything for the top row, and a joiner between them left of the rows.
proc novum::tracks {nets drops} {
    set below [dict create]
    foreach top $drops {
        lassign $top row net layer x
        if {$row ne "top"} continue
        foreach bottom $drops {
            lassign $bottom other_row other_net other_layer other_x
            if {$other_row ne "bottom" || $other_net eq $net || $other_layer ne $layer} continue
            set limit [expr {$layer eq "metal2" ? [size via2] + [size m2_space] : [size m4_width] + [size m4_space]}]
            if {abs($x - $other_x) < $limit} {
                dict lappend below $net $other_net
            }
        }
    }

    set split {}
    set middle $nets
    while 1 {
        lassign [order $middle $below] placed left
        if {$left eq {}} break
        set worst ""
        set most -1
        foreach net $left {
            set count 0
            foreach other $left {
                if {[dict exists $below $net] && $other in [dict get $below $net]} {incr count}
                if {[dict exists $below $other] && $net in [dict get $below $other]} {incr count}
            }
            if {$count > $most} {
                set worst $net
                set most $count
            }
        }
        lappend split $worst
        set middle [lsearch -all -inline -exact -not $middle $worst]
    }

    set rows [dict create]
    foreach drop $drops {
        lassign $drop row net
        dict set rows $net $row 1
    }
    set list {}
    foreach net $split {
        if {[dict exists $rows $net bottom]} {lappend list $net/bottom}
    }
    lappend list {*}$placed
    foreach net $split {
        if {[dict exists $rows $net top]} {lappend list $net/top}
    }
    return [list $list $split]
}

# the two devices of an NMOS pair share a p+ guard ring of their own, tied to net
proc novum::guard {first second net} {
    variable devices
    variable device
    variable guard
    foreach name [list $first $second] {
        if {$name ni $devices} {
            error "guard: $name is not a device of the cell"
        }
        if {[dict get $device $name kind] ne "nmos"} {
            error "guard: $name is not an NMOS device"
        }
    }
    if {[lsearch -exact $devices $second] != [lsearch -exact $devices $first] + 1} {
        error "guard: $second must follow $first"
    }
    set guard [list $first $second $net]
}

# placement of both rows, drops, tracks and joiners
proc novum::route {} {
    variable cell
    variable pins
    variable devices
    variable device
    variable track
    variable start
    variable guard

    # x placement of each row, from zero for now
    lassign $guard first second
    set room [expr {[size guard_margin] + [size guard_edge]}]
    set offset [dict create]
    set drops {}
    foreach row {bottom top} {
        set x 0
        set previous ""
        foreach name $devices {
            set item [dict get $device $name]
            if {[dict get $item row] ne $row} continue
            lassign [dict get $item footprint] fx1 fy1 fx2 fy2
            if {$previous ne ""} {
                set gap [expr {"pmos" in [list $previous [dict get $item kind]] ? [size well_gap] : [size row_gap]}]
                set x [expr {$x + $gap}]
            }
            if {$name eq $first} {
                set x [expr {$x + $room}]
            }
            set dx [expr {$x - $fx1}]
            dict set offset $name $dx
            foreach drop [dict get $item drops] {
                lassign $drop net layer px py
                lappend drops [list $row $net $layer [expr {$px + $dx}] $py $name]
            }
            set x [expr {$fx2 + $dx}]
            if {$name eq $second} {
                set x [expr {$x + $room}]
            }
            set previous [dict get $item kind]
        }
    }

    # the guard ring's centre line around both footprints of the pair, and its tie at the top left corner
    if {$guard ne {}} {
        set depth 0
        foreach name [list $first $second] {
            lassign [dict get $device $name footprint] fx1 fy1 fx2 fy2
            set depth [expr {max($depth, $fy2 - $fy1)}]
        }
        set margin [size guard_margin]
        lassign [dict get $device $first footprint] fx1
        lassign [dict get $device $second footprint] - - fx2
        set ring [list [expr {$fx1 + [dict get $offset $first] - $margin}] [expr {-$depth - $margin}] \
            [expr {$fx2 + [dict get $offset $second] + $margin}] $margin]
        lappend drops [list bottom [lindex $guard 2] metal2 [lindex $ring 0] $margin guard]
    }

    set nets $pins
    foreach drop $drops {
        set net [lindex $drop 1]
        if {$net ni $nets} {lappend nets $net}
    }
    lassign [tracks $nets $drops] list split
    puts "novum: $cell has [llength $list] tracks, nets on two tracks: [join $split]"

    set joined {}
    foreach net $split {
        if {"$net/bottom" in $list && "$net/top" in $list} {lappend joined $net}
    }
    set start [expr {[llength $joined] * [size joiner_pitch] + [size row_gap]}]

    # track heights; the bottom row hangs below y = 0, the top row sits above the channel
    set pitch [size track_pitch]
    set base [expr {[size channel_gap] + $pitch / 2}]
    set height [dict create]
    foreach key $list k [lsearch -all $list *] {
        dict set height $key [expr {$base + $k * $pitch}]
    }
    set ceiling [expr {$base + ([llength $list] - 1) * $pitch + $pitch / 2 + [size channel_gap]}]

    set reach [dict create]
    foreach name $devices {
        set item [dict get $device $name]
        set row [dict get $item row]
        lassign [dict get $item footprint] fx1 fy1 fx2 fy2
        set dx [expr {[dict get $offset $name] + $start}]
        set dy [expr {$row eq "bottom" ? -$fy2 : $ceiling - $fy1}]
        lassign [dict get $item cellbox] cx1 cy1
        select cell $name
        move to [expr {$cx1 + $dx}]i [expr {$cy1 + $dy}]i
        select clear

        foreach piece [dict get $item paint] {
            lassign $piece layer x1 y1 x2 y2
            paint_box $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        }
        foreach drop [dict get $item drops] {
            lassign $drop net layer px py
            set px [expr {$px + $dx}]
            set py [expr {$py + $dy}]
            set key [expr {$net in $split ? "$net/$row" : $net}]
            set ty [dict get $height $key]
            if {$layer eq "metal2"} {
                set half [expr {[size m2_width] / 2}]
                set via [via2 $px $ty]
            } else {
                set half [expr {[size m4_width] / 2}]
                set via [via3 $px $ty]
            }
            paint_box $layer [expr {$px - $half}] $py [expr {$px + $half}] $ty
            foreach piece $via {paint_box {*}$piece}
            dict lappend reach $key $px
        }
    }

    if {$guard ne {}} {
        lassign $ring rx1 ry1 rx2 ry2
        set rx1 [expr {$rx1 + $start}]
        set rx2 [expr {$rx2 + $start}]
        tap_ring $rx1 $ry1 $rx2 $ry2
        set net [lindex $guard 2]
        set key [expr {$net in $split ? "$net/bottom" : $net}]
        set ty [dict get $height $key]
        set half [expr {[size m2_width] / 2}]
        paint_box metal2 [expr {$rx1 - $half}] $ry2 [expr {$rx1 + $half}] $ty
        foreach piece [concat [via1 $rx1 $ry2] [via2 $rx1 $ty]] {paint_box {*}$piece}
        dict lappend reach $key $rx1
    }

    # joiners left of the rows
    foreach net $joined k [lsearch -all $joined *] {
        set x [expr {[size row_gap] + $k * [size joiner_pitch]}]
        set y1 [dict get $height $net/bottom]
        set y2 [dict get $height $net/top]
        set half [expr {[size m2_width] / 2}]
        paint_box metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        foreach y [list $y1 $y2] {
            foreach piece [via2 $x $y] {paint_box {*}$piece}
        }
        dict lappend reach $net/bottom $x
        dict lappend reach $net/top $x
    }

    set overhang [size track_overhang]
    set width [expr {[size track_width] / 2}]
    set track [dict create]
    foreach key $list {
        set y [dict get $height $key]
        set xs [expr {[dict exists $reach $key] ? [lsort -integer [dict get $reach $key]] : $start}]
        set x1 [expr {[lindex $xs 0] - $overhang}]
        set x2 [expr {max([lindex $xs end] + $overhang, $x1 + [size track_length])}]
        paint_box metal3 $x1 [expr {$y - $width}] $x2 [expr {$y + $width}]
        dict set track $key [list $y $x1 $x2]
    }
}

# the track that a label or the ring's tie goes to
proc novum::track_of {net} {
    variable track
    variable start
    foreach key [list $net $net/bottom $net/top] {
        if {[dict exists $track $key]} {
            return [dict get $track $key]
        }
    }
    error "net $net has no track"
}

# closed p+ tap ring on li and metal1 with its centre line on the given box
proc novum::tap_ring {rx1 ry1 rx2 ry2} {
    box values $rx1 $ry1 $rx2 $ry2
    sky130::guard_ring_draw psc psd
    set half [expr {[size ring_width] / 2}]
    set inset [size ring_contact_end]
    foreach {x1 y1 x2 y2} [list \
            $rx1 [expr {$ry1 + $inset}] $rx1 [expr {$ry2 - $inset}] \
            $rx2 [expr {$ry1 + $inset}] $rx2 [expr {$ry2 - $inset}] \
            [expr {$rx1 + $inset}] $ry1 [expr {$rx2 - $inset}] $ry1 \
            [expr {$rx1 + $inset}] $ry2 [expr {$rx2 - $inset}] $ry2] {
        paint_box mcon [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    set metal [expr {[size ring_metal] / 2}]
    paint_box metal1 [expr {$rx1 - $metal}] [expr {$ry1 - $metal}] [expr {$rx1 + $metal}] [expr {$ry2 + $metal}]
    paint_box metal1 [expr {$rx2 - $metal}] [expr {$ry1 - $metal}] [expr {$rx2 + $metal}] [expr {$ry2 + $metal}]
    paint_box metal1 [expr {$rx1 - $metal}] [expr {$ry1 - $metal}] [expr {$rx2 + $metal}] [expr {$ry1 + $metal}]
    paint_box metal1 [expr {$rx1 - $metal}] [expr {$ry2 - $metal}] [expr {$rx2 + $metal}] [expr {$ry2 + $metal}]
}

# substrate ring around everything drawn so far
proc novum::ring {net} {
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set margin [size ring_margin]
    set rx1 [expr {$bx1 - $margin}]
    set ry1 [expr {$by1 - $margin}]
    set rx2 [expr {$bx2 + $margin}]
    set ry2 [expr {$by2 + $margin}]
    tap_ring $rx1 $ry1 $rx2 $ry2

    # the net's track runs on to the ring's left side
    lassign [track_of $net] y x1
    set width [expr {[size track_width] / 2}]
    paint_box metal3 [expr {$rx1 - [size track_overhang]}] [expr {$y - $width}] $x1 [expr {$y + $width}]
    foreach piece [concat [via1 $rx1 $y] [via2 $rx1 $y]] {paint_box {*}$piece}
}

# ports in the cell's order on their tracks, probes as plain labels
proc novum::ports {ports {probes {}}} {
    variable start
    set index 0
    foreach net [concat $ports $probes] {
        lassign [track_of $net] y x1 x2
        set x [expr {(max($x1, $start) + $x2) / 2}]
        box values [expr {$x - 10}] [expr {$y - 10}] [expr {$x + 10}] [expr {$y + 10}]
        label $net c metal3
        if {$net in $ports} {
            port make [incr index]
        }
    }
    select clear
}

proc novum::write {} {
    variable cell
    box values 0 0 0 0
    writeall force $cell
    gds write build/gds/$cell.gds
}
