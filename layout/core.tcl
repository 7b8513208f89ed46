# ---------------------------------------------------------------------------
# core.tcl  maepix core layout from the kit device generators
# ---------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# Device sizes and nets come from the xschem netlists in build/xschem, so
# the layout follows the schematic wherever the topology is unchanged.

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists out]} { set out [file join $root build gds core.gds] }

drc off
units microns
crashbackups stop

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------

proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Cut of one via level with square 0.3 um pads on both metals
proc cut {level x y} {
    set lower [expr {$level}]
    set upper [expr {$level + 1}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m$lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m$upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Stacked vias from metal lower to metal upper. Inner pads are widened
# along dir (h or v) to meet the 0.144 um2 minimum area of Metal2 to Metal4.
proc stack {x y lower upper {dir h}} {
    for {set level $lower} {$level < $upper} {incr level} { cut $level $x $y }
    for {set level [expr {$lower + 1}]} {$level < $upper} {incr level} {
        if {$dir eq "h"} {
            rect m$level [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
        } else {
            rect m$level [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
}

proc label_on {layer x y text} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $layer
}

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

proc microns {value} {
    set value [string tolower $value]
    if {[string match *u $value]} { return [expr {[string trimright $value u] * 1.0}] }
    return [expr {$value * 1e6}]
}

# {instance: {model nodes w l ng}} of one xschem netlist
proc read_netlist {path} {
    set devices [dict create]
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
        set nodes {}
        set entry [dict create ng 1]
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set entry [string tolower $key] $value
            } else {
                lappend nodes [string tolower $word]
            }
        }
        dict set entry model [lindex $nodes end]
        dict set entry nodes [lrange $nodes 0 end-1]
        dict set devices [string tolower $name] $entry
    }
    close $handle
    return $devices
}

proc device {name} {
    global netlist
    if {![dict exists $netlist $name]} { error "no device $name in the netlist" }
    return [dict get $netlist $name]
}

proc node {name terminal} {
    set nodes [dict get [device $name] nodes]
    return [lindex $nodes [lsearch {d g s b} $terminal]]
}

# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

# A generator cell named after its device and sizes. Magic's own gencell
# names are short hashes, and two sizes that share one were drawn into one
# cell, so the names are made here.
proc generate {device args} {
    set name [string map {. p} [join [concat $device [lmap {k v} $args {
        if {$k in {w l nf nx}} { string cat $k $v } else { continue }
    }]] _]]
    if {[cellname list exists $name] != 0} { return $name }
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
    suspendall
    cellname create $name
    pushstack $name
    sg13g2::${device}_draw $parameters
    popstack
    resumeall
    return $name
}

# Gates are contacted on top only and every via is drawn by the rows, so
# the generator draws Metal1 alone.
proc mos_cell {model w l nf} {
    return [generate $model w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0]
}

# The generator centres a device's bounding box, and the gate contacts on
# top only lift that box by 0.095 um over the centre of the diffusion.
set mos_lift 0.095

proc place {cell x y {orient 0}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell $orient child 0 0 parent [snap $x] [snap $y]
}

# ---------------------------------------------------------------------------
# Rows of devices
# ---------------------------------------------------------------------------
# A row is a list of items, left to right:
#   well NET | sub NET          start a section whose well or substrate tap is NET
#   fold DEVICE FINGERS FIRST [SHARE]
#                               one device, or SHARE of its width, split into
#                               fingers (auto: the fewest of at most 2 um pMOS,
#                               2.5 um nMOS), FIRST (d or s) leftmost
#   group DEVICE ... FIRST      parallel devices as the fingers of one
#   chain DEVICE ...            devices in series on one diffusion strip
#   gap MICRONS                 extra space
# Devices are aligned on the top edge of their diffusion (y 0 in the plan),
# gates are contacted above it, and every source and drain leaves downwards
# on a Metal1 tail to Metal2 tracks. A dummy row ties every terminal of a
# section to that section's net.

set gap      0.25
set gate_y   0.22
set tap_y    0.70
set level_y0 0.45
set level_dy 0.6

proc contact_pitch {l} { return [expr {$l + 0.38}] }

# Finger widths
# The kit generator grows each half of a finger on the 5 nm grid, so a
# finger off the 10 nm grid would come out wider than in the schematic.
# Every finger carries a 0.16 um contact with 0.07 um of Activ around it,
# 0.30 um in all. The generator dog-bones a narrower finger and moves its
# contacts off the pitch above, so such a finger is refused.
proc on_grid {w} { return [expr {abs($w * 100.0 - round($w * 100.0)) < 1e-6}] }

proc finger_width {name w} {
    if {![on_grid $w]} { error "$name: a finger of $w um is off the 10 nm grid" }
    if {$w < 0.3 - 1e-6} { error "$name: a finger of $w um is narrower than its contact" }
    return [expr {round($w * 100.0) / 100.0}]
}

proc chain_nets {names} {
    if {[llength $names] == 1} {
        set only [lindex $names 0]
        return [list [node $only d] [node $only s]]
    }
    set shared {}
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set common {}
        foreach terminal {d s} {
            set net [node $a $terminal]
            if {$net eq [node $b d] || $net eq [node $b s]} { lappend common $net }
        }
        if {[llength $common] != 1} { error "$a and $b do not form a chain" }
        lappend shared [lindex $common 0]
    }
    set first [lindex $names 0]
    set last [lindex $names end]
    set head [expr {[node $first d] eq [lindex $shared 0] ? [node $first s] : [node $first d]}]
    set tail [expr {[node $last d] eq [lindex $shared end] ? [node $last s] : [node $last d]}]
    return [concat [list $head] $shared [list $tail]]
}

proc plan_row {spec dummy} {
    global gap
    set x 0.0
    set devices {}
    set contacts {}
    set sections {}
    set section {}
    foreach item $spec {
        set kind [lindex $item 0]
        switch $kind {
            well - sub {
                if {$section ne {}} { lappend sections $section }
                set section [dict create net [lindex $item 1] well [expr {$kind eq "well"}] \
                    x1 {} x2 {} w 0]
            }
            gap { set x [expr {$x + [lindex $item 1]}] }
            fold - chain - group {
                if {$kind eq "fold"} {
                    lassign [concat [lrange $item 1 end] 1.0] name nf first share
                    set names [list $name]
                    set entry [device $name]
                    set total [expr {[microns [dict get $entry w]] * $share}]
                    if {$nf eq "auto"} {
                        set widest [expr {[dict get $entry model] eq "sg13_hv_pmos" ? 2.0 : 2.5}]
                        set nf [expr {max(1, int(ceil($total / $widest - 1e-6)))}]
                        while {![on_grid [expr {$total / $nf}]]} { incr nf }
                    }
                    set w [expr {$total / $nf}]
                    set second [expr {$first eq "d" ? "s" : "d"}]
                    set nets {}
                    for {set k 0} {$k <= $nf} {incr k} {
                        lappend nets [node $name [expr {$k % 2 ? $second : $first}]]
                    }
                } elseif {$kind eq "group"} {
                    set first [lindex $item end]
                    set names [lrange $item 1 end-1]
                    set name [lindex $names 0]
                    set entry [device $name]
                    set nf [llength $names]
                    set w [microns [dict get $entry w]]
                    set second [expr {$first eq "d" ? "s" : "d"}]
                    set nets {}
                    for {set k 0} {$k <= $nf} {incr k} {
                        lappend nets [node $name [expr {$k % 2 ? $second : $first}]]
                    }
                    foreach other $names {
                        if {[node $other d] ne [node $name d] || [node $other s] ne [node $name s]} {
                            error "$other is not parallel to $name"
                        }
                    }
                } else {
                    set names [lrange $item 1 end]
                    set name [lindex $names 0]
                    set entry [device $name]
                    set nf [llength $names]
                    set w [microns [dict get $entry w]]
                    set nets [chain_nets $names]
                }
                set w [finger_width $name $w]
                set l [microns [dict get $entry l]]
                set gate [node $name g]
                foreach other $names {
                    if {[node $other g] ne $gate} { error "$other has another gate than $name" }
                    set size [device $other]
                    if {[microns [dict get $size w]] != [microns [dict get $entry w]]
                        || [microns [dict get $size l]] != $l} {
                        error "$other has another size than $name"
                    }
                }
                if {$dummy} {
                    set gate [dict get $section net]
                    set nets [lrepeat [llength $nets] $gate]
                }
                set pitch [contact_pitch $l]
                set half [expr {$nf * $pitch / 2.0 + 0.15}]
                set xc [expr {$x + $half}]
                set index [llength $devices]
                set xs {}
                for {set k 0} {$k <= $nf} {incr k} {
                    set cx [expr {$xc - $nf * $pitch / 2.0 + $k * $pitch}]
                    lappend xs $cx
                    lappend contacts [dict create net [lindex $nets $k] x $cx w $w device $index]
                }
                lappend devices [dict create model [dict get $entry model] w $w l $l nf $nf \
                    x $xc gate $gate xs $xs nets $nets]
                if {[dict get $section x1] eq {}} { dict set section x1 $x }
                dict set section x2 [expr {$xc + $half}]
                if {$w > [dict get $section w]} { dict set section w $w }
                set x [expr {$xc + $half + $gap}]
            }
            default { error "unknown row item $item" }
        }
    }
    lappend sections $section
    set wmax 0
    foreach s $sections { if {[dict get $s w] > $wmax} { set wmax [dict get $s w] } }
    return [dict create devices $devices contacts $contacts sections $sections wmax $wmax \
        width [expr {$x - $gap}]]
}

# Groups of contacts that are joined by a straight Metal1 link: the last
# contact of one device and the first of the next, on the same net.
proc contact_groups {plan} {
    set groups [dict create]
    set previous {}
    foreach c [dict get $plan contacts] {
        set net [dict get $c net]
        set joined 0
        if {$previous ne {} && [dict get $previous net] eq $net
            && [dict get $previous device] != [dict get $c device]} {
            set list [dict get $groups $net]
            set last [lindex $list end]
            lset list end [concat $last [list [dict get $c x]]]
            dict set groups $net $list
            set joined 1
        }
        if {!$joined} { dict lappend groups $net [list [dict get $c x]] }
        set previous $c
    }
    return $groups
}

# Routing of one row onto the straps {net x} that cross it: Metal2 tracks
# on levels below the devices, each level holding intervals that keep apart.
proc route_row {plan straps} {
    set groups [contact_groups $plan]
    set bridged {}
    set devices [dict get $plan devices]
    foreach c [dict get $plan contacts] {
        if {[dict get $c net] eq [dict get [lindex $devices [dict get $c device]] gate]} {
            lappend bridged [dict get $c x]
        }
    }
    set kept [dict create]
    dict for {net list} $groups {
        foreach group $list {
            set open 0
            foreach cx $group { if {[lsearch -real $bridged $cx] < 0} { set open 1 } }
            if {$open} { dict lappend kept $net $group }
        }
    }
    set groups $kept
    set routes {}
    dict for {net list} $groups {
        set xs {}
        foreach s $straps { if {[lindex $s 0] eq $net} { lappend xs [lindex $s 1] } }
        if {[llength $list] == 1 && [llength $xs] == 0} continue
        set tails {}
        foreach group $list {
            set pick [lindex $group 0]
            foreach cx $group { if {[lsearch -real $xs $cx] >= 0} { set pick $cx } }
            lappend tails $pick
        }
        set all [concat $tails $xs]
        set lo [tcl::mathfunc::min {*}$all]
        set hi [tcl::mathfunc::max {*}$all]
        lappend routes [dict create net $net tails $tails straps $xs lo $lo hi $hi]
    }
    set routes [lsort -command {apply {{a b} {
        set da [expr {[dict get $a hi] - [dict get $a lo]}]
        set db [expr {[dict get $b hi] - [dict get $b lo]}]
        expr {$da < $db ? 1 : ($da > $db ? -1 : 0)}
    }}} $routes]
    set levels {}
    set placed {}
    foreach route $routes {
        set lo [expr {[dict get $route lo] - 0.25}]
        set hi [expr {[dict get $route hi] + 0.25}]
        set level 0
        while 1 {
            set free 1
            foreach taken [lindex [concat $levels [list {}]] $level] {
                lassign $taken a b
                if {$lo < $b + 0.25 && $hi > $a - 0.25} { set free 0; break }
            }
            if {$free} break
            incr level
        }
        while {[llength $levels] <= $level} { lappend levels {} }
        lset levels $level [concat [lindex $levels $level] [list [list $lo $hi]]]
        dict set route level $level
        lappend placed $route
    }
    return [list $placed [llength $levels]]
}

proc row_depth {plan levels} {
    global level_y0 level_dy
    set levels [expr {max($levels, 1)}]
    return [expr {[dict get $plan wmax] + $level_y0 + $level_dy * ($levels - 1) + 0.15}]
}

proc draw_row {plan routes straps x0 dt} {
    global gate_y tap_y level_y0 level_dy mos_lift
    set devices [dict get $plan devices]
    set contacts [dict get $plan contacts]
    set wmax [dict get $plan wmax]

    # devices and gate buses
    set previous {}
    foreach d $devices {
        set cell [mos_cell [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d nf]]
        place $cell [expr {$x0 + [dict get $d x]}] [expr {$dt - [dict get $d w] / 2.0 + $mos_lift}]
        set xs [dict get $d xs]
        set x1 [expr {$x0 + [lindex $xs 0] - 0.13}]
        set x2 [expr {$x0 + [lindex $xs end] + 0.13}]
        rect m1 $x1 [expr {$dt + 0.14}] $x2 [expr {$dt + 0.30}]
        if {$previous ne {} && [dict get $previous gate] eq [dict get $d gate]} {
            rect m1 [expr {$x0 + [lindex [dict get $previous xs] end]}] [expr {$dt + 0.14}] \
                [expr {$x0 + [lindex $xs 0]}] [expr {$dt + 0.30}]
        }
        set previous $d
    }

    # stubs for the Metal1 area, links and diode bridges
    set previous {}
    foreach c $contacts {
        set cx [expr {$x0 + [dict get $c x]}]
        set d [lindex $devices [dict get $c device]]
        set w [dict get $c w]
        rect m1 [expr {$cx - 0.15}] [expr {$dt - max($w - 0.07, 0.43)}] [expr {$cx + 0.15}] [expr {$dt - 0.07}]
        if {[dict get $c net] eq [dict get $d gate]} {
            rect m1 [expr {$cx - 0.15}] [expr {$dt - 0.07}] [expr {$cx + 0.15}] [expr {$dt + 0.14}]
        }
        if {$previous ne {} && [dict get $previous net] eq [dict get $c net]
            && [dict get $previous device] != [dict get $c device]} {
            set w [expr {min([dict get $previous w], [dict get $c w], 0.4)}]
            rect m1 [expr {$x0 + [dict get $previous x]}] [expr {$dt - $w + 0.07}] \
                $cx [expr {$dt - 0.07}]
        }
        set previous $c
    }

    # taps and their vias
    foreach s [dict get $plan sections] {
        set x1 [dict get $s x1]
        set x2 [dict get $s x2]
        if {[dict get $s well]} { set diff hvnsd; set cont hvnsc } else { set diff hvpsd; set cont hvpsc }
        set ty [expr {$dt + $tap_y}]
        rect $diff [expr {$x0 + $x1}] [expr {$ty - 0.15}] [expr {$x0 + $x2}] [expr {$ty + 0.15}]
        rect $cont [expr {$x0 + $x1 + 0.07}] [expr {$ty - 0.08}] [expr {$x0 + $x2 - 0.07}] [expr {$ty + 0.08}]
        rect m1 [expr {$x0 + $x1 + 0.02}] [expr {$ty - 0.10}] [expr {$x0 + $x2 - 0.02}] [expr {$ty + 0.10}]
        foreach strap $straps {
            lassign $strap net sx
            if {$net eq [dict get $s net] && $sx > $x1 + 0.2 && $sx < $x2 - 0.2} {
                stack [expr {$x0 + $sx}] $ty 1 3 v
            }
        }
    }

    # gate vias where a strap of the gate's net crosses its bus, clear of contacts
    foreach d $devices {
        set xs [dict get $d xs]
        foreach strap $straps {
            lassign $strap net sx
            if {$net ne [dict get $d gate]} continue
            if {$sx < [lindex $xs 0] + 0.02 || $sx > [lindex $xs end] - 0.02} continue
            set near 0
            foreach cx $xs { if {abs($cx - $sx) < 0.3} { set near 1 } }
            if {$near} continue
            set gx [expr {$x0 + $sx}]
            set gy [expr {$dt + $gate_y}]
            rect m1 [expr {$gx - 0.15}] [expr {$gy - 0.11}] [expr {$gx + 0.15}] [expr {$gy + 0.11}]
            rect via1 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
            rect m2 [expr {$gx - 0.15}] [expr {$gy - 0.25}] [expr {$gx + 0.15}] [expr {$gy + 0.25}]
            rect via2 [expr {$gx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]

            # a diode bridge close by is merged with the pad
            foreach c $contacts {
                set cx [expr {$x0 + [dict get $c x]}]
                if {abs($cx - $gx) < 0.6 && [dict get $c net] eq [dict get $d gate]} {
                    rect m1 [expr {min($cx, $gx) - 0.15}] [expr {$dt + 0.11}] \
                        [expr {max($cx, $gx) + 0.15}] [expr {$dt + 0.30}]
                }
            }
        }
    }

    # tails, tracks and vias
    foreach route $routes {
        set y [expr {$dt - $wmax - $level_y0 - $level_dy * [dict get $route level]}]
        foreach cx [dict get $route tails] {
            set w 0
            foreach c $contacts { if {abs([dict get $c x] - $cx) < 0.01} { set w [dict get $c w] } }
            rect m1 [expr {$x0 + $cx - 0.15}] [expr {$y - 0.15}] [expr {$x0 + $cx + 0.15}] [expr {$dt - $w + 0.07}]
            cut 1 [expr {$x0 + $cx}] $y
        }
        foreach sx [dict get $route straps] { cut 2 [expr {$x0 + $sx}] $y }
        set lo [expr {$x0 + [dict get $route lo] - 0.15}]
        set hi [expr {$x0 + [dict get $route hi] + 0.15}]
        if {$hi - $lo < 0.5} {
            set mid [expr {($lo + $hi) / 2.0}]
            set lo [expr {$mid - 0.25}]
            set hi [expr {$mid + 0.25}]
        }
        rect m2 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}]
    }
}

