# Driver core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out $root/build/layout
file mkdir $out
cd $out

# Start from empty cells, since load would read an old view from disk
foreach view [glob -nocomplain $out/*.mag] {file delete $view}
drc off
snap internal

# Read netlists

proc spice_number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+0-9.e]+)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {[regexp {^e[-+]?[0-9]} $suffix]} {
        return [expr {double($text)}]
    }
    set scale 1.0
    switch -glob -- $suffix {
        meg* {set scale 1e6}
        t* {set scale 1e12}
        g* {set scale 1e9}
        k* {set scale 1e3}
        m* {set scale 1e-3}
        u* {set scale 1e-6}
        n* {set scale 1e-9}
        p* {set scale 1e-12}
        f* {set scale 1e-15}
    }
    return [expr {$mantissa * $scale}]
}

proc read_lines {file} {
    set handle [open $file]
    set lines {}
    foreach line [split [read $handle] \n] {
        regsub {\s[$;].*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Return {ports devices}, each device a dict of name, model, nets and params
proc read_subckt {file cell} {
    set ports {}
    set devices {}
    set inside 0
    foreach line [read_lines $file] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        if {[string index $head 0] ni {x m c r}} continue
        set nets {}
        set params [dict create]
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend nets $word
            }
        }
        if {[string index $head 0] eq "x"} {
            set model [lindex $nets end]
            set nets [lrange $nets 0 end-1]
        } elseif {[string index $head 0] eq "c"} {
            set model ideal_c
        }
        regsub {\[[0-9]+\]$} [lindex $words 0] {} base
        lappend devices [dict create name [lindex $words 0] base $base model $model nets $nets params $params]
    }
    return [list $ports $devices]
}

# Merge bus copies of one device into one record with a unit count
proc merge_devices {devices} {
    set merged [dict create]
    foreach device $devices {
        set base [dict get $device base]
        set params [dict get $device params]
        set m 1
        if {[dict exists $params m]} {set m [expr {int([spice_number [dict get $params m]])}]}
        if {[dict exists $merged $base]} {
            dict set merged $base count [expr {[dict get $merged $base count] + $m}]
        } else {
            dict set device count $m
            dict set merged $base $device
        }
    }
    return [dict values $merged]
}

proc um {value} {return [expr {[spice_number $value] * 1e6}]}

proc find_device {devices model_pattern terminal net} {
    foreach device $devices {
        if {![string match $model_pattern [dict get $device model]]} continue
        if {[lindex [dict get $device nets] $terminal] eq $net} {return $device}
    }
    error "no $model_pattern device with terminal $terminal on $net"
}

lassign [read_subckt $root/build/xschem/pp_pair.spice pp_pair] pair_ports pair_list
lassign [read_subckt $root/build/xschem/range_switch.spice range_switch] switch_ports switch_list
lassign [read_subckt $root/spice/core.sp core] core_ports core_list
set pair_devices [merge_devices $pair_list]
set switch_devices [merge_devices $switch_list]

# Geometry helpers

proc grid {value} {return [expr {round($value * 100.0) / 100.0}]}

proc rect {layer x0 y0 x1 y1} {
    set x0 [grid $x0]; set y0 [grid $y0]; set x1 [grid $x1]; set y1 [grid $y1]
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

set metal_layers {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set via_layers {via1 via2 via3 via4 via5 via6}

# Paint a via stack from one metal to another over a rectangle
proc stack {from to x0 y0 x1 y1} {
    global metal_layers via_layers
    set low [lsearch $metal_layers $from]
    set high [lsearch $metal_layers $to]
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metal_layers $level] $x0 $y0 $x1 $y1
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level >= 4 ? 0.45 : 0.05}]
        if {$level == 5} {set inset 0.6}
        rect [lindex $via_layers $level] [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

proc place {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

proc bounds {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    return $values
}

# Unit wrapper: one kit device of nf fingers with its straps and tap

set unit_gap 0.5
set tap_gap 0.6
set bus_height 5.0
set tie_source 0

proc mos_unit {model wf l nf tie} {
    global unit_gap tap_gap
    set name u_${model}_[string map {. p} $wf]_[string map {. p} $l]_$nf
    if {$tie} {append name _tied}
    if {[lsearch [cellname list allcells] $name] >= 0} {return $name}
    set device [magic::gencell_makecell sg13g2::$model w $wf l $l nf $nf m 1 \
        guard 0 conn_gates 1 viagate 0]
    lassign [bounds $device] bx0 by0 bx1 by1
    set bw [expr {$bx1 - $bx0}]
    set bh [expr {$by1 - $by0}]
    set pmos [string match *pmos $model]
    set hv [string match *hv* $model]
    set tap_height [expr {$pmos ? 1.0 : 0.8}]
    set ww [grid [expr {max($bw + $unit_gap, 3.5)}]]
    set yb [grid [expr {-$bh / 2 - $tap_gap - $tap_height}]]
    set yt [grid [expr {$bh / 2 + $tap_gap}]]

    # Gate bars on the gate contacts, which the thick-oxide pmos draws
    # 0.32 um inside its own n-well. Its bars sit 0.06 um higher still to keep
    # 0.18 um of metal1 from the source and drain contacts (M1.b).
    set bar [expr {$bh / 2}]
    if {$model eq "sg13_hv_pmos"} {
        select top cell
        select area polycont
        set bar [expr {[lindex [select bbox] 3] + 0.07}]
        select clear
    }

    load $name
    place $device 0 0

    # Drain and source bars across the strips' far ends
    # Bars rather than plates over each half keep metal3 off the other net's
    # strips, which would couple the cascode's drain to its source.
    set pitch [expr {$l + 0.38}]
    set half [expr {$wf / 2.0}]
    set inner [expr {max(0.25, $half - 1.6)}]
    rect metal3 [expr {-$ww / 2}] $inner [expr {$ww / 2}] [expr {$half - 0.4}]
    rect metal3 [expr {-$ww / 2}] -$inner [expr {$ww / 2}] [expr {-$half + 0.4}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {-$nf * $pitch / 2.0 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via2 [expr {$x - 0.1}] [expr {$inner + 0.2}] [expr {$x + 0.1}] [expr {$half - 0.6}]
        } else {
            rect via2 [expr {$x - 0.1}] [expr {-$inner - 0.2}] [expr {$x + 0.1}] [expr {-$half + 0.6}]
        }
    }

    # Vertical drain and source lines
    set pairs [expr {max(1, int($ww / 5.0))}]
    set slot [expr {$ww / (2.0 * $pairs)}]
    for {set i 0} {$i < 2 * $pairs} {incr i} {
        set x [expr {-$ww / 2 + ($i + 0.5) * $slot}]
        set lw [expr {min(1.2, $slot - 0.9)}]
        rect metal4 [expr {$x - $lw / 2}] $yb [expr {$x + $lw / 2}] $yt
        if {$i % 2 == 0} {
            rect via3 [expr {$x - $lw / 2 + 0.1}] [expr {$inner + 0.1}] [expr {$x + $lw / 2 - 0.1}] [expr {$half - 0.5}]
        } else {
            rect via3 [expr {$x - $lw / 2 + 0.1}] [expr {-$inner - 0.1}] [expr {$x + $lw / 2 - 0.1}] [expr {-$half + 0.5}]
        }
    }

    # Gate bars joined across the unit
    rect metal1 [expr {-$ww / 2}] [expr {$bar - 0.25}] [expr {$ww / 2}] [expr {$bar - 0.05}]
    rect metal1 [expr {-$ww / 2}] [expr {-$bar + 0.05}] [expr {$ww / 2}] [expr {-$bar + 0.25}]

    # Body tap strip below the device
    set t0 $yb
    set t1 [expr {$yb + $tap_height}]
    if {$pmos && $hv} {
        # Thick-oxide p+ needs twice the thin device's well enclosure (NW.c1)
        rect nwell [expr {-$ww / 2 - 0.7}] [expr {$t0 - 0.7}] [expr {$ww / 2 + 0.7}] [expr {$yt + 0.1}]
        rect hvnsd [expr {-$ww / 2}] $t0 [expr {$ww / 2}] $t1
        rect hvnsc [expr {-$ww / 2 + 0.3}] [expr {$t0 + 0.3}] [expr {$ww / 2 - 0.3}] [expr {$t1 - 0.3}]
    } elseif {$pmos} {
        rect nwell [expr {-$ww / 2 - 0.35}] [expr {$t0 - 0.35}] [expr {$ww / 2 + 0.35}] [expr {$yt - 0.3}]
        rect nsd [expr {-$ww / 2}] $t0 [expr {$ww / 2}] $t1
        rect nsc [expr {-$ww / 2 + 0.3}] [expr {$t0 + 0.3}] [expr {$ww / 2 - 0.3}] [expr {$t1 - 0.3}]
    } elseif {$hv} {
        rect hvpsd [expr {-$ww / 2}] $t0 [expr {$ww / 2}] $t1
        rect hvpsc [expr {-$ww / 2 + 0.3}] [expr {$t0 + 0.22}] [expr {$ww / 2 - 0.3}] [expr {$t1 - 0.22}]
    } else {
        rect psd [expr {-$ww / 2}] $t0 [expr {$ww / 2}] $t1
        rect psc [expr {-$ww / 2 + 0.3}] [expr {$t0 + 0.22}] [expr {$ww / 2 - 0.3}] [expr {$t1 - 0.22}]
    }
    rect metal1 [expr {-$ww / 2}] [expr {$t0 + 0.1}] [expr {$ww / 2}] [expr {$t1 - 0.1}]

    # Tap tied to the source lines where the body is the source
    if {$tie} {
        set lw [expr {min(1.2, $slot - 0.9)}]
        for {set i 1} {$i < 2 * $pairs} {incr i 2} {
            set x [expr {-$ww / 2 + ($i + 0.5) * $slot}]
            stack metal1 metal4 [expr {$x - $lw / 2}] [expr {$t0 + 0.15}] [expr {$x + $lw / 2}] [expr {$t0 + 0.75}]
        }
    }

    set ::unit($name) [dict create ww $ww yb $yb yt $yt bar $bar half $half pairs $pairs slot $slot]
    return $name
}

# Block of units in rows, drain bus on top and source bus below, gate rails at both ends

proc mos_block {name model wf l nf count aspect} {
    global bus_height
    set unit [mos_unit $model $wf $l $nf $::tie_source]
    set info $::unit($unit)
    dict with info {}
    set wh [expr {$yt - $yb}]
    set rows [expr {max(1, min($count, round(sqrt($count * $ww / $wh / $aspect))))}]
    set cols [expr {int(ceil(double($count) / $rows))}]
    set rows [expr {int(ceil(double($count) / $cols))}]
    set width [expr {$cols * $ww}]
    set height [expr {$rows * $wh}]

    load $name
    set top_of [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set i [expr {$index % $cols}]
        set j [expr {$index / $cols}]
        place $unit [expr {$ww / 2 + $i * $ww}] [expr {-$yb + $j * $wh}]
        dict set top_of $i [expr {($j + 1) * $wh}]
    }

    # Buses
    set top0 [expr {$height + 0.8}]
    set bottom1 -0.8
    rect metal5 0 $top0 $width [expr {$top0 + $bus_height}]
    rect metal5 0 [expr {$bottom1 - $bus_height}] $width $bottom1
    set lw [expr {min(1.2, $slot - 0.9)}]
    for {set i 0} {$i < $cols} {incr i} {
        for {set k 0} {$k < 2 * $pairs} {incr k} {
            set x [expr {$i * $ww + ($k + 0.5) * $slot}]
            set x0 [expr {$x - $lw / 2}]
            set x1 [expr {$x + $lw / 2}]
            if {$k % 2 == 0} {
                rect metal4 $x0 [dict get $top_of $i] $x1 [expr {$top0 + $bus_height}]
                rect via4 [expr {$x0 + 0.1}] [expr {$top0 + 0.3}] [expr {$x1 - 0.1}] [expr {$top0 + $bus_height - 0.3}]
            } else {
                rect metal4 $x0 [expr {$bottom1 - $bus_height}] $x1 0
                rect via4 [expr {$x0 + 0.1}] [expr {$bottom1 - $bus_height + 0.3}] [expr {$x1 - 0.1}] [expr {$bottom1 - 0.3}]
            }
        }
    }

    # Gate rails
    set last_row_end [expr {(($count - 1) % $cols + 1) * $ww}]
    for {set j 0} {$j < $rows} {incr j} {
        set yc [expr {-$yb + $j * $wh}]
        set row_end [expr {$j == $rows - 1 ? $last_row_end : $width}]
        foreach sign {1 -1} {
            set y0 [expr {$yc + $sign * ($bar - 0.05)}]
            set y1 [expr {$yc + $sign * ($bar - 0.45)}]
            set b0 [expr {$yc + $sign * ($bar - 0.25)}]
            rect metal1 $row_end $b0 $width $y0
            rect metal1 -1.6 $y0 0 $y1
            rect metal1 $width $y0 [expr {$width + 1.6}] $y1
            rect via1 -1.5 [expr {$y0 - $sign * 0.03}] -0.5 [expr {$y1 + $sign * 0.03}]
            rect via1 [expr {$width + 0.5}] [expr {$y0 - $sign * 0.03}] [expr {$width + 1.5}] [expr {$y1 + $sign * 0.03}]
        }
    }
    rect metal2 -1.6 0 -0.4 $height
    rect metal2 [expr {$width + 0.4}] 0 [expr {$width + 1.6}] $height

    set ::block($name) [dict create width $width height $height \
        x0 -1.6 x1 [expr {$width + 1.6}] \
        y0 [expr {$bottom1 - $bus_height}] y1 [expr {$top0 + $bus_height}] \
        drain [list 0 $top0 $width [expr {$top0 + $bus_height}]] \
        source [list 0 [expr {$bottom1 - $bus_height}] $width $bottom1] \
        gate_left [list -1.6 0 -0.4 $height] \
        gate_right [list [expr {$width + 0.4}] 0 [expr {$width + 1.6}] $height] \
        units $count rows $rows cols $cols]
    return $name
}

# MIM capacitor units: m copies of w x l, each split into equal squares the kit allows
proc cap_units {w l m} {
    set pieces 1
    while {($w / $pieces) * ($l / $pieces) > 5625.0 || $w / $pieces > 75.0 || $l / $pieces > 75.0} {
        incr pieces
    }
    set cw [grid [expr {$w / $pieces}]]
    set cl [grid [expr {$l / $pieces}]]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cl wmax 75 lmax 75]
    return [list $cell [expr {$m * $pieces * $pieces}] $cw $cl]
}

# Capacitor units in a near-square array, bottom plates merged and top plates joined
proc cap_row {name w l m} {
    lassign [cap_units $w $l $m] cell count cw cl
    load $name
    set cols [expr {int(ceil(sqrt($count)))}]
    set rows [expr {int(ceil(double($count) / $cols))}]
    set pitch_x [expr {$cw + 1.4}]
    set pitch_y [expr {$cl + 1.4}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i % $cols) * $pitch_x + $pitch_x / 2}]
        set y [expr {($i / $cols) * $pitch_y + $pitch_y / 2}]
        place $cell $x $y
    }
    set width [expr {min($count, $cols) * $pitch_x}]
    set height [expr {$rows * $pitch_y}]
    rect metal5 0 0 $width $height
    if {$count > 1} {
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {$j * $pitch_y + $pitch_y / 2}]
            rect metal6 [expr {$pitch_x / 2}] [expr {$y - 2.0}] [expr {$width - $pitch_x / 2}] [expr {$y + 2.0}]
        }
        rect metal6 [expr {$pitch_x / 2 - 2.0}] [expr {$pitch_y / 2}] [expr {$pitch_x / 2 + 2.0}] [expr {$height - $pitch_y / 2}]
    }
    set ::block($name) [dict create width $width height $height count $count cw $cw cl $cl \
        middle [expr {$pitch_y / 2}] column [expr {$pitch_x / 2}]]
    return $name
}

# Kit resistor, turned to lie along x; returns the cell and its end offset
proc resistor {w l} {
    set cell [magic::gencell_makecell sg13g2::rsil w $w l $l bar 0 guard 0 vias 0]
    lassign [bounds $cell] x0 y0 x1 y1
    return [list $cell [expr {$y1 - 0.15}]]
}

# Finger split: units of about ten fingers that divide the device exactly
proc finger_unit {ng} {
    foreach nf {10 9 11 8 12 7 6 5 4 3 2} {
        if {$ng % $nf == 0 && $nf <= $ng} {return $nf}
    }
    return $ng
}

proc device_block {name device aspect} {
    set params [dict get $device params]
    set ng 1
    if {[dict exists $params ng]} {set ng [expr {int([spice_number [dict get $params ng]])}]}
    set w [um [dict get $params w]]
    set l [um [dict get $params l]]
    set wf [grid [expr {$w / $ng}]]
    set nf [finger_unit $ng]
    set count [expr {[dict get $device count] * $ng / $nf}]
    return [mos_block $name [dict get $device model] $wf $l $nf $count $aspect]
}

proc cap_block {name device} {
    set params [dict get $device params]
    return [cap_row $name [um [dict get $params w]] [um [dict get $params l]] [dict get $device count]]
}

proc value {name key} {return [dict get $::block($name) $key]}

# HV switches in series, side by side, joined node to node on metal5 and gate to gate on metal2
proc switch_chain {name devices} {
    global bus_height
    set parts {}
    foreach device $devices {
        lappend parts [device_block ${name}_[llength $parts] $device 3]
    }
    load $name
    set x 0.0
    set mids {}
    set previous {}
    foreach part $parts {
        if {$previous ne ""} {
            set x [expr {$x + [value $previous x1] + 10.0 - [value $part x0]}]
        }
        place $part $x 0
        if {$previous ne ""} {
            set gap [expr {$previous_x + [value $previous x1] + 5.0}]
            set source_y [lindex [value $previous source] 1]
            set drain_y [lindex [value $part drain] 1]
            rect metal5 [expr {$previous_x + [value $previous width] - 1.0}] $source_y [expr {$gap + 1.5}] [expr {$source_y + $bus_height}]
            rect metal5 [expr {$gap - 1.5}] $source_y [expr {$gap + 1.5}] [expr {$drain_y + $bus_height}]
            rect metal5 [expr {$gap - 1.5}] $drain_y [expr {$x + 1.0}] [expr {$drain_y + $bus_height}]
            set gate_y [expr {min([value $previous height], [value $part height]) / 2.0}]
            rect metal2 [expr {$previous_x + [value $previous width] + 0.4}] [expr {$gate_y - 1.0}] \
                [expr {$x - 0.4}] [expr {$gate_y + 1.0}]
            lappend mids [list $gap $source_y]
        }
        set previous $part
        set previous_x $x
    }
    set first [lindex $parts 0]
    set width [expr {$x + [value $previous width]}]
    set y0 [tcl::mathfunc::min {*}[lmap part $parts {value $part y0}]]
    set y1 [tcl::mathfunc::max {*}[lmap part $parts {value $part y1}]]
    set ::block($name) [dict create width $width height [value $first height] x0 -1.6 x1 [expr {$width + 1.6}] \
        y0 $y0 y1 $y1 drain [value $first drain] source [value $previous source] \
        gate_left [value $first gate_left] mids $mids]
    return $name
}

# Devices of one pair side and of the range switch

set cascode [find_device $pair_devices sg13_hv_nmos 0 [lindex $pair_ports 2]]
set common_source [find_device $pair_devices sg13_lv_nmos 0 [lindex $pair_ports 4]]
set cascode_b [find_device $pair_devices sg13_hv_nmos 0 [lindex $pair_ports 3]]
if {[dict get $cascode count] != [dict get $cascode_b count]} {
    error "pair sides differ in cascode units"
}

# Neutralisation capacitors: da to xb and db to xa, top plate on the drain
# The wiring follows the schematic, so a capacitor on its own side's node is
# drawn as such and left to the simulation to judge.
lassign [lrange $pair_ports 2 5] port_da port_db port_xa port_xb
set neutral_a {}
set neutral_b {}
set neutral_nodes {}
foreach device $pair_devices {
    if {[dict get $device model] ne "cap_cmim"} continue
    set nets [dict get $device nets]
    if {$nets eq [list $port_da $port_xb] || $nets eq [list $port_da $port_xa]} {
        set neutral_a $device
    } elseif {$nets eq [list $port_db $port_xa] || $nets eq [list $port_db $port_xb]} {
        set neutral_b $device
    } else {
        error "pair capacitor [dict get $device name] on $nets is no neutralisation capacitor (top plate on a drain)"
    }
    lappend neutral_nodes [expr {([lindex $nets 0] eq $port_da) == ([lindex $nets 1] eq $port_xb) ? "antiphase" : "own"}]
}
if {($neutral_a eq "") != ($neutral_b eq "")} {
    error "pair has a neutralisation capacitor on one side only"
}
if {[llength [lsort -unique $neutral_nodes]] > 1} {
    error "pair sides differ in the node their neutralisation capacitors reach"
}
set neutral_crossed [expr {[lindex $neutral_nodes 0] eq "antiphase"}]
if {$neutral_a ne ""} {
    foreach key {w l} {
        if {[um [dict get $neutral_a params $key]] != [um [dict get $neutral_b params $key]]} {
            error "pair sides differ in neutralisation capacitor $key"
        }
    }
    if {[dict get $neutral_a count] != [dict get $neutral_b count]} {
        error "pair sides differ in neutralisation capacitor units"
    }
}

set pullup [find_device $switch_devices sg13_hv_pmos 0 cg]
set pulldown [find_device $switch_devices sg13_lv_nmos 0 cg]

# Level shifter: latch pmos and input nmos on each of its two outputs
set shift_b [lindex [dict get $pullup nets] 1]
set latch_a [find_device $switch_devices sg13_lv_pmos 0 $shift_b]
set shift [lindex [dict get $latch_a nets] 1]
set latch_b [find_device $switch_devices sg13_lv_pmos 0 $shift]
set input_a [find_device $switch_devices sg13_lv_nmos 0 $shift_b]
set input_b [find_device $switch_devices sg13_lv_nmos 0 $shift]
if {[lindex [dict get $latch_b nets] 1] ne $shift_b} {
    error "level shifter pmos are not cross-coupled"
}
set rail_high [lindex [dict get $pullup nets] 2]
foreach device [list $latch_a $latch_b] {
    if {[lindex [dict get $device nets] 2] ne $rail_high} {
        error "level shifter pmos [dict get $device name] is not on the pull-up's rail $rail_high"
    }
}
set gate_cap [find_device $switch_devices cap_cmim 0 cg]

# Each primary short: a chain of HV switches between two capacitors to the drains,
# with a bias resistor on every node of the chain
proc other_net {nets net} {return [lindex [lsearch -all -inline -not -exact [lrange $nets 0 1] $net] 0]}
set shorts {}
foreach cap $switch_devices {
    if {[dict get $cap model] ne "cap_cmim" || [lindex [dict get $cap nets] 0] ne "da"} continue
    set node [lindex [dict get $cap nets] 1]
    set short [dict create cap_a $cap switches {} nodes [list $node] resistors {}]
    for {set hop 0} {$hop < 8} {incr hop} {
        set cap_b {}
        foreach device $switch_devices {
            set nets [dict get $device nets]
            if {[dict get $device model] eq "cap_cmim" && [lindex $nets 0] eq $node && [lindex $nets 1] eq "db"} {set cap_b $device}
        }
        if {$cap_b ne ""} break
        set next {}
        foreach device $switch_devices {
            if {[dict get $device model] ne "sg13_hv_nmos" || $device in [dict get $short switches]} continue
            lassign [dict get $device nets] drain gate source
            if {$drain eq $node} {set next $source} elseif {$source eq $node} {set next $drain} else continue
            dict lappend short switches $device
            dict set short gate $gate
            break
        }
        if {$next eq ""} {error "primary short from [dict get $cap name] ends at $node"}
        set node $next
        dict lappend short nodes $node
    }
    dict set short cap_b $cap_b
    foreach node [dict get $short nodes] {
        foreach device $switch_devices {
            set nets [dict get $device nets]
            if {[dict get $device model] eq "rsil" && $node in [lrange $nets 0 1]} {
                dict lappend short resistors $device
                dict set short bias [other_net $nets $node]
            }
        }
    }
    if {[llength [dict get $short resistors]] != [llength [dict get $short nodes]]} {
        error "primary short from [dict get $cap name] lacks a bias resistor"
    }
    dict set short res_a [lindex [dict get $short resistors] 0]
    dict set short res_b [lindex [dict get $short resistors] end]
    lappend shorts $short
}
puts "layout: [dict get $cascode count] cascode units, [llength $shorts] primary shorts"

# Control nets of the switch, one lane each
set lane_nets {}
foreach port $switch_ports {
    if {$port ni {cg da db}} {lappend lane_nets $port}
}

# Blocks

set margin 4.0
set rail 8.0
set band_gap 3.0
set block_gap 13.0

device_block cascode_block $cascode 2
device_block source_block $common_source 1
set tie_source 1
device_block pullup_block $pullup 1
device_block pulldown_block $pulldown 1
device_block latch_a_block $latch_a 1
device_block latch_b_block $latch_b 1
device_block input_a_block $input_a 1
device_block input_b_block $input_b 1
set tie_source 0
cap_block gate_cap_row $gate_cap
if {$neutral_a ne ""} {cap_block neutral_row $neutral_a}
set index 0
foreach short $shorts {
    switch_chain switch_block_$index [dict get $short switches]
    cap_block cap_a_row_$index [dict get $short cap_a]
    cap_block cap_b_row_$index [dict get $short cap_b]
    incr index
}

# Half of a pair: common source near the corner, cascode toward the centre

set cs_x [expr {$margin + 1.6}]
set cs_y [expr {-$margin - [value source_block y1]}]
set cs_right [expr {$cs_x + [value source_block width]}]
set gate_stack_x [expr {$cs_right + 1.6 + 1.0}]
set x_stack_x [expr {$gate_stack_x + 6.5}]
set hv_x [expr {$cs_right + 1.6 + $block_gap + 1.6}]
set hv_y [expr {-$margin + [value cascode_block y0]}]
set hv_width [value cascode_block width]
set hv_right [expr {$hv_x + $hv_width}]
set hv_bottom [expr {$hv_y - [value cascode_block y1]}]
set hv_top_rail [expr {$hv_y}]
set cs_bottom [expr {$cs_y + [value source_block y0]}]

# Centre: driver row and gate capacitor inside the ring, risers down the gap between the halves
# The pull-up and pull-down sit either side of the centre line, the level
# shifter's pmos beyond the pull-up and its nmos beyond the pull-down.
set left_blocks {pullup_block latch_a_block latch_b_block}
set right_blocks {pulldown_block input_a_block input_b_block}
set inverter_height 0.0
foreach part [concat $left_blocks $right_blocks] {
    set inverter_height [expr {max($inverter_height, [value $part y1] - [value $part y0])}]
}
set track_pitch 4.0
set center_width 28.0
set cg_y [expr {$hv_y - [value cascode_block height] / 2.0}]
set inverter_bottom 12.0
set inverter_top [expr {$inverter_bottom + $inverter_height}]
set track_base [expr {$inverter_top + 3.0}]
set gate_cap_bottom [expr {$track_base + 4.0 * $track_pitch + 4.0}]

set bottom [expr {min($hv_bottom, $cs_bottom)}]
set s1 [expr {$bottom - $band_gap}]
set s0 [expr {$s1 - $rail}]
set d1 [expr {$s0 - $band_gap}]
set d0 [expr {$d1 - $rail}]

# Switch band geometry, relative to the centre line
set lane_pitch 4.0
set group_top [expr {$d0 - 6.0 - 4.0 * [llength $lane_nets] - 6.0}]
set extent 0.0
set groups {}
set inner 0.0
set index 0
foreach short $shorts {
    set sw switch_block_$index
    set inner [expr {max($inner, ([value $sw x1] - [value $sw x0]) / 2.0 + 6.0)}]
    incr index
}
set common_inner $inner
set index 0
set y $group_top
foreach short $shorts {
    set sw switch_block_$index
    set inner $common_inner
    set outer_a [expr {$inner + [value cap_a_row_$index width]}]
    set outer_b [expr {$inner + [value cap_b_row_$index width]}]
    set row_height [expr {max([value $sw y1] - [value $sw y0], [value cap_a_row_$index height], [value cap_b_row_$index height])}]
    lassign [resistor [um [dict get [dict get $short res_a] params w]] [um [dict get [dict get $short res_a] params l]]] res_a_cell res_a_end
    lassign [resistor [um [dict get [dict get $short res_b] params w]] [um [dict get [dict get $short res_b] params l]]] res_b_cell res_b_end
    set res_a_y [expr {$y - $row_height - 6.0}]
    set res_b_y [expr {$res_a_y - 6.0}]
    set res_a_x [expr {-$outer_a + 6.0 + $res_a_end}]
    set res_b_x [expr {$outer_b - 6.0 - $res_b_end}]
    set extent [expr {max($extent, $outer_a, $outer_b, $res_a_x + $res_a_end + 4.0, -($res_b_x - $res_b_end) + 4.0)}]

    # Resistors of the inner nodes, one row each, left end on the node
    set mid_rows {}
    set last_y $res_b_y
    set sw_left [expr {-([value $sw x1] + [value $sw x0]) / 2.0}]
    foreach mid [value $sw mids] device [lrange [dict get $short resistors] 1 end-1] {
        lassign [resistor [um [dict get $device params w]] [um [dict get $device params l]]] cell end
        set last_y [expr {$last_y - 6.0}]
        set left [expr {$sw_left + [lindex $mid 0]}]
        lappend mid_rows [list $cell $end [expr {$left + $end}] $last_y [lindex $mid 1]]
        set extent [expr {max($extent, $left + 2.0 * $end + 4.0)}]
    }
    lappend groups [dict create top $y row_height $row_height inner $inner outer_a $outer_a outer_b $outer_b \
        res_a_cell $res_a_cell res_a_end $res_a_end res_b_cell $res_b_cell res_b_end $res_b_end \
        res_a_x $res_a_x res_a_y $res_a_y res_b_x $res_b_x res_b_y $res_b_y mid_rows $mid_rows \
        bias_jog [expr {$last_y - 4.0}] gate_jog [expr {$last_y - 8.0}]]
    set y [expr {$last_y - 14.0}]
    incr index
}
set lane_offset [expr {$extent + 6.0}]
set lane_count [llength $lane_nets]
set lanes_half [expr {$lane_offset + $lane_pitch * (($lane_count + 1) / 2) + 4.0}]
set ring_top [expr {$y - 2.0}]

# Rings of the nets that several switches share
set ring_nets {}
foreach port $lane_nets {
    set nets {}
    foreach device $core_list {
        if {[dict get $device model] ne "range_switch"} continue
        lappend nets [lindex [dict get $device nets] [lsearch $switch_ports $port]]
    }
    if {[llength [lsort -unique $nets]] == 1} {lappend ring_nets $port}
}
set ring_width 4.0
set ring_pitch 7.0
set ring_bands {}
set y $ring_top
foreach port $ring_nets {
    lappend ring_bands $port [list [expr {$y - $ring_width}] $y]
    set y [expr {$y - $ring_pitch}]
}
set depth [expr {-($y - 4.0)}]

set center [expr {max($hv_right + 1.6 + $center_width / 2.0, $lanes_half + 4.0)}]
set side [expr {2.0 * $center}]
puts "layout: side [format %.1f $side] um, band depth [format %.1f $depth] um"

load half
place source_block $cs_x $cs_y
place cascode_block $hv_x $hv_y v

# Cascode node: join the two buses on the inner edge
set top0 [expr {-$margin - $bus_height}]
rect metal5 $cs_right $top0 $hv_x -$margin
stack metal5 metal7 $x_stack_x $top0 [expr {$x_stack_x + 4.0}] -$margin

# Common-source gate up to top metal
set gate_y [expr {min($cs_y + [value source_block height] / 2.0, $top0 - 6.0)}]
rect metal2 [expr {$cs_right + 0.4}] [expr {$gate_y - 2.0}] [expr {$gate_stack_x + 4.0}] [expr {$gate_y + 2.0}]
stack metal2 metal7 $gate_stack_x [expr {$gate_y - 2.0}] [expr {$gate_stack_x + 4.0}] [expr {$gate_y + 2.0}]

# Source bus down to the corner rail in straps, since metal5 wider than 30 um needs slits
set cs_width [value source_block width]
set cs_straps [expr {max(1, int(ceil(($cs_width + 10.0) / 25.0)))}]
for {set i 0} {$i < $cs_straps} {incr i} {
    set x [expr {$cs_straps == 1 ? $cs_x + $cs_width / 2.0 : $cs_x + 5.0 + $i * ($cs_width - 10.0) / ($cs_straps - 1)}]
    rect metal5 [expr {max($cs_x, $x - 5.0)}] $s0 [expr {min($cs_right, $x + 5.0)}] [expr {$cs_bottom + $bus_height}]
}
rect metal5 0 $s0 $cs_right $s1

# Drain bus down to the drain rail on TopMetal1
set strap_count [expr {max(2, int($hv_width / 30.0))}]
set strap_xs {}
for {set i 0} {$i < $strap_count} {incr i} {
    set x [expr {$hv_x + 5.0 + $i * ($hv_width - 10.0) / ($strap_count - 1)}]
    lappend strap_xs $x
    rect metal5 [expr {$x - 5.0}] $d0 [expr {$x + 5.0}] [expr {$hv_bottom + $bus_height}]
    rect via5 [expr {$x - 4.5}] [expr {$d0 + 0.5}] [expr {$x + 4.5}] [expr {$d1 - 0.5}]
}
rect metal6 0 $d0 [expr {$center - 2.0}] $d1
set drain_pin_x [expr {($hv_x + $hv_right) / 2.0}]
stack metal6 metal7 [expr {$drain_pin_x - 3.0}] $d0 [expr {$drain_pin_x + 3.0}] $d1

# Cascode gate rail to the centre
set cg_rail [expr {$hv_right + 0.4}]
rect metal3 $cg_rail [expr {$cg_y - 1.0}] $center [expr {$cg_y + 1.0}]
rect via2 [expr {$cg_rail + 0.05}] [expr {$cg_y - 0.95}] [expr {$cg_rail + 1.15}] [expr {$cg_y + 0.95}]

# Pins of the half on top metal, down to the outer edge
rect metal7 $x_stack_x -$depth [expr {$x_stack_x + 4.0}] $top0
rect metal7 $gate_stack_x -$depth [expr {$gate_stack_x + 4.0}] [expr {$gate_y + 2.0}]
rect metal7 [expr {$drain_pin_x - 3.0}] -$depth [expr {$drain_pin_x + 3.0}] $d1
set half_pins [dict create xa [list [expr {$x_stack_x + 2.0}] -$depth] \
    ga [list [expr {$gate_stack_x + 2.0}] -$depth] da [list $drain_pin_x -$depth]]

# Side: two mirrored halves, inverter and gate capacitor in the centre, switches outside

load sector
place half 0 0
place half $side 0 h

set block_space 4.0
set edge [expr {$center - 5.0}]
foreach part $left_blocks {
    set x [expr {$edge - [value $part x1]}]
    set at($part) [list $x [expr {$inverter_top - [value $part y1]}]]
    place $part {*}$at($part)
    set edge [expr {$x + [value $part x0] - $block_space}]
}
set left_edge [expr {$edge + $block_space}]
set edge [expr {$center + 5.0}]
foreach part $right_blocks {
    set x [expr {$edge - [value $part x0]}]
    set at($part) [list $x [expr {$inverter_top - [value $part y1]}]]
    place $part {*}$at($part)
    set edge [expr {$x + [value $part x1] + $block_space}]
}
set right_edge [expr {$edge - $block_space}]

# Rectangle of a placed block's bus or gate rail
proc placed {block key} {
    lassign $::at($block) x y
    lassign [value $block $key] x0 y0 x1 y1
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}
proc middle {block key} {
    lassign [placed $block $key] x0 y0 x1 y1
    return [expr {($x0 + $x1) / 2.0}]
}

# Driver output to the cascode gate rail and the gate capacitor
set out0 [expr {$inverter_top - $bus_height}]
rect metal5 [lindex [placed pullup_block drain] 0] $out0 [lindex [placed pulldown_block drain] 2] $inverter_top
stack metal3 metal6 [expr {$center - 2.0}] $out0 [expr {$center + 2.0}] $inverter_top
rect metal3 [expr {$center - 1.0}] [expr {$cg_y - 1.0}] [expr {$center + 1.0}] $out0
set gate_cap_x [expr {$center - [value gate_cap_row width] / 2.0}]
place gate_cap_row $gate_cap_x $gate_cap_bottom
rect metal6 [expr {$center - 2.0}] $out0 [expr {$center + 2.0}] [expr {$gate_cap_bottom + [value gate_cap_row middle]}]

# Pull-down gate from the centre line
lassign [placed pulldown_block gate_left] gx0 gy0 gx1 gy1
set input_y [expr {($gy0 + $gy1) / 2.0}]
rect metal2 [expr {$center - 0.75}] [expr {$input_y - 1.0}] $gx0 [expr {$input_y + 1.0}]

# Lanes of the control nets, from the channel to the outer edge
proc lane_x {index} {
    global center lane_offset lane_pitch
    set offset [expr {$lane_offset + $lane_pitch * ($index / 2)}]
    return [expr {$index % 2 == 0 ? $center - $offset : $center + $offset}]
}
set channel_top [expr {$d0 - 6.0}]
set lane_pins [dict create]
for {set i 0} {$i < $lane_count} {incr i} {
    set x [lane_x $i]
    rect metal2 [expr {$x - 0.75}] -$depth [expr {$x + 0.75}] [expr {$channel_top - 4.0 * $i + 0.75}]
    dict set lane_pins [lindex $lane_nets $i] [list $x -$depth]
}

# Connect a point to a lane on metal3 at a given height
proc jog {net x y} {
    global lane_nets
    set lx [lane_x [lsearch $lane_nets $net]]
    rect metal3 [expr {min($x, $lx) - 0.75}] [expr {$y - 0.75}] [expr {max($x, $lx) + 0.75}] [expr {$y + 0.75}]
    rect via2 [expr {$lx - 0.7}] [expr {$y - 0.7}] [expr {$lx + 0.7}] [expr {$y + 0.7}]
    rect via2 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
}
proc channel_y {net} {
    global channel_top lane_nets
    return [expr {$channel_top - 4.0 * [lsearch $lane_nets $net]}]
}

set pulldown_gate [lindex [dict get $pulldown nets] 1]
set inverter_high $rail_high
set inverter_low [lindex [dict get $pulldown nets] 2]
rect metal2 [expr {$center - 0.75}] [channel_y $pulldown_gate] [expr {$center + 0.75}] $input_y
jog $pulldown_gate $center [channel_y $pulldown_gate]

# Sources down to a strap on each side, each strap down to its lane
set row_bottom $inverter_top
foreach part [concat $left_blocks $right_blocks] {
    set row_bottom [expr {min($row_bottom, [lindex [placed $part source] 1])}]
}
set strap1 [expr {$row_bottom - 5.0}]
set strap0 [expr {$strap1 - 3.0}]
set high_x [middle pullup_block source]
set low_x [middle pulldown_block source]
foreach part [concat $left_blocks $right_blocks] {
    set x [middle $part source]
    rect metal5 [expr {$x - 1.5}] $strap0 [expr {$x + 1.5}] [expr {[lindex [placed $part source] 1] + 1.0}]
}
rect metal5 [expr {[middle [lindex $left_blocks end] source] - 1.5}] $strap0 [expr {$high_x + 1.5}] $strap1
set low_tab [expr {$right_edge + 3.0}]
rect metal5 $low_x $strap0 [expr {$low_tab + 1.5}] $strap1
stack metal2 metal5 [expr {$high_x - 1.5}] $strap0 [expr {$high_x + 1.5}] $strap1
stack metal2 metal5 [expr {$low_x - 1.5}] $strap0 [expr {$low_x + 1.5}] $strap1
rect metal2 [expr {$high_x - 0.75}] [channel_y $inverter_high] [expr {$high_x + 0.75}] $strap1
rect metal2 [expr {$low_x - 0.75}] [channel_y $inverter_low] [expr {$low_x + 0.75}] $strap1
jog $inverter_high $high_x [channel_y $inverter_high]
jog $inverter_low $low_x [channel_y $inverter_low]

# Gate capacitor bottom plate to the low strap
rect metal5 [expr {$low_tab - 1.5}] $strap0 [expr {$low_tab + 1.5}] [expr {$gate_cap_bottom + 1.0}]

# Level shifter tracks on metal3 above the row
# Each track joins drain buses (risers on metal5) and gate rails (risers on
# metal2). Risers to an upper track cross the lower ones on their own metal.
proc track_y {index} {return [expr {$::track_base + $::track_pitch * $index}]}
proc drain_to_track {block index} {
    set x [middle $block drain]
    set y [track_y $index]
    rect metal5 [expr {$x - 1.5}] [expr {[lindex [placed $block drain] 3] - 1.0}] [expr {$x + 1.5}] [expr {$y + 1.0}]
    stack metal3 metal5 [expr {$x - 1.5}] [expr {$y - 1.0}] [expr {$x + 1.5}] [expr {$y + 1.0}]
    return $x
}
proc rail_to_track {block side index} {
    lassign [placed $block gate_$side] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y [track_y $index]
    rect metal2 $x0 $y1 $x1 [expr {$y + 0.8}]
    rect metal2 [expr {$x - 0.75}] [expr {$y - 0.8}] [expr {$x + 0.75}] [expr {$y + 0.8}]
    rect via2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    return $x
}
proc track {index points} {
    set y [track_y $index]
    rect metal3 [expr {[tcl::mathfunc::min {*}$points] - 1.5}] [expr {$y - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$points] + 1.5}] [expr {$y + 1.0}]
}
track 0 [list [drain_to_track latch_a_block 0] [drain_to_track input_a_block 0] \
    [rail_to_track pullup_block left 0] [rail_to_track latch_b_block left 0]]
track 1 [list [drain_to_track latch_b_block 1] [drain_to_track input_b_block 1] \
    [rail_to_track latch_a_block left 1]]

# Input gates: one from a drop of its own beside the centre line, the other
# from the pull-down's gate
set input_a_gate [lindex [dict get $input_a nets] 1]
set input_b_gate [lindex [dict get $input_b nets] 1]
set drop_x [expr {$center - 3.0}]
foreach {gate index part} [list $input_a_gate 2 input_a_block $input_b_gate 3 input_b_block] {
    set x [rail_to_track $part right $index]
    if {$gate eq $pulldown_gate} {
        track $index [list $x [rail_to_track pulldown_block right $index]]
        continue
    }
    set y [track_y $index]
    rect metal2 [expr {$drop_x - 0.75}] [channel_y $gate] [expr {$drop_x + 0.75}] [expr {$y + 0.8}]
    rect via2 [expr {$drop_x - 0.5}] [expr {$y - 0.5}] [expr {$drop_x + 0.5}] [expr {$y + 0.5}]
    jog $gate $drop_x [channel_y $gate]
    track $index [list $x $drop_x]
}

# Neutralisation capacitors
# Each lies on a cascode-node bus beside the centre with its bottom plate merged
# into the bus: the one on the b half's node is fed from da, its mirror on the a
# half's node from db. Each drain rises on TopMetal2 in the centre gap from the
# end of its drain bus, and the two change halves on a band of TopMetal1 that
# runs along the node buses' inner edge into the top plates.

# Draw a shape and its mirror image in the other half; what is {rect layer} or {stack from to}
proc mirrored {what x0 y0 x1 y1} {
    global side
    {*}$what $x0 $y0 $x1 $y1
    {*}$what [expr {$side - $x1}] $y0 [expr {$side - $x0}] $y1
}

if {$neutral_a ne ""} {
    set band0 -$margin
    set band1 [expr {$band0 + 9.0}]
    set band_mid [expr {($band0 + $band1) / 2.0}]
    set cross_half 6.5
    set cross_via 4.0
    set riser 6.0

    # Capacitors 3 um clear of the inverter and its rails, on both sides alike
    set reach [expr {max($center - $left_edge, $low_tab + 1.5 - $center)}]
    set neutral_x [expr {$center + $reach + 3.0}]
    set neutral_y [expr {$band0 - 0.5}]
    set neutral_top [expr {$neutral_y + [value neutral_row height]}]
    if {$neutral_top > $gate_cap_bottom - 3.0} {
        set neutral_x [expr {max($neutral_x, $gate_cap_x + [value gate_cap_row width] + 3.0)}]
    }
    if {$neutral_top > $side - $neutral_x - [value neutral_row width] - 10.0} {
        error "neutralisation capacitors too large for the inside of the ring"
    }
    place neutral_row $neutral_x $neutral_y
    place neutral_row [expr {$side - $neutral_x}] $neutral_y h

    # Risers from the drain buses' inner ends, beside the crossover
    set r1 [expr {$center - $cross_half}]
    set r0 [expr {$r1 - $riser}]
    mirrored {rect metal5} [expr {$hv_right - 1.0}] $hv_bottom $r1 [expr {$hv_bottom + $bus_height}]
    mirrored {stack metal5 metal7} $r0 $hv_bottom $r1 [expr {$hv_bottom + 2.0 * $bus_height}]
    mirrored {rect metal7} $r0 $hv_bottom $r1 $band1

    # Band from the crossover into the first column of each capacitor's top plates
    set column [expr {$side - $neutral_x - [value neutral_row column]}]
    mirrored {rect metal6} [expr {$column - 2.0}] $band0 $r1 $band1
    mirrored {rect metal6} [expr {$column - 2.0}] $band0 [expr {$column + 2.0}] \
        [expr {$neutral_y + [value neutral_row middle] + 2.0}]

    # Crossover on the centre line: da comes over in the band's upper half on
    # TopMetal2 and goes on in TopMetal1 to the b half; db takes the same shapes
    # turned half a turn about the band's centre, in its lower half
    if {$neutral_crossed} {
        set upper [list \
            metal7 $r1 [expr {$band_mid + 1.1}] [expr {$center + $cross_via}] $band1 \
            metal6 [expr {$center - $cross_via}] [expr {$band_mid + 1.1}] [expr {$center + $cross_half}] $band1 \
            via6 [expr {$center - $cross_via + 0.6}] [expr {$band_mid + 1.7}] [expr {$center + $cross_via - 0.6}] [expr {$band1 - 0.6}]]
        foreach {layer x0 y0 x1 y1} $upper {
            rect $layer $x0 $y0 $x1 $y1
            rect $layer [expr {$side - $x0}] [expr {2.0 * $band_mid - $y0}] [expr {$side - $x1}] [expr {2.0 * $band_mid - $y1}]
        }
    } else {
        mirrored {stack metal6 metal7} $r0 $band0 $r1 $band1
    }
    puts "layout: neutralisation capacitor per side [value neutral_row count] x [value neutral_row cw] x\
        [value neutral_row cl] um, [format %.2f [expr {$neutral_x - $center}]] um from the centre line"
}

# Resistor end: a metal1 pad beside the contact with a via stack on it
proc pad {point low high} {
    lassign $point x y dir
    set x0 [expr {$x - $dir * 0.3}]
    set x1 [expr {$x + $dir * 3.4}]
    rect metal1 $x0 [expr {$y - 1.2}] $x1 [expr {$y + 1.2}]
    set s0 [expr {$x + $dir * 1.0}]
    set s1 [expr {$x + $dir * 3.4}]
    stack $low $high [expr {min($s0, $s1)}] [expr {$y - 1.2}] [expr {max($s0, $s1)}] [expr {$y + 1.2}]
    return [expr {($s0 + $s1) / 2.0}]
}

# Primary shorts, stacked outward from the channel
set index 0
foreach short $shorts group $groups {
    dict with group {}
    set sw switch_block_$index
    set cap_a cap_a_row_$index
    set cap_b cap_b_row_$index

    # Switch and its two capacitors, tops aligned
    set sw_x [expr {$center - ([value $sw x1] + [value $sw x0]) / 2.0}]
    set sw_y [expr {$top - [value $sw y1]}]
    place $sw $sw_x $sw_y
    set a_x [expr {$center - $outer_a}]
    set b_x [expr {$center + $inner}]
    set a_y [expr {$top - [value $cap_a height]}]
    set b_y [expr {$top - [value $cap_b height]}]
    place $cap_a $a_x $a_y
    place $cap_b $b_x $b_y

    # Switch drain bus to the bottom plate of the drain-a capacitor
    set drain_bus [expr {$sw_y + [lindex [value $sw drain] 1]}]
    rect metal5 [expr {$center - $inner - 1.0}] $drain_bus [expr {$sw_x + 1.0}] [expr {$drain_bus + $bus_height}]

    # Switch source bus to the top plate of the drain-b capacitor
    set source_bus [expr {$sw_y + [lindex [value $sw source] 1]}]
    set sw_right [expr {$sw_x + [value $sw width]}]
    rect via5 [expr {$sw_right - 4.5}] [expr {$source_bus + 0.5}] [expr {$sw_right - 0.5}] [expr {$source_bus + $bus_height - 0.5}]
    rect metal6 [expr {$sw_right - 5.0}] $source_bus [expr {$b_x + 6.0}] [expr {$source_bus + $bus_height}]
    rect metal6 [expr {$b_x + 2.0}] $source_bus [expr {$b_x + 6.0}] [expr {$b_y + [value $cap_b middle]}]
    set sb_right [expr {$b_x + 6.0}]

    # Bias resistors
    place $res_a_cell [expr {$center + $res_a_x}] $res_a_y 90
    place $res_b_cell [expr {$center + $res_b_x}] $res_b_y 90
    set ends {}
    foreach {x y end} [list [expr {$center + $res_a_x}] $res_a_y $res_a_end [expr {$center + $res_b_x}] $res_b_y $res_b_end] {
        lappend ends [list [expr {$x - $end}] $y -1] [list [expr {$x + $end}] $y 1]
    }
    # Resistor a: outer end to the switch drain node, inner end to the bias lane
    set xa [pad [lindex $ends 0] metal1 metal5]
    rect metal5 [expr {$xa - 1.2}] $res_a_y [expr {$xa + 1.2}] [expr {$a_y + 1.0}]
    set xb [pad [lindex $ends 1] metal1 metal2]
    # Resistor b: outer end to the switch source node
    set xc [pad [lindex $ends 3] metal1 metal6]
    rect metal6 [expr {$xc - 1.2}] $res_b_y [expr {$xc + 1.2}] [expr {$b_y + [value $cap_b middle]}]
    if {$xc - 1.2 - $sb_right < 2.0} {
        rect metal6 $sb_right $source_bus [expr {$xc + 1.2}] [expr {$b_y + [value $cap_b middle]}]
    }
    set xd [pad [lindex $ends 2] metal1 metal2]
    set bias [dict get $short bias]
    rect metal2 [expr {$xb - 0.75}] $bias_jog [expr {$xb + 0.75}] $res_a_y
    rect metal2 [expr {$xd - 0.75}] $bias_jog [expr {$xd + 0.75}] $res_b_y
    jog $bias $xb $bias_jog
    jog $bias $xd $bias_jog
    foreach row $mid_rows {
        lassign $row cell end x y node_y
        place $cell [expr {$center + $x}] $y 90
        set xn [pad [list [expr {$center + $x - $end}] $y -1] metal1 metal5]
        rect metal5 [expr {$xn - 1.2}] $y [expr {$xn + 1.2}] [expr {$sw_y + $node_y + $bus_height}]
        set xm [pad [list [expr {$center + $x + $end}] $y 1] metal1 metal2]
        rect metal2 [expr {$xm - 0.75}] $bias_jog [expr {$xm + 0.75}] $y
        jog $bias $xm $bias_jog
    }

    # Switch gate down to its lane
    set gate_x [expr {$sw_x + [lindex [value $sw gate_left] 0] + 0.6}]
    rect metal2 [expr {$gate_x - 0.6}] $gate_jog [expr {$gate_x + 0.6}] [expr {$sw_y + 1.0}]
    jog [dict get $short gate] $gate_x $gate_jog

    # Drain capacitors chained to the drain rails
    set chain_a [expr {$a_x + [value $cap_a width] - 3.0}]
    rect metal6 [expr {$chain_a - 2.0}] [expr {$a_y + 2.0}] [expr {$chain_a + 2.0}] $d1
    set chain_b [expr {$b_x + 3.0}]
    rect metal5 [expr {$chain_b - 2.0}] [expr {$b_y + 1.0}] [expr {$chain_b + 2.0}] $d1
    # Join the chain to the nearest drain strap of the b half on metal5
    if {$index == 0} {
        set nearest [expr {$side - [lindex $strap_xs 0]}]
        foreach x $strap_xs {
            if {abs($side - $x - $chain_b) < abs($nearest - $chain_b)} {set nearest [expr {$side - $x}]}
        }
        rect metal5 [expr {min($chain_b - 2.0, $nearest)}] $d0 [expr {max($chain_b + 2.0, $nearest)}] $d1
    }
    incr index
}

# Rings along the side
foreach {port band} $ring_bands {
    lassign $band r0 r1
    rect metal3 0 $r0 $side $r1
}

# Corner toward the next side: corner node, cross-connected capacitor, rings
set corner_x $side
rect metal5 $corner_x $s0 [expr {$corner_x - $s0}] $s1
rect metal5 [expr {$corner_x - $s1}] $s0 [expr {$corner_x - $s0}] 0
stack metal5 metal7 [expr {$corner_x - $s1}] $s0 [expr {$corner_x - $s0}] $s1
rect metal7 [expr {$corner_x - $s1}] -$depth [expr {$corner_x - $s0}] $s1
set corner_pin [list [expr {$corner_x - ($s0 + $s1) / 2.0}] -$depth]

set cross_device {}
foreach device $core_list {
    if {[dict get $device model] eq "cap_cmim"} {set cross_device $device; break}
}
cap_block cross_row [lindex [merge_devices [list $cross_device]] 0]
load sector
set cross_x [expr {$corner_x - $d0 + 3.0}]
set cross_y [expr {$d1 + 1.0}]
place cross_row $cross_x $cross_y
rect metal6 $corner_x $d0 [expr {$cross_x + [value cross_row width] - 1.0}] $d1
rect metal6 [expr {$cross_x + 1.0}] $d0 [expr {$cross_x + [value cross_row width] - 1.0}] [expr {$cross_y + [value cross_row height] / 2.0}]
set stub_y [expr {$d1 + $band_gap}]
rect metal6 [expr {$corner_x - $d1}] $stub_y [expr {$corner_x - $d0}] 0
rect metal5 [expr {$corner_x - $d1}] $stub_y [expr {$cross_x + 2.0}] [expr {$stub_y + $rail}]
rect via5 [expr {$corner_x - $d1 + 0.5}] [expr {$stub_y + 0.5}] [expr {$corner_x - $d0 - 0.5}] [expr {$stub_y + $rail - 0.5}]
if {$stub_y + 1.0 > $cross_y + [value cross_row height] - 1.0} {
    error "cross-connected capacitor too small for the corner"
}

set supply_y [expr {$d0 - 10.0}]
set supply_pins [dict create]
foreach {port band} $ring_bands {
    lassign $band r0 r1
    rect metal3 $corner_x $r0 [expr {$corner_x - $r0}] $r1
    rect metal3 [expr {$corner_x - $r1}] $r0 [expr {$corner_x - $r0}] 0
}
foreach port {vcg vdd vss} {
    if {[dict exists $ring_bands $port]} {
        lassign [dict get $ring_bands $port] r0 r1
        stack metal3 metal7 [expr {$corner_x - $r1}] [expr {$supply_y - 4.0}] [expr {$corner_x - $r0}] $supply_y
        rect metal7 [expr {$corner_x - $r1}] [expr {$supply_y - 4.0}] [expr {$corner_x + $depth}] $supply_y
        dict set supply_pins $port [list [expr {$corner_x + $depth}] [expr {$supply_y - 2.0}]]
        set supply_y [expr {$supply_y - 10.0}]
    }
}

# Core: four sectors turned about the centre, pairs in circular order

set pair_instances {}
set switch_instances {}
foreach device $core_list {
    if {[dict get $device model] eq "pp_pair"} {lappend pair_instances $device}
    if {[dict get $device model] eq "range_switch"} {lappend switch_instances $device}
}

proc to_core {k x y} {
    global side
    set x [expr {$x - $side / 2.0}]
    set y [expr {$y - $side / 2.0}]
    for {set i 0} {$i < $k} {incr i} {lassign [list [expr {-$y}] $x] x y}
    return [list $x $y]
}
proc core_rect {layer k x0 y0 x1 y1} {
    lassign [to_core $k $x0 $y0] a0 b0
    lassign [to_core $k $x1 $y1] a1 b1
    rect $layer $a0 $b0 $a1 $b1
}

load core
set orientations {0 270 180 90}
set pins {}
for {set k 0} {$k < 4} {incr k} {
    lassign [to_core $k 0 0] x y
    place sector $x $y [lindex $orientations $k]

    set pair [lindex $pair_instances $k]
    set pair_net [dict create]
    foreach port $pair_ports net [dict get $pair nets] {dict set pair_net $port $net}
    set switch {}
    foreach device $switch_instances {
        if {[lindex [dict get $device nets] [lsearch $switch_ports da]] eq [dict get $pair_net da]} {set switch $device}
    }
    set switch_net [dict create]
    foreach port $switch_ports net [dict get $switch nets] {dict set switch_net $port $net}

    # Top-metal pins of both halves and the corner
    dict for {port point} $half_pins {
        lassign $point px py
        set width [expr {$port eq "da" ? 6.0 : 4.0}]
        lappend pins [dict get $pair_net $port] metal7 $k [expr {$px - $width / 2}] $py [expr {$px + $width / 2}] [expr {$py + 2.0}]
        set mirrored [string map {a b} $port]
        lappend pins [dict get $pair_net $mirrored] metal7 $k [expr {$side - $px - $width / 2}] $py [expr {$side - $px + $width / 2}] [expr {$py + 2.0}]
    }
    lassign $corner_pin px py
    lappend pins [dict get $pair_net sb] metal7 $k [expr {$px - $rail / 2}] $py [expr {$px + $rail / 2}] [expr {$py + 2.0}]

    # Control lanes: tie to a ring where the net is shared, pin at the edge
    foreach port $lane_nets {
        set net [dict get $switch_net $port]
        set lx [lane_x [lsearch $lane_nets $port]]
        foreach {ring band} $ring_bands {
            if {[dict get $switch_net $ring] eq $net} {
                lassign $band r0 r1
                core_rect via2 $k [expr {$lx - 0.7}] [expr {$r0 + 0.5}] [expr {$lx + 0.7}] [expr {$r1 - 0.5}]
            }
        }
        lappend pins $net metal2 $k [expr {$lx - 0.75}] -$depth [expr {$lx + 0.75}] [expr {-$depth + 2.0}]
    }
    dict for {port point} $supply_pins {
        lassign $point px py
        set pins [concat [list [dict get $switch_net $port] metal7 $k [expr {$px - 2.0}] [expr {$py - 2.0}] $px [expr {$py + 2.0}]] $pins]
    }
}

# One label for each port, on top metal where there is one
set labelled {}
foreach {net layer k x0 y0 x1 y1} $pins {
    if {$net in $labelled} continue
    lappend labelled $net
    core_rect $layer $k $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}
foreach port $core_ports {
    if {$port ni $labelled} {puts "layout: port $port has no pin"}
}

# Write the views
select top cell
lassign [box values] x0 y0 x1 y1
set area [expr {($x1 - $x0) * ($y1 - $y0)}]
writeall force
gds write core.gds
puts "layout: core [format %.1f [expr {$x1 - $x0}]] x [format %.1f [expr {$y1 - $y0}]] um, area [format %.0f $area] um2"
quit -noprompt
