set root [file dirname [file dirname [file normalize [info script]]]]
set gap 0.6
set pitch 0.42
set devices {}
set cells {}
set rows {}
set generated 0

proc fail {message} {error $message}

proc rounded {value} {expr {round($value / 0.005) * 0.005}}

proc um {value} {format %.3fum [rounded $value]}

proc number {text} {
    if {![regexp {^([-+0-9.e]+)([fpnum]?)$} $text -> value unit] || ![string is double $value]} {
        fail "cannot read the value '$text'"
    }
    expr {$value * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3} $unit]}
}

# netlist

proc read_netlist {path top} {
    global devices ports
    if {[catch {open $path} handle]} {fail "cannot open $path"}
    set text [string tolower [regsub -all {\n\+} [read $handle] " "]]
    close $handle
    set subckts {}
    set items {}
    set current ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $nodes 0]
                dict set subckts $current [lrange $nodes 1 end]
                dict set items $current {}
            }
            .ends {set current ""}
            x* {
                if {$current eq ""} continue
                set params [split [join [lsearch -all -inline [lrange $words 1 end] *=*]] " ="]
                dict lappend items $current [list [string range [lindex $words 0] 1 end] \
                    [lrange $nodes 0 end-1] [lindex $nodes end] $params]
            }
        }
    }
    if {![dict exists $subckts $top]} {fail "no subcircuit $top in $path"}
    set ports [dict get $subckts $top]
    flatten_netlist $subckts $items $top "" {}
    if {[dict size $devices] == 0} {fail "$top in $path has no devices"}
}

# devices are named INSTANCE_DEVICE, inner nets INSTANCE_NET
proc flatten_netlist {subckts items name prefix map} {
    global devices
    foreach item [dict get $items $name] {
        lassign $item instance nets model params
        set full $prefix$instance
        set local [lmap net $nets {expr {[dict exists $map $net] ? [dict get $map $net] : "$prefix$net"}}]
        if {[dict exists $subckts $model]} {
            set inner [dict get $subckts $model]
            if {[llength $inner] != [llength $local]} {fail "$full has [llength $local] nets, $model has [llength $inner] ports"}
            set inner_map {}
            foreach port $inner net $local {dict set inner_map $port $net}
            flatten_netlist $subckts $items $model ${full}_ $inner_map
            continue
        }
        if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {fail "$full is a $model, which the drawing does not place"}
        if {[llength $local] != 4} {fail "$full has [llength $local] nets, not 4"}
        set device [dict create model $model ng 1 m 1]
        foreach key {d g s b} net $local {dict set device $key $net}
        foreach {key value} $params {
            if {$key in {w l}} {
                if {[catch {number $value} size]} {fail "$full: $key=$value must be a literal size"}
                dict set device $key [rounded [expr {$size * 1e6}]]
            } elseif {$key in {ng m}} {
                dict set device $key [expr {int([number $value])}]
            }
        }
        if {![dict exists $device w] || ![dict exists $device l]} {fail "$full has no w or l"}
        if {[dict get $device m] != 1} {fail "$full has m > 1, so repeat the instance instead"}
        dict set devices $full $device
    }
}

proc device {name {key ""}} {
    global devices
    if {![dict exists $devices $name]} {fail "the netlist has no device $name"}
    if {$key eq ""} {return [dict get $devices $name]}
    dict get $devices $name $key
}

# cells

proc new_cell {cell model w l gates columns members} {
    global cells
    if {[dict exists $cells $cell]} {fail "cell $cell is drawn twice"}
    dict set cells $cell [dict create model $model w $w l $l nf [llength $gates] \
        gates $gates columns $columns members $members]
    return $cell
}

proc cell {cell {key ""}} {
    global cells
    if {$key eq ""} {return [dict get $cells $cell]}
    dict get $cells $cell $key
}

proc unit_width {name} {rounded [expr {[device $name w] / [device $name ng]}]}