# ---------------------------------------------------------------------------
# Arrays of rows
# ---------------------------------------------------------------------------
# An array is a list of rows {spec dummy} and of straps {net place}, or
# auto. A place is one of
#   c ROW DEVICE CONTACT [OFFSET] | g ROW DEVICE FINGER | x OFFSET
# taken from the plan of that row.

proc strap_x {plans where} {
    lassign $where kind row a b
    set plan [lindex $plans $row]
    switch $kind {
        c { return [lindex [dict get [lindex [dict get $plan devices] $a] xs] $b] }
        g {
            set xs [dict get [lindex [dict get $plan devices] $a] xs]
            return [expr {([lindex $xs $b] + [lindex $xs [expr {$b + 1}]]) / 2.0}]
        }
        default { error "unknown strap place $where" }
    }
}

# Straps chosen for a list of row plans: one on every gate bus, one in every
# tap, and one for each net that has several groups of contacts, lies in
# several rows or is used outside the array (outside). Each keeps 0.6 um
# from the others.

proc clear_of {straps x} {
    foreach s $straps { if {abs([lindex [lindex $s 1] 1] - $x) < 0.6} { return 0 } }
    return 1
}

proc pick {straps candidates x1 x2 {avoid {}}} {
    foreach x $candidates { if {[clear_of $straps $x]} { return $x } }
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 0.05}]} {
        set ok [clear_of $straps $x]
        foreach a $avoid { if {abs($a - $x) < 0.32} { set ok 0 } }
        if {$ok} { return $x }
    }
    error "no room for a strap between $x1 and $x2"
}