proc device_cell {name} {
    set ng [device $name ng]
    set columns {}
    for {set k 0} {$k <= $ng} {incr k} {lappend columns [device $name [expr {$k % 2 ? "s" : "d"}]]}
    new_cell $name [device $name model] [unit_width $name] [device $name l] \
        [lrepeat $ng [device $name g]] $columns [lrepeat $ng $name]
}

# unit fingers of several devices in one diffusion
proc finger_cell {cell fingers} {
    set real [lsearch -all -inline -not $fingers dummy]
    if {$real eq ""} {fail "$cell has no device fingers"}
    set first [lindex $real 0]
    foreach name $real {
        foreach key {model l} {
            if {[device $name $key] ne [device $first $key]} {fail "$cell: $name and $first differ in $key"}
        }
        if {[unit_width $name] != [unit_width $first]} {fail "$cell: $name and $first differ in finger width"}
    }
    foreach start {s d} {
        set columns [finger_columns $fingers $start]
        if {$columns ne ""} break
    }
    if {$columns eq ""} {fail "$cell: neighbouring fingers of $fingers cannot share their columns"}
    set k 0
    set gates [lmap name $fingers {
        set net [expr {$name eq "dummy" ? [lindex $columns $k] : [device $name g]}]
        incr k
        set net
    }]
    new_cell $cell [device $first model] [unit_width $first] [device $first l] $gates $columns $real
}

proc finger_columns {fingers start} {
    set columns [lrepeat [expr {[llength $fingers] + 1}] ""]
    set k 0
    foreach name $fingers {
        if {$name ne "dummy"} {
            set sides [expr {($k % 2 == 0) == ($start eq "s") ? {s d} : {d s}}]
            foreach column [list $k [expr {$k + 1}]] side $sides {
                set net [device $name $side]
                if {[lindex $columns $column] ni [list "" $net]} {return ""}
                lset columns $column $net
            }
        }
        incr k
    }
    # a dummy takes its neighbouring column's net on every terminal, so it is shorted
    set k 0
    foreach name $fingers {
        if {$name eq "dummy"} {
            set pair [lsearch -all -inline -not [lrange $columns $k [expr {$k + 1}]] ""]
            if {[llength [lsort -unique $pair]] != 1} {return ""}
            lset columns $k [lindex $pair 0]
            lset columns [expr {$k + 1}] [lindex $pair 0]
        }
        incr k
    }
    return $columns
}

proc label_box {label} {
    box values 0 0 0 0
    findlabel $label
    set bounds [box values]
    if {[lindex $bounds 0] == 0 && [lindex $bounds 1] == 0 && [lindex $bounds 2] == 0 && [lindex $bounds 3] == 0} {
        fail "the generator drew no label $label"
    }
    return $bounds
}

# kit generator, then the cell's columns and contacts
proc generate {cell} {
    global cells generated
    set entry [dict get $cells $cell]
    dict with entry {}
    foreach value [list $w $l] {
        if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {fail "$cell: $w by $l um is off the 5 nm grid"}
    }
    # the generator draws a finger under 0.3 um without contacts unless it is on a 10 nm grid
    if {$w < 0.3 && abs($w * 100 - round($w * 100)) > 1e-6} {fail "$cell: a finger under 0.3 um must be a multiple of 10 nm"}
    # each at its own place, because magic places no cell on an exact copy of itself
    set x [um [expr {-100.0 * ([incr generated] + 1)}]]
    box values $x -100um $x -100um
    set top [expr {$model eq "sg13_lv_nmos"}]
    magic::gencell sg13g2::$model $cell w $w l $l nf $nf \
        topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0 guard 0 doports 1
    if {$nf == 1} {
        set x0 [lindex [label_box $cell/D] 0]
        set step [expr {[lindex [label_box $cell/S] 0] - $x0}]
        set gate [label_box $cell/G]
        set last $gate
    } else {
        set x0 [lindex [label_box $cell/D0] 0]
        set gate [label_box $cell/G0]
        set step [expr {[lindex [label_box $cell/G1] 0] - [lindex $gate 0]}]
        set last [label_box $cell/G[expr {$nf - 1}]]
    }
    set step [rounded $step]
    if {abs([lindex $gate 0] - $x0 - $step / 2.0) > 0.001 || abs([lindex $last 0] - $x0 - ($nf - 0.5) * $step) > 0.001} {
        fail "$cell: the generator's gates are not evenly spaced"
    }
    dict set cells $cell [dict merge [dict get $cells $cell] [dict create x0 $x0 step $step \
        y_middle [lindex [label_box $cell/[expr {$nf == 1 ? "D" : "D0"}]] 1] y_gate [lindex $gate 1] width [expr {$nf * $step}]]]
}

# rows

proc new_row {row kind} {
    global rows
    dict set rows $row [dict create sign [expr {$kind eq "n" ? 1 : -1}] model sg13_lv_${kind}mos \
        supply [expr {$kind eq "n" ? "vss" : "vdd"}] cells {}]
}

proc row {row key} {
    global rows
    dict get $rows $row $key
}

proc width {names} {
    global gap
    set total [expr {$gap * max([llength $names] - 1, 0)}]
    foreach cell $names {set total [expr {$total + [cell $cell width]}]}
    return $total
}

# left to right from x, returns the last column
proc put {row names x} {
    global rows cells gap
    set x [rounded $x]
    set last $x
    foreach cell $names {
        if {[dict exists $cells $cell row]} {fail "cell $cell is placed twice"}
        if {[cell $cell model] ne [row $row model]} {fail "$cell is a [cell $cell model] in row $row"}
        dict set cells $cell row $row
        dict set cells $cell x $x
        dict set rows $row cells [linsert [row $row cells] end $cell]
        set last [expr {$x + [cell $cell width]}]
        set x [rounded [expr {$last + $gap}]]
    }
    return $last
}

proc put_centred {row names x} {put $row $names [expr {$x - [width $names] / 2.0}]}

proc put_before {row names x} {put $row $names [expr {$x - [width $names]}]}

proc column_x {cell k} {expr {[cell $cell x] + $k * [cell $cell step]}}

proc gate_x {cell k} {expr {[cell $cell x] + ($k + 0.5) * [cell $cell step]}}

# painting

proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y half_w half_h} {
    paint_box $layer [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# metal3 runs along x and the other metals along y, so the enclosures differ
proc via {kind x y} {
    centred $kind $x $y 0.1 0.1
    switch $kind {
        via1 {centred m1 $x $y 0.15 0.105; centred m2 $x $y 0.1 0.145}
        via2 {centred m2 $x $y 0.1 0.145; centred m3 $x $y 0.145 0.1}
        via3 {centred m3 $x $y 0.145 0.1; centred m4 $x $y 0.1 0.145}
    }
}

proc count {lists key} {
    expr {[dict exists $lists $key] ? [llength [dict get $lists $key]] : 0}
}

proc extreme {which values} {tcl::mathfunc::$which {*}$values}

proc free {extents low high} {
    foreach extent $extents {
        lassign $extent other_low other_high
        if {$low < $other_high + 0.6 && $high > $other_low - 0.6} {return 0}
    }
    return 1
}

# every pin has a metal2 stub to its net's metal3 track in the channel beside
# the row, and a net on several tracks joins them with a metal4 spine
proc draw {middle_x pairs spaced} {
    global rows pitch ports

    # pins relative to their row, channels bottom to top
    set pins {}
    set rails {}
    set parts {}
    set right_ends {}
    dict for {row info} $rows {
        dict with info {}
        lappend parts {*}[expr {$sign > 0 ? "$row.s $row.g" : "$row.g $row.s"}]
        foreach cell $cells {
            set entry [cell $cell]
            foreach name [dict get $entry members] {
                if {[device $name b] ne $supply} {fail "$name has its bulk on [device $name b], not on $supply"}
            }
            lappend right_ends [expr {[dict get $entry x] + [dict get $entry width]}]
            # gate via 0.08 um beyond the contact's middle, away from the diffusion
            set half [expr {$sign * [dict get $entry w] / 2.0}]
            set gate_y [expr {[dict get $entry y_gate] - [dict get $entry y_middle] + $half + $sign * 0.08}]
            set k 0
            foreach net [dict get $entry gates] {
                lappend pins [list $row.g $net [gate_x $cell $k] $gate_y $half]
                incr k
            }
            set k 0
            foreach net [dict get $entry columns] {
                if {$net eq $supply} {
                    lappend rails [list $row $cell [column_x $cell $k]]
                } else {
                    lappend pins [list $row.s $net [column_x $cell $k] [expr {-0.4 * $sign}] $half]
                }
                incr k
            }
        }
    }
    set xs {}
    set reach {}
    foreach pin $pins {
        lassign $pin part net x
        dict lappend xs $part.$net $x
        dict lappend reach $net [lsearch $parts $part]
    }
    dict for {net indices} $reach {dict set reach $net [lsort -integer -unique $indices]}

    # spines: supplies right of every row, pairs mirrored about the middle, the
    # other nets in the free place nearest the middle of their pins
    set x_high [extreme max $right_ends]
    set spines [dict create vss [rounded [expr {$x_high + 1.0}]] vdd [rounded [expr {$x_high + 1.0 + $pitch}]]]
    set k 0
    foreach pair $pairs {
        lassign $pair a b
        if {[count $reach $a] > 1 && [count $reach $b] > 1} {
            dict set spines $a [rounded [expr {$middle_x - ($k + 0.5) * 2 * $pitch}]]
            dict set spines $b [rounded [expr {$middle_x + ($k + 0.5) * 2 * $pitch}]]
            incr k
        }
    }
    foreach net [lsort [dict keys $reach]] {
        if {[dict exists $spines $net] || [count $reach $net] < 2} continue
        set pin_xs [concat {*}[dict values [dict filter $xs key *.$net]]]
        set centre [expr {[tcl::mathop::+ {*}$pin_xs] / [llength $pin_xs]}]
        set low [lindex [dict get $reach $net] 0]
        set high [lindex [dict get $reach $net] end]
        for {set step 0} {1} {incr step} {
            set x [rounded [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $pitch}]]
            set free 1
            dict for {other other_x} $spines {
                set indices [expr {$other in {vss vdd} ? {0 1000} : [dict get $reach $other]}]
                if {abs($other_x - $x) < 2 * $pitch - 0.001 && [lindex $indices 0] <= $high && [lindex $indices end] >= $low} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        dict set spines $net $x
    }

    # track spans, mirrored for a pair
    set span {}
    dict for {key pin_xs} $xs {
        lassign [split $key .] row side net
        set ends [concat $pin_xs [expr {[dict exists $spines $net] ? [dict get $spines $net] : {}}]]
        set low [extreme min $ends]
        dict set span $row.$side $net [list $low [expr {max([extreme max $ends], $low + 0.6)}]]
    }
    dict for {part nets} $span {
        foreach pair $pairs {
            lassign $pair a b
            if {[dict exists $nets $a] && [dict exists $nets $b]} {
                lassign [dict get $nets $a] low high
                lassign [dict get $nets $b] other_low other_high
                set low [expr {min($low, 2 * $middle_x - $other_high)}]
                set high [expr {max($high, 2 * $middle_x - $other_low)}]
                dict set span $part $a [list $low $high]
                dict set span $part $b [list [expr {2 * $middle_x - $high}] [expr {2 * $middle_x - $low}]]
            }
        }
    }

    # track slots: pairs next to the row, each beside its partner, then the
    # others in the lowest slot free over their span. a spaced pair keeps an
    # empty slot on both sides of each of its tracks. each pair starts on the
    # side where the one before ended, so that no output runs beside the other
    # side's input, which would be positive feedback
    set slots {}
    set sizes [dict create {*}[concat {*}[lmap part $parts {list $part 0}]]]
    dict for {part nets} $span {
        set busy {}
        set last 0
        set spacing 0
        foreach pair $pairs {
            set space [expr {$pair in $spaced}]
            foreach net [expr {$last ? [lreverse $pair] : $pair}] {
                if {![dict exists $nets $net]} continue
                set extent [dict get $nets $net]
                if {$space && $spacing} {
                    lset busy end [linsert [lindex $busy end] end $extent]
                } elseif {$space} {
                    lappend busy [list $extent]
                }
                dict set slots $part.$net [llength $busy]
                lappend busy [list $extent]
                if {$space} {lappend busy [list $extent]}
                set last [lsearch $pair $net]
                set spacing $space
            }
        }
        foreach item [lsort -real -index 1 [lmap {net extent} $nets {list $net {*}$extent}]] {
            lassign $item net low high
            if {[dict exists $slots $part.$net]} continue
            for {set k 0} {$k < [llength $busy] && ![free [lindex $busy $k] $low $high]} {incr k} {}
            dict set slots $part.$net $k
            if {$k == [llength $busy]} {lappend busy {}}
            lset busy $k [linsert [lindex $busy $k] end [list $low $high]]
        }
        dict set sizes $part [llength $busy]
    }

    # rows stacked with 0.6 um between channels
    set top_y ""
    set tracks {}
    dict for {row info} $rows {
        set sign [dict get $info sign]
        lassign [expr {$sign > 0 ? {s g} : {g s}}] lower upper
        set gate_ys [lmap pin $pins {if {[lindex $pin 0] ne "$row.g"} continue; lindex $pin 3}]
        if {$gate_ys eq ""} {fail "row $row has no cells"}
        if {$sign > 0} {
            set lower_y -1.7
            set upper_y [expr {[extreme max $gate_ys] + 0.6}]
        } else {
            set lower_y [expr {[extreme min $gate_ys] - 0.6}]
            set upper_y 1.7
        }
        set y 0.0
        if {$top_y ne ""} {
            set y [rounded [expr {$top_y + 0.6 + max([dict get $sizes $row.$lower] - 1, 0) * $pitch - $lower_y}]]
        }
        dict set rows $row base $y
        set top_y [expr {$y + $upper_y + max([dict get $sizes $row.$upper] - 1, 0) * $pitch}]
        foreach side [list $lower $upper] start [list $lower_y $upper_y] direction {-1 1} {
            if {![dict exists $span $row.$side]} continue
            foreach net [dict keys [dict get $span $row.$side]] {
                dict set tracks $row.$side.$net [expr {$y + $start + $direction * [dict get $slots $row.$side.$net] * $pitch}]
            }
        }
    }

    # cells and ties
    dict for {row info} $rows {
        dict with info {}
        set ends {}
        foreach cell $cells {
            set entry [cell $cell]
            select cell $cell
            set bounds [box values]
            move to [um [expr {[lindex $bounds 0] + [dict get $entry x] - [dict get $entry x0]}]] \
                [um [expr {[lindex $bounds 1] + $base + $sign * [dict get $entry w] / 2.0 - [dict get $entry y_middle]}]]
            select clear
            lappend ends [dict get $entry x] [expr {[dict get $entry x] + [dict get $entry width]}]
        }
        set low [extreme min $ends]
        set high [extreme max $ends]
        set rail_y [expr {$base - $sign * 1.0}]
        dict set rows $row low $low
        dict set rows $row rail_y $rail_y
        if {$sign > 0} {
            lassign {psd psc} implant contact
        } else {
            lassign {nsd nsc} implant contact
            set deepest [extreme min [lmap cell $cells {expr {$base - [cell $cell w]}}]]
            paint_box nwell [expr {$low - 0.8}] [expr {min($deepest, $base) - 0.4}] [expr {$high + 0.8}] [expr {$rail_y + 0.6}]
        }
        paint_box $implant [expr {$low - 0.37}] [expr {$rail_y - 0.15}] [expr {$high + 0.37}] [expr {$rail_y + 0.15}]
        paint_box $contact [expr {$low - 0.3}] [expr {$rail_y - 0.08}] [expr {$high + 0.3}] [expr {$rail_y + 0.08}]
    }

    # pins and stubs
    foreach pin $pins {
        lassign $pin part net x y half
        set row [lindex [split $part .] 0]
        set sign [row $row sign]
        set base [row $row base]
        set y [expr {$base + $y}]
        if {[string match *.g $part]} {
            # the contact's metal1 grows away from the diffusion to take the via and meet the minimum area
            set contact [expr {$y - $sign * 0.08}]
            paint_box m1 [expr {$x - 0.15}] [expr {$contact - $sign * 0.08}] [expr {$x + 0.15}] [expr {$contact + $sign * 0.24}]
        } else {
            paint_box m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$base + $half}]
        }
        via via1 $x $y
        set track [dict get $tracks $part.$net]
        paint_box m2 [expr {$x - 0.1}] [expr {min($y, $track) - 0.145}] [expr {$x + 0.1}] [expr {max($y, $track) + 0.145}]
        via via2 $x $track
    }
    foreach rail $rails {
        lassign $rail row cell x
        paint_box m1 [expr {$x - 0.13}] [row $row rail_y] [expr {$x + 0.13}] [expr {[row $row base] + [row $row sign] * [cell $cell w] / 2.0}]
    }

    # tracks
    set heights {}
    dict for {part nets} $span {
        dict for {net extent} $nets {
            lassign $extent low high
            set y [dict get $tracks $part.$net]
            dict lappend heights $net $y
            paint_box m3 [expr {$low - 0.145}] [expr {$y - 0.1}] [expr {$high + 0.145}] [expr {$y + 0.1}]
            if {[dict exists $spines $net]} {via via3 [dict get $spines $net] $y}
        }
    }

    # rails and spines
    dict for {row info} $rows {
        dict with info {}
        set x [dict get $spines $supply]
        dict lappend heights $supply $rail_y
        paint_box m1 [expr {$low - 0.37}] [expr {$rail_y - 0.15}] [expr {$x + 0.3}] [expr {$rail_y + 0.15}]
        foreach layer {via1 m2 via2 m3 via3} half {0.1 0.19 0.1 0.19 0.1} {centred $layer $x $rail_y $half $half}
    }
    # a spine on one height is drawn 0.8 um long for the metal4 minimum area
    dict for {net x} $spines {
        set ys [dict get $heights $net]
        set low [expr {[extreme min $ys] - 0.19}]
        paint_box m4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {max([extreme max $ys] + 0.19, $low + 0.8)}]
    }

    # port labels
    set labels {}
    foreach port $ports {
        if {[dict exists $spines $port]} {
            lappend labels [list $port m4 [dict get $spines $port] [expr {[extreme max [dict get $heights $port]] + 0.15}]]
            continue
        }
        dict for {part nets} $span {
            if {[dict exists $nets $port]} {
                lappend labels [list $port m3 [expr {[lindex [dict get $nets $port] 0] - 0.12}] [dict get $tracks $part.$port]]
                break
            }
        }
        if {[lindex $labels end 0] ne $port} {fail "port $port reaches no device"}
    }
    return $labels
}