proc strap_in {straps net x1 x2 {avoid {}}} {
    foreach s $straps {
        set x [lindex [lindex $s 1] 1]
        if {[lindex $s 0] ne $net || $x < $x1 || $x > $x2} continue
        set ok 1
        foreach a $avoid { if {abs($a - $x) < 0.3} { set ok 0 } }
        if {$ok} { return 1 }
    }
    return 0
}

proc row_nets {plan} {
    set nets {}
    foreach c [dict get $plan contacts] { lappend nets [dict get $c net] }
    foreach d [dict get $plan devices] { lappend nets [dict get $d gate] }
    foreach s [dict get $plan sections] { lappend nets [dict get $s net] }
    return [lsort -unique $nets]
}

proc auto_straps {plans outside} {
    set straps {}
    set rows [dict create]
    foreach plan $plans { foreach net [row_nets $plan] { dict incr rows $net } }
    foreach plan $plans {
        set devices [dict get $plan devices]

        # gate buses
        set segments {}
        foreach d $devices {
            set net [dict get $d gate]
            set xs [dict get $d xs]
            set centres {}
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend centres [expr {($a + $b) / 2.0}] }
            if {[llength $segments] && [lindex $segments end 0] eq $net} {
                lset segments end 1 [concat [lindex $segments end 1] $xs]
                lset segments end 2 [concat [lindex $segments end 2] $centres]
            } else {
                lappend segments [list $net $xs $centres]
            }
        }
        set contact_nets {}
        foreach c [dict get $plan contacts] { lappend contact_nets [dict get $c net] }
        foreach segment $segments {
            lassign $segment net xs centres
            set x1 [lindex $xs 0]
            set x2 [lindex $xs end]
            if {[strap_in $straps $net $x1 $x2 $xs]} continue
            # a diode on a net of this row alone is joined through its own contact
            if {$net in $contact_nets && [dict get $rows $net] < 2 && $net ni $outside} continue
            lappend straps [list $net [list x [pick $straps $centres $x1 $x2 $xs]]]
        }

        # taps
        foreach section [dict get $plan sections] {
            set net [dict get $section net]
            set x1 [expr {[dict get $section x1] + 0.5}]
            set x2 [expr {[dict get $section x2] - 0.5}]
            if {[strap_in $straps $net $x1 $x2]} continue
            lappend straps [list $net [list x [pick $straps {} $x1 $x2]]]
        }

        # sources and drains
        set groups [contact_groups $plan]
        dict for {net list} $groups {
            set bridged 1
            foreach c [dict get $plan contacts] {
                if {[dict get $c net] eq $net && $net ne [dict get [lindex $devices [dict get $c device]] gate]} {
                    set bridged 0
                }
            }
            if {$bridged} continue
            if {[llength $list] < 2 && [dict get $rows $net] < 2 && $net ni $outside} continue
            if {[strap_in $straps $net -1e9 1e9]} continue
            set xs [concat {*}$list]
            lappend straps [list $net [list x [pick $straps $xs [lindex $xs 0] [dict get $plan width]]]]
        }
    }
    return $straps
}