# in fingers a and ref fingers b in pairs, AABB
proc pairs_of {a na b nb} {
    set result {}
    while {$na > 0 || $nb > 0} {
        lappend result {*}[lrepeat [expr {min(2, $na)}] $a] {*}[lrepeat [expr {min(2, $nb)}] $b]
        set na [expr {max($na - 2, 0)}]
        set nb [expr {max($nb - 2, 0)}]
    }
    return $result
}

# halves of a matched pair, the right one mirrored
proc halves {a b} {
    set n [device $a ng]
    if {[device $b ng] != $n} {fail "$a and $b have different finger counts"}
    list [pairs_of $a [expr {($n + 1) / 2}] $b [expr {$n / 2}]] [lreverse [pairs_of $a [expr {$n / 2}] $b [expr {($n + 1) / 2}]]]
}

proc comparator {} {
    global root devices cells gap
    read_netlist $root/build/netlist/comparator.spice comparator
    load comparator_placed -silent

    set slices 0
    while {[dict exists $devices pair_s_in$slices]} {incr slices}

    # matched column
    set column {}
    for {set k [expr {$slices - 1}]} {$k >= 0} {incr k -1} {
        set left [lindex [halves pair_s_in$k pair_s_ref$k] 0]
        if {$k == $slices - 1} {set left [linsert $left 0 dummy]}
        lappend column [finger_cell col_s${k}_left $left] [device_cell pair_tn_in$k] [device_cell pair_k_in$k]
    }
    lassign [halves pair_m_in pair_m_ref] left right
    if {$slices == 0} {set left [linsert $left 0 dummy]; lappend right dummy}
    lappend column [finger_cell col_main [concat $left $right]]
    for {set k 0} {$k < $slices} {incr k} {
        set right [lindex [halves pair_s_in$k pair_s_ref$k] 1]
        if {$k == $slices - 1} {lappend right dummy}
        lappend column [device_cell pair_k_ref$k] [device_cell pair_tn_ref$k] [finger_cell col_s${k}_right $right]
    }

    # other rows, ref side mirrored, the sr latch's halves beside the strongarm
    set latch_n {sr_nb_q sr_na_q sr_nb2_s sr_nb1_s latch_n_in latch_a_in latch_m_tail
        latch_a_ref latch_n_ref sr_nb1_r sr_nb2_r sr_na_qn sr_nb_qn}
    set latch_p {sr_pb_q sr_pa_q sr_pb2_s sr_pb1_s latch_r_x_in latch_r_out_in latch_p_in
        latch_p_ref latch_r_out_ref latch_r_x_ref sr_pb1_r sr_pb2_r sr_pa_qn sr_pb_qn}
    set left_n {pair_mn_vin pair_mn_cal}
    set left_p {pair_mp_vin pair_mp_cal}
    set right_n {pair_dn_tap pair_mn_tap}
    set right_p {pair_dp_tap pair_mp_tap}
    for {set k [expr {$slices - 1}]} {$k >= 0} {incr k -1} {
        lappend left_n pair_i_in${k}n
        lappend left_p pair_i_in${k}p
        set right_n [linsert $right_n 0 pair_i_ref${k}n]
        set right_p [linsert $right_p 0 pair_i_ref${k}p]
    }
    set switches {}
    for {set k 0} {$k < $slices} {incr k} {
        lappend switches [list pair_tn_in$k pair_k_in$k pair_tp_in$k pair_kp_in$k] \
            [list pair_k_ref$k pair_tn_ref$k pair_kp_ref$k pair_tp_ref$k]
    }
    set loads {pair_l_in pair_l_ref}
    foreach name [concat $latch_n $latch_p $left_n $right_n $left_p $right_p $loads] {device_cell $name}
    foreach group $switches {foreach name [lrange $group 2 3] {device_cell $name}}

    # remaining devices at the row ends
    set members [concat {*}[lmap {cell entry} $cells {dict get $entry members}]]
    set rest_n {}
    set rest_p {}
    foreach name [dict keys $devices] {
        if {$name in $members} continue
        device_cell $name
        if {[device $name model] eq "sg13_lv_nmos"} {lappend rest_n $name} else {lappend rest_p $name}
    }

    foreach cell [dict keys $cells] {generate $cell}

    new_row latch_n n
    new_row latch_p p
    new_row column n
    new_row loads p
    set middle [rounded [expr {[put column $column 0] / 2.0}]]
    # each slice's pmos switches above its nmos switches
    foreach group $switches {
        lassign $group first second
        put_centred loads [lrange $group 2 3] [expr {([cell $first x] + [cell $second x] + [cell $second width]) / 2.0}]
    }
    put_centred loads $loads $middle
    foreach row {latch_n latch_p} centre [list $latch_n $latch_p] left [list $left_n $left_p] \
        right [list [concat $right_n $rest_n] [concat $right_p $rest_p]] {
        set end [put_centred $row $centre $middle]
        put_before $row $left [expr {2 * $middle - $end - $gap}]
        put $row $right [expr {$end + $gap}]
    }
    dict for {cell entry} $cells {
        if {![dict exists $entry row]} {fail "cell $cell is placed in no row"}
    }

    # mirrored net pairs, the sr latch's nodes nearest the middle and the
    # preamplifier's gates outermost, so that no net that switches with the
    # decision runs beside a gate: with the sr outputs beside the gates' spines
    # the drawn cut had 4.4 fF from q_n to the tap-side gate, and each change
    # of decision left its charge on the tap's slow rc. neighbours move the
    # same way as a decision resolves (q beside s_x, s_nb beside out), since
    # out_in beside s_x, its inverted copy, slowed the decision by 55 ps at
    # ss_1v08_125. the preamplifier's
    # outputs and gates are spaced because the kick of each decision decays on
    # them with their wiring capacitance and is still there at the next one,
    # which shows as hysteresis. the latch nodes and the sr outputs are spaced
    # because coupling between them slows regeneration
    set nets [lsort -unique [concat {*}[lmap {name device} $devices {dict values [dict filter $device key d g s]}]]]
    set analog [lmap net {out_in latch_x_in d_in pair_g_in} {
        if {$net ni $nets || [regsub {_in$} $net _ref] ni $nets} continue
        list $net [regsub {_in$} $net _ref]
    }]
    set pairs [list {q q_n} {sr_s_x sr_r_x} {sr_s_nb sr_r_nb} {*}$analog]
    set spaced [list {q q_n} {*}$analog]
    foreach net $nets {
        if {[regexp {^(.*)_in([0-9]*(_.*)?)$} $net -> stem tail] && "${stem}_ref$tail" in $nets} {
            set pair [list $net ${stem}_ref$tail]
            if {$pair ni $pairs} {lappend pairs $pair}
        }
    }

    finish comparator [draw $middle $pairs $spaced]
}