proc plan_array {rows strap_specs {outside {}}} {
    global tap_y
    set plans {}
    foreach row $rows { lappend plans [plan_row [lindex $row 0] [lindex $row 1]] }
    set straps {}
    if {$strap_specs eq "auto"} { set strap_specs [auto_straps $plans $outside] }
    foreach spec $strap_specs {
        lassign $spec net where
        if {[lindex $where 0] eq "x"} {
            set sx [lindex $where 1]
        } else {
            set sx [expr {[strap_x $plans $where] + [lindex [concat $where 0 0 0 0] 4]}]
        }
        lappend straps [list $net $sx]
    }
    foreach a $straps {
        foreach b $straps {
            if {[lindex $a 0] ne [lindex $b 0] && abs([lindex $a 1] - [lindex $b 1]) < 0.55} {
                error "straps $a and $b are too close"
            }
        }
    }

    # routing plans and the pitch
    set routed {}
    set depth 0
    foreach plan $plans {
        lassign [route_row $plan $straps] routes levels
        lappend routed $routes
        set depth [expr {max($depth, [row_depth $plan $levels])}]
    }
    set pitch [expr {$tap_y + 0.25 + $depth + 0.25}]

    # row tops below y 0, with 1.8 um between wells of different nets
    set tops {}
    set dt [expr {-$tap_y - 0.25}]
    set previous {}
    foreach plan $plans {
        if {$previous ne {}} {
            set step $pitch
            foreach s [dict get $previous sections] t [dict get $plan sections] {
                if {[dict get $s well] && [dict get $s net] ne [dict get $t net]} {
                    set step [expr {max($step, [dict get $s w] + 0.62 + $tap_y + 0.15 + 0.62 + 1.8)}]
                }
            }
            set dt [expr {$dt - $step}]
        }
        lappend tops $dt
        set previous $plan
    }
    set width 0
    foreach plan $plans { set width [expr {max($width, [dict get $plan width])}] }
    return [dict create plans $plans routes $routed straps $straps tops $tops \
        height [expr {-$dt + $depth + 0.25}] width $width]
}

# Draws a planned array with its top left corner at (x0, ytop). Straps run
# on Metal3 over the whole array, and those of the nets in reaching also
# drop below it and rise above it. Returns the straps as {net x y1 y2}.
proc draw_array {array x0 ytop {drop 0} {rise 0} {reaching *}} {
    global tap_y
    set plans [dict get $array plans]
    set straps [dict get $array straps]
    set tops {}
    foreach dt [dict get $array tops] { lappend tops [expr {$ytop + $dt}] }
    set ybottom [expr {$ytop - [dict get $array height]}]

    foreach plan $plans routes [dict get $array routes] dt $tops {
        draw_row $plan $routes $straps $x0 $dt
    }

    # wells: one over the whole array where every well is on one net, else
    # one for each run of rows with the same net in a section
    set nets {}
    set box {}
    foreach plan $plans dt $tops {
        foreach s [dict get $plan sections] {
            if {![dict get $s well]} continue
            lappend nets [dict get $s net]
            set part [list [expr {$x0 + [dict get $s x1] - 0.62}] [expr {$dt - [dict get $s w] - 0.62}] \
                [expr {$x0 + [dict get $s x2] + 0.62}] [expr {$dt + $tap_y + 0.15 + 0.62}]]
            if {$box eq {}} { set box $part }
            set box [list [expr {min([lindex $box 0], [lindex $part 0])}] [expr {min([lindex $box 1], [lindex $part 1])}] \
                [expr {max([lindex $box 2], [lindex $part 2])}] [expr {max([lindex $box 3], [lindex $part 3])}]]
        }
    }
    set single [expr {[llength [lsort -unique $nets]] == 1}]
    if {$single} { rect nwell {*}$box }
    set count [expr {$single ? 0 : [llength [dict get [lindex $plans 0] sections]]}]
    for {set k 0} {$k < $count} {incr k} {
        set run {}
        foreach plan $plans dt $tops {
            set s [lindex [dict get $plan sections] $k]
            if {![dict get $s well]} continue
            set y1 [expr {$dt - [dict get $s w] - 0.62}]
            set y2 [expr {$dt + $tap_y + 0.15 + 0.62}]
            if {$run ne {} && [lindex $run 0] eq [dict get $s net]} {
                lset run 2 $y1
            } else {
                if {$run ne {}} { rect nwell {*}[lrange $run 1 end] }
                set run [list [dict get $s net] [expr {$x0 + [dict get $s x1] - 0.62}] $y1 \
                    [expr {$x0 + [dict get $s x2] + 0.62}] $y2]
            }
        }
        if {$run ne {}} { rect nwell {*}[lrange $run 1 end] }
    }

    # straps
    set placed {}
    set y1 [expr {$ybottom - $drop}]
    set y2 [expr {$ytop + $rise}]
    foreach strap $straps {
        lassign $strap net sx
        set ax [expr {$x0 + $sx}]
        if {$reaching eq "*" || $net in $reaching} {
            set s1 $y1
            set s2 $y2
        } else {
            set s1 $ybottom
            set s2 $ytop
        }
        rect m3 [expr {$ax - 0.15}] $s1 [expr {$ax + 0.15}] $s2
        lappend placed [list $net $ax $s1 $s2]
    }
    return $placed
}

# ---------------------------------------------------------------------------
# Wiring between blocks
# ---------------------------------------------------------------------------
# Straps {net x y1 y2} run on Metal3 and buses {net y x1 x2} on Metal4. A
# Via3 joins every strap and bus of one net that cross.

proc check_apart {items} {
    foreach a $items {
        foreach b $items {
            lassign $a na pa a1 a2
            lassign $b nb pb b1 b2
            if {$na eq $nb || abs($pa - $pb) >= 0.55} continue
            if {$a1 < $b2 + 0.25 && $b1 < $a2 + 0.25} { error "$a and $b overlap" }
        }
    }
}

# A bus at y reaching every strap of its net that crosses y, and the extra x given
proc bus {net y straps args} {
    set xs $args
    foreach s $straps {
        lassign $s n x y1 y2
        if {$n eq $net && $y >= $y1 + 0.15 && $y <= $y2 - 0.15} { lappend xs $x }
    }
    if {[llength $xs] == 0} { error "bus $net at $y reaches nothing" }
    return [list $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc wire {straps buses} {
    check_apart $straps
    check_apart $buses
    foreach b $buses {
        lassign $b net y x1 x2
        rect m4 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        foreach s $straps {
            lassign $s n x y1 y2
            if {$n eq $net && $x >= $x1 - 0.01 && $x <= $x2 + 0.01 && $y >= $y1 + 0.15 && $y <= $y2 - 0.15} {
                cut 3 $x $y
            }
        }
    }
}

# First x at or right of x that keeps 0.6 um from every strap crossing y1 to y2
proc free_x {straps x y1 y2} {
    while 1 {
        set clear 1
        foreach s $straps {
            lassign $s n sx s1 s2
            if {abs($sx - $x) < 0.6 && $y1 < $s2 + 0.3 && $s1 < $y2 + 0.3} { set clear 0 }
        }
        if {$clear} { return $x }
        set x [expr {$x + 0.1}]
    }
}

# ---------------------------------------------------------------------------
# Resistors and capacitors
# ---------------------------------------------------------------------------

# An rhigh of b bends is drawn as one serpentine of b + 1 stripes, so it
# is extracted as one device, as in the schematic. Straight segments in
# series gave 13 nodes per resistor that ngspice found singular in the
# chain's first DC step, and the chain then fell back to a transient
# operating point. The kit's serpentine generator extracts with both ends
# on one node, so the serpentine is painted here. Magic measures its centre
# line, stripes plus the gaps of the bends, and the stripes are sized so
# that this length is the schematic's l and b counted as the kit's PCell
# does, (b + 1) l + b (2 w + 0.18 um), which the extraction reads back as
# the schematic's l, b and ps.
set res_gap 0.48

proc rhigh_size {name} {
    global res_gap
    set entry [device $name]
    set w [microns [dict get $entry w]]
    set l [microns [dict get $entry l]]
    set bends [expr {[dict exists $entry b] ? [dict get $entry b] : 0}]
    set length [expr {($bends + 1) * $l + $bends * (2 * $w + 0.18)}]
    set stripe [snap [expr {($length - $bends * $res_gap) / ($bends + 1.0)}]]
    return [list $w $stripe [expr {$bends + 1}]]
}

# Paints the serpentine with its lower left stripe end at (x, y). Returns
# its two end contacts, both below it.
proc draw_rhigh {name x y} {
    global res_gap
    lassign [rhigh_size $name] w stripe count
    if {$count % 2} { error "$name needs an even number of stripes" }
    set pitch [expr {$w + $res_gap}]
    set top [expr {$y + $stripe}]
    for {set k 0} {$k < $count} {incr k} {
        set a [expr {$x + $k * $pitch}]
        rect xres $a $y [expr {$a + $w}] $top
        if {$k == $count - 1} break
        if {$k % 2} {
            rect xres $a $y [expr {$a + $pitch + $w}] [expr {$y + $w}]
        } else {
            rect xres $a [expr {$top - $w}] [expr {$a + $pitch + $w}] $top
        }
    }
    set ends {}
    foreach a [list $x [expr {$x + ($count - 1) * $pitch}]] {
        set cx [expr {$a + $w / 2.0}]
        set cy [expr {$y - 0.28}]
        rect poly $a [expr {$cy - 0.15}] [expr {$a + $w}] $y
        rect pc [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
        rect m1 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
        lappend ends [list $cx $cy]
    }
    return $ends
}

# ---------------------------------------------------------------------------
# Pixel
# ---------------------------------------------------------------------------
# Both class-A sinks share one nMOS array and the A mirror fills one pMOS
# array. Each array is common-centroid in rows: a dummy, five output units,
# the input unit, five output units and a dummy.

proc series {prefix count} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} { lappend names $prefix$k }
    return $names
}

proc sink_row {k} {
    list {sub vss} [list fold mkcasc$k 8 s] [list fold mksink$k 4 s] \
        [concat chain [series mkdeg${k}_ 8]]
}

proc mirror_row {k} {
    list {well vdd} [concat chain [series modeg${k}_ 4]] {gap 2.8} \
        {well out_src} [list fold momirror$k 2 s] [list fold mocasc$k 4 s]
}

proc centroid {unit input} {
    set rows [list [list [$unit 1] 1]]
    for {set k 1} {$k <= 5} {incr k} { lappend rows [list [$unit $k] 0] }
    lappend rows [list $input 0]
    for {set k 6} {$k <= 10} {incr k} { lappend rows [list [$unit $k] 0] }
    lappend rows [list [$unit 10] 1]
    return $rows
}

proc draw_pixel {} {
    global netlist root
    set netlist [read_netlist [file join $root build xschem pixel.spice]]

    # plans
    set sink_straps {{o1 {c 1 0 1}} {out_sink_casc {c 1 0 2}} {we {c 1 0 3}}
        {out_sink_src {c 1 1 2}} {vss {c 1 2 8 -1.0}} {vsn {g 1 2 0}}}
    for {set j 1} {$j <= 7} {incr j} { lappend sink_straps [list out_sink_deg$j [list c 1 2 $j]] }
    set sinks [plan_array [centroid sink_row {{sub vss} {fold mscasc 8 s} {fold msink 4 s}
        {chain msdeg1 msdeg2 msdeg3 msdeg4 msdeg5 msdeg6 msdeg7 msdeg8}}] $sink_straps]

    set mirror [plan_array [centroid mirror_row {{well vdd} {chain mmdeg1 mmdeg2 mmdeg3 mmdeg4}
        {gap 2.8} {well mirror_src} {fold mmirror 2 s} {fold mmcasc 4 s}}] \
        {{vdd {c 1 0 0 1.0}} {out_deg1 {c 1 0 1}} {out_deg2 {c 1 0 2}} {out_deg3 {c 1 0 3}}
         {mirror_in {g 1 0 0}} {out_src {c 1 1 0 1.0}} {mirror_src {c 1 1 0 2.0}}
         {o1 {c 1 2 1}} {out_mid {c 1 2 2}}}]

    set input [plan_array {{{{sub vss} {fold mincasc 4 s} {fold minput 16 d} {gap 1.0} {fold mf 4 s}} 0}} \
        {{vcn {g 0 0 0}} {drive {c 0 0 3}} {vc {c 0 1 1}} {we {g 0 1 5}} {vss {g 0 1 9}}
         {we {c 0 2 0}} {mirror_in {c 0 2 1}} {drive {g 0 2 2}}}]

    set load [plan_array {{{{well vdd} {fold mload 1 s} {fold mloadc 1 s}} 0}} \
        {{vdd {c 0 0 0 1.0}} {vlp {g 0 0 0}} {vlpc {g 0 1 0}} {drive {c 0 1 1}}}]

    # band B: bus field, OTA segment, load and the mirror
    set field 10.8
    set base [expr {$field + 1.0}]
    set straps {}
    set x_load [expr {1.0 + [dict get $input width] + 3.0}]
    set x_mirror [expr {$x_load + [dict get $load width] + 3.0}]
    set top_input [expr {$base + [dict get $input height]}]
    set top_load [expr {$base + [dict get $load height]}]
    set top_mirror [expr {$base + [dict get $mirror height]}]
    set straps [concat $straps [draw_array $input 1.0 $top_input [expr {$base}] 0]]
    set straps [concat $straps [draw_array $load $x_load $top_load [expr {$base}] 0]]
    set straps [concat $straps [draw_array $mirror $x_mirror $top_mirror [expr {$base}] 0]]

    # lead resistor above the OTA segment, its ends taken down and up on Metal3
    set ry [expr {max($top_input, $top_load) + 16.0}]
    lassign [rhigh_size rz] w stripe count
    set rx [free_x $straps 2.0 0 $ry]
    lassign [draw_rhigh rz [expr {$rx - $w / 2.0}] [expr {$ry - $stripe / 2.0}]] drive_end zero_end
    lassign $drive_end dx dy
    lassign $zero_end zx zy
    foreach {x y} [list $dx $dy $zx $zy] { stack $x $y 1 3 h }
    rect m3 [expr {$dx - 0.15}] 0 [expr {$dx + 0.15}] $dy
    lappend straps [list drive $dx 0 $dy]

    # band A: the sinks
    set bottom_a [expr {max($top_mirror, $ry + $stripe / 2.0 + 2.0) + 3.0}]
    set top_a [expr {$bottom_a + [dict get $sinks height]}]
    set a_straps [draw_array $sinks 1.0 $top_a]
    set straps [concat $straps $a_straps]
    set right [expr {max(1.0 + [dict get $sinks width], $x_mirror + [dict get $mirror width]) + 1.5}]

    # CL over the top of the pixel, its bottom plate on vss
    set entry [device cl]
    set cl [generate cap_cmim w [microns [dict get $entry w]] l [microns [dict get $entry l]] doports 0]
    set plate [expr {[microns [dict get $entry l]] / 2.0 + 0.6}]
    set cx [expr {max($zx, $plate + 1.0)}]
    set cy [expr {$top_a - $plate}]
    place $cl $cx $cy

    # zero: up to an island of Metal5 and TopMetal1 under the capacitor's edge
    set island [expr {$cy - $plate - 2.0}]
    if {$island < $zy + 3.0} { error "no room for the top plate's island" }
    rect m3 [expr {$zx - 0.15}] $zy [expr {$zx + 0.15}] $island
    stack $zx $island 3 5 h
    rect m5 [expr {$zx - 0.9}] [expr {$island - 0.9}] [expr {$zx + 0.9}] [expr {$island + 0.9}]
    rect via5 [expr {$zx - 0.31}] [expr {$island - 0.31}] [expr {$zx + 0.31}] [expr {$island + 0.31}]
    rect m6 [expr {$zx - 0.9}] [expr {$island - 0.9}] [expr {$zx + 0.9}] [expr {$cy - $plate + 8.0}]

    # right channel joins o1 and we of both bands
    set channel [list [list o1 $right 0 $top_a] [list we [expr {$right + 0.6}] 0 $top_a]]
    foreach s $channel { lassign $s n x y1 y2; rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }
    set straps [concat $straps $channel]

    # buses
    set buses {}
    set y 0.6
    foreach net {vdd vss vc vlp vlpc vcn} {
        lappend buses [bus $net $y $straps 0]
        set y [expr {$y + 0.6}]
    }
    foreach net {we o1} {
        lappend buses [bus $net $y $straps]
        set y [expr {$y + 0.6}]
    }
    foreach net {drive mirror_in} {
        lappend buses [bus $net $y $straps]
        set y [expr {$y + 0.6}]
    }
    set y [expr {$bottom_a + 2.0}]
    foreach net {vsn vss} {
        lappend buses [bus $net $y $straps 0]
        set y [expr {$y + 0.6}]
    }
    foreach net {we o1} {
        lappend buses [bus $net $y $straps]
        set y [expr {$y + 0.6}]
    }
    wire $straps $buses

    # CL bottom plate onto the vss bus under it
    foreach b $buses {
        lassign $b net y x1 x2
        if {$net ne "vss" || $y < $bottom_a} continue
        for {set x [expr {$cx - $plate + 4.0}]} {$x <= $cx + $plate - 4.0} {set x [expr {$x + 5.0}]} {
            if {$x > $x1 && $x < $x2} { cut 4 $x $y }
        }
    }
    return [dict create buses $buses width [expr {$right + 1.0}] top $top_a \
        ports [list o1 $right we [expr {$right + 0.6}]]]
}

# ---------------------------------------------------------------------------
# Shared half
# ---------------------------------------------------------------------------
# Two bands of arrays, left and right of the central channel, face a field
# of Metal4 buses between them, the lower band's in the lower half and the
# upper band's in the upper half. Straps of nets that leave an array reach
# into their half, and a net of both bands is joined on Metal5 beside the
# channel.

set channel_nets {vdd vss vc vlp vlpc vcn vsn}
set shared_ports {vwe ib_g0 ib_g1 ib_g2 ib_g3 ib_tia ib_vref}

proc shared_arrays {} {
    set outputs_a {{sub vss} {fold mout0 4 d} {fold mout_c0 4 s} {fold mout1 4 d} {fold mout_c1 4 s}}
    set outputs_b {{sub vss} {fold mout2 4 d} {fold mout_c2 4 s} {fold mout3 4 d} {fold mout_c3 4 s}}
    return [list \
        [list 1 left n {
            {{sub vss} {fold mincasc 4 s} {fold minput 16 d} {gap 0.5} {fold mcopy 16 d} {fold mcopyc 4 s}}
            {{sub vss} {fold mtail 24 d 0.5}}
            {{sub vss} {fold mtail 24 d 0.5}}}] \
        [list 1 left p {
            {{well vdd} {fold mbp1 1 d} {fold mbp2 1 s} {fold mfeed_sink 2 d}}
            {{well vdd} {fold mref 3 s 0.5} {fold mfeed_snc 1 d} {fold mshift_src 1 s}}
            {{well vdd} {fold mref 3 s 0.5}}}] \
        [list 1 right n {
            {{sub vss} {fold mrcasc 8 s} {fold mrsink 4 s} {chain mrdeg1 mrdeg2}}
            {{sub vss} {chain mrdeg3 mrdeg4 mrdeg5}}
            {{sub vss} {chain mrdeg6 mrdeg7 mrdeg8}}
            {{sub vss} {fold mbn1 1 d} {fold mdrain_lpc 1 s} {fold mdrain_lpc_c 1 s}
                {group mbk1 mbk2 mbk3 mbk4 mbk5 mbk6 mbk7 mbk8 s} {fold msnc2 1 s} {fold msnc1 1 s}}}] \
        [list 1 right shift {{{well vcn} {fold mshift 1 s}}}] \
        [list 2 left n [list $outputs_a $outputs_b {{sub vss} {fold mout4 16 d}} \
            {{sub vss} {fold mout5 16 d}} {{sub vss} {fold mout_c4 16 s} {fold mout_c5 16 s}} \
            {{sub vss} {fold msdn1 1 d} {fold msdn2 1 d} {fold msdn3 1 d} {fold msdn4 1 d}}]] \
        [list 2 right p {
            {{well vdd} {chain mlpc1 mlpc2 mlpc3} {fold mrefc 2 s}}
            {{well vdd} {fold mload 1 s} {fold mloadc 2 s} {fold minject 1 s} {fold mkick 1 s}}
            {{well vdd} {fold msup auto s 0.5}}
            {{well vdd} {fold msup auto s 0.5}}}]]
}

proc draw_shared {} {
    global netlist root channel_nets shared_ports res_gap
    set netlist [read_netlist [file join $root build xschem ota_shared.spice]]
    set specs [shared_arrays]

    # nets that leave an array
    set count [dict create]
    foreach spec $specs {
        set nets {}
        foreach row [lindex $spec 3] { set nets [concat $nets [row_nets [plan_row $row 0]]] }
        foreach net [lsort -unique $nets] { dict incr count $net }
    }
    set outside [concat $channel_nets $shared_ports [lrange [dict get [device rb] nodes] 0 1] \
        [lindex [dict get [device cloop] nodes] 0] [lindex [dict get [device cstart] nodes] 0]]
    dict for {net n} $count { if {$n > 1} { lappend outside $net } }

    set arrays {}
    set reaching [dict create 1 {} 2 {}]
    foreach spec $specs {
        set rows {}
        foreach row [lindex $spec 3] { lappend rows [list $row 0] }
        set array [plan_array $rows auto $outside]
        set seen [dict create]
        foreach strap [dict get $array straps] { dict incr seen [lindex $strap 0] }
        dict for {net n} $seen {
            if {$n > 1 || $net in $outside} { dict lappend reaching [lindex $spec 0] $net }
        }
        lappend arrays [list {*}[lrange $spec 0 2] $array]
    }
    dict lappend reaching 1 {*}[lrange [dict get [device rb] nodes] 0 1]
    foreach band {1 2} { dict set reaching $band [lsort -unique [dict get $reaching $band]] }

    # the field: the lower band's buses below, the upper band's above
    set lower_top [expr {0.6 * [llength [dict get $reaching 2]] + 0.3}]
    set upper_bottom [expr {$lower_top + 0.6}]
    set upper_top [expr {$upper_bottom + 0.6 * [llength [dict get $reaching 1]] + 0.3}]

    # bands of arrays
    set straps {}
    set extent [dict create 1left -3.5 1right 3.5 2left -3.5 2right 3.5]
    set band_top 0
    set band_bottom 0
    foreach entry $arrays {
        lassign $entry band side kind array
        set key $band$side
        set width [dict get $array width]
        set height [dict get $array height]
        if {$side eq "left"} {
            set x0 [expr {[dict get $extent $key] - $width}]
            dict set extent $key [expr {$x0 - 3.0}]
        } else {
            set x0 [dict get $extent $key]
            dict set extent $key [expr {$x0 + $width + 3.0}]
        }
        if {$band == 1} {
            set ytop [expr {$upper_top + 1.0 + $height}]
            set band_top [expr {max($band_top, $ytop)}]
            set placed [draw_array $array $x0 $ytop [expr {$ytop - $height - $upper_bottom}] 0 [dict get $reaching 1]]
        } else {
            set ytop -1.0
            set band_bottom [expr {min($band_bottom, $ytop - $height)}]
            set placed [draw_array $array $x0 $ytop 0 [expr {$lower_top + 1.0}] [dict get $reaching 2]]
        }
        set straps [concat $straps $placed]
    }

    # beta multiplier resistor, its ends taken down into the field
    lassign [rhigh_size rb] w stripe count
    set rx [expr {[dict get $extent 1right] + 0.5}]
    set ry [expr {$upper_top + 2.0}]
    lassign [draw_rhigh rb $rx $ry] first last
    foreach end [list $first $last] net [lrange [dict get [device rb] nodes] 0 1] {
        lassign $end x y
        stack $x $y 1 3 h
        rect m3 [expr {$x - 0.15}] $upper_bottom [expr {$x + 0.15}] $y
        lappend straps [list $net $x $upper_bottom $y]
    }
    dict set extent 1right [expr {$rx + $count * ($w + $res_gap) + 3.0}]
    set band_top [expr {max($band_top, $ry + $stripe + 1.0)}]

    return [dict create straps $straps upper [dict get $reaching 1] lower [dict get $reaching 2] \
        upper_bottom $upper_bottom lower_top $lower_top top $band_top bottom $band_bottom \
        left [expr {min([dict get $extent 1left], [dict get $extent 2left])}] \
        right [expr {max([dict get $extent 1right], [dict get $extent 2right])}]]
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
# Four pixels around the shared half: pixel k of the netlist is placed
# top left, top right, bottom left and bottom right for k = 0 to 3, each
# mirrored so its OTA segment faces the centre. The central channel carries
# the shared nets on Metal3 from every pixel to the shared half.

proc draw_core {} {
    global channel_nets shared_ports

    cellname create pixel
    load pixel
    set pixel [draw_pixel]

    cellname create core
    load core
    set shared [draw_shared]
    set straps [dict get $shared straps]

    # pixels
    set y_top [expr {[dict get $shared top] + 2.0}]
    set y_bottom [expr {[dict get $shared bottom] - 2.0}]
    set places [list [list -3.0 $y_top h -1 1] [list 3.0 $y_top 0 1 1] \
        [list -3.0 $y_bottom 180 -1 -1] [list 3.0 $y_bottom v 1 -1]]
    foreach p $places {
        lassign $p x y orient
        place pixel $x $y $orient
    }

    # central channel
    set buses {}
    set reach_top $y_top
    set reach_bottom $y_bottom
    foreach b [dict get $pixel buses] {
        lassign $b net y x1 x2
        if {$net ni $channel_nets || $x1 > 0.1} continue
        lappend buses [list $net [expr {$y_top + $y}] -3.0 3.0]
        lappend buses [list $net [expr {$y_bottom - $y}] -3.0 3.0]
        set reach_top [expr {max($reach_top, $y_top + $y)}]
        set reach_bottom [expr {min($reach_bottom, $y_bottom - $y)}]
    }
    set channel {}
    set x [expr {-0.3 * ([llength $channel_nets] - 1)}]
    foreach net $channel_nets {
        rect m3 [expr {$x - 0.15}] [expr {$reach_bottom - 0.3}] [expr {$x + 0.15}] [expr {$reach_top + 0.3}]
        lappend channel [list $net $x [expr {$reach_bottom - 0.3}] [expr {$reach_top + 0.3}]]
        set x [expr {$x + 0.6}]
    }
    set straps [concat $straps $channel]

    # field buses; nets of both bands are joined on Metal5 beside the channel
    set left [expr {min([dict get $shared left], -3.0 - [dict get $pixel width])}]
    set right [expr {max([dict get $shared right], 3.0 + [dict get $pixel width])}]
    set loop_half [expr {[microns [dict get [device cloop] w]] / 2.0}]
    set start_half [expr {[microns [dict get [device cstart] w]] / 2.0}]
    set caps [list cloop [expr {[dict get $shared right] - $loop_half - 4.0}] -1 \
        cstart [expr {[dict get $shared left] + $start_half + 5.0}] 1]
    set extra [dict create]
    foreach {cap x side} $caps {
        set half [expr {[microns [dict get [device $cap] w]] / 2.0}]
        lassign [dict get [device $cap] nodes] top_net bottom_net
        dict lappend extra $bottom_net [expr {$x - $half + 3.0}] [expr {$x + $half - 3.0}]
        dict lappend extra $top_net [expr {$x + $side * ($half + 3.5)}]
    }
    set lower [dict get $shared lower]
    set upper [dict get $shared upper]
    set jumpers [dict create]
    set k 0
    foreach net $upper {
        if {$net in $lower && $net ni $channel_nets} {
            dict set jumpers $net [expr {($k % 2 ? 1 : -1) * (3.0 + 0.6 * ($k / 2))}]
            incr k
        }
    }
    set field_buses {}
    set rows [list $lower 0.6 $upper [expr {[dict get $shared upper_bottom] + 0.3}]]
    foreach {nets y} $rows {
        foreach net $nets {
            set xs {}
            if {$net in $channel_nets} { lappend xs 0.0 }
            if {$net in $shared_ports && ($net ni $lower || $nets eq $lower)} { lappend xs $left }
            if {[dict exists $jumpers $net]} { lappend xs [dict get $jumpers $net] }
            if {[dict exists $extra $net] && ($net ni $lower || $nets eq $lower)} {
                set xs [concat $xs [dict get $extra $net]]
            }
            lappend field_buses [bus $net $y $straps {*}$xs]
            set y [expr {$y + 0.6}]
        }
    }
    wire $straps [concat $buses $field_buses]
    dict for {net x} $jumpers {
        set ys {}
        foreach b $field_buses { if {[lindex $b 0] eq $net} { lappend ys [lindex $b 1] } }
        lassign $ys y1 y2
        rect m5 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        cut 4 $x $y1
        cut 4 $x $y2
    }

    # loop and start-up capacitors over the field, each top plate taken out
    # to an island of Metal5 over its bus
    set middle [expr {([dict get $shared upper_bottom] + [dict get $shared lower_top]) / 2.0}]
    foreach {cap x side} $caps {
        set entry [device $cap]
        set half [expr {[microns [dict get $entry w]] / 2.0}]
        lassign [dict get $entry nodes] top_net bottom_net
        place [generate cap_cmim w [microns [dict get $entry w]] l [microns [dict get $entry l]] doports 0] \
            $x $middle
        set ix [expr {$x + $side * ($half + 3.5)}]
        set bottom_done 0
        set top_done 0
        foreach b $field_buses {
            lassign $b net by x1 x2
            if {$net eq $bottom_net && !$bottom_done} {
                for {set vx [expr {$x - $half + 3.0}]} {$vx <= $x + $half - 3.0} {set vx [expr {$vx + 4.0}]} {
                    if {$vx >= $x1 && $vx <= $x2} { cut 4 $vx $by }
                }
                set bottom_done 1
            }
            if {$net eq $top_net && !$top_done && $ix >= $x1 && $ix <= $x2} {
                cut 4 $ix $by
                rect m5 [expr {$ix - 0.9}] [expr {$by - 0.9}] [expr {$ix + 0.9}] [expr {$by + 0.9}]
                rect via5 [expr {$ix - 0.31}] [expr {$by - 0.31}] [expr {$ix + 0.31}] [expr {$by + 0.31}]
                set inner [expr {$x + $side * ($half - 2.0)}]
                rect m6 [expr {min($ix, $inner) - 0.9}] [expr {$by - 0.9}] [expr {max($ix, $inner) + 0.9}] [expr {$by + 0.9}]
                set top_done 1
            }
        }
        if {!$bottom_done || !$top_done} { error "$cap has no bus under it" }
    }

    # ports
    set k 0
    foreach p $places {
        lassign $p x y orient sx sy
        foreach {name px} [dict get $pixel ports] {
            set cx [expr {$x + $sx * $px}]
            set cy [expr {$y + $sy * ([dict get $pixel top] - 1.0)}]
            rect m3 [expr {$cx - 0.15}] [expr {$cy - 0.5}] [expr {$cx + 0.15}] [expr {$cy + 0.5}]
            label_on m3 $cx $cy [expr {$name eq "o1" ? "o1_$k" : "we$k"}]
        }
        incr k
    }
    foreach s $channel {
        lassign $s net x y1 y2
        if {$net in {vdd vss}} { label_on m3 $x [expr {$y2 - 0.3}] $net }
    }
    foreach b $field_buses {
        lassign $b net y x1 x2
        if {$net in $shared_ports} { label_on m4 $x1 $y $net }
    }
}

draw_core
select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