# a tapered inverter chain, each nmos under its pmos
proc clock_driver {} {
    global root devices cells rows generated
    set devices {}
    set cells {}
    set rows {}
    # generator cells start near the origin again, because magic returns
    # label positions some 9 mm out with a rounding error of 1 nm
    set generated 0
    read_netlist $root/build/netlist/clock_driver.spice clock_driver
    load clock_driver_placed -silent
    set stages {}
    foreach name [lsort [dict keys $devices]] {
        if {[regexp {^n([0-9]+)$} $name -> k]} {lappend stages $k}
    }
    foreach k $stages {
        if {![dict exists $devices p$k]} {fail "stage $k of the clock driver has no pmos"}
        device_cell n$k
        device_cell p$k
    }
    foreach cell [dict keys $cells] {generate $cell}
    new_row n n
    new_row p p
    set x 0
    foreach k $stages {
        put n n$k $x
        put p p$k $x
        set x [expr {$x + max([cell n$k width], [cell p$k width]) + 1.0}]
    }
    if {[llength [dict keys $cells]] != [dict size $devices]} {fail "the clock driver has devices outside its stages"}
    finish clock_driver [draw [expr {$x / 2.0}] {} {}]
}

proc finish {top labels} {
    global root devices
    load ${top}_placed
    flatten $top
    load $top
    select top cell
    erase labels
    select clear
    foreach item $labels {
        lassign $item name layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        port make
    }
    select top cell
    set bounds [box values]
    select clear
    file mkdir $root/build/layout
    gds write $root/build/layout/$top.gds
    puts [format "%s: %d devices, %.1f um2" $top [dict size $devices] \
        [expr {([lindex $bounds 2] - [lindex $bounds 0]) * ([lindex $bounds 3] - [lindex $bounds 1])}]]
}

if {[catch {comparator; clock_driver} message]} {
    puts stderr "error: $message\n$::errorInfo"
    exit 1
}
exit 0
