set root [file normalize [file join [file dirname [info script]] ..]]
set leaves [lmap leaf {bootstrap_switch mdac_caps cmp_sampling} {file join $root build xschem $leaf.spice}]
set output [file join $root build layout sampling_front.gds]

proc fail {message} {
    puts stderr "sampling_front.tcl: $message"
    exit 1
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# NETLISTS
proc read_cards {path} {
    if {[catch {open $path} file]} {fail "cannot read $path (run make netlists)"}
    set cards {}
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    close $file
    return $cards
}

proc microns {value} {
    if {[regexp -nocase {^([-0-9.e+]+)u$} $value -> number]} {return [expr {$number * 1.0}]}
    return [expr {$value * 1e6}]
}

foreach path [list [file join $root spice sampling_front.spice] {*}$leaves] {
    set name ""
    foreach card [read_cards $path] {
        set words [regexp -all -inline {\S+} $card]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {set name [lindex $words 1]; set ports($name) [lrange $words 2 end]; set cards($name) {}}
            .ends {set name ""}
            .* {}
            default {if {$name ne ""} {lappend cards($name) $words}}
        }
    }
}

# Only kit devices and subcircuits can be drawn, so an ideal card (a wire-load estimate) stops the script.
proc expand {cell prefix netmap} {
    global ports cards instance_nets
    set instance_nets($prefix) $netmap
    set devices {}
    foreach words $cards($cell) {
        set element [lindex $words 0]
        if {![string match -nocase x* $element]} {fail "$prefix$element is an ideal element and cannot be drawn"}
        set nodes {}
        set values {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {dict set values [string tolower $key] $value} else {lappend nodes $word}
        }
        set model [lindex $nodes end]
        set nets [lmap node [lrange $nodes 0 end-1] {
            expr {[dict exists $netmap $node] ? [dict get $netmap $node] : "$prefix$node"}
        }]
        if {[info exists ports($model)]} {
            set inner {}
            foreach port $ports($model) net $nets {dict set inner $port $net}
            lappend devices {*}[expand $model "$prefix$element/" $inner]
        } else {
            if {[dict exists $values m] && [dict get $values m] != 1} {fail "$prefix$element has m > 1"}
            lappend devices [list $prefix$element $model $nets $values]
        }
    }
    return $devices
}

set top_ports $ports(sampling_front)
set identity {}
foreach port $top_ports {dict set identity $port $port}
foreach device [expand sampling_front "" $identity] {
    lassign $device path model nets values
    set schematic($path) [list $model $nets $values]
}

# net of an instance's own name, such as xcmp4/vtap_p
proc local_net {name} {
    global instance_nets
    regexp {^(.*/)([^/]+)$} $name -> instance local
    if {[dict exists $instance_nets($instance) $local]} {return [dict get $instance_nets($instance) $local]}
    return $name
}

# MIRROR IMAGES
# The n half is drawn as the mirror image of the p half about the axis y = 0, with every device and net
# exchanged for its partner.
proc mirror_device {path} {
    set path [string map {xcaps_p/ xcaps_n/ xcaps_n/ xcaps_p/ xboot_mdac_p/ xboot_mdac_n/ xboot_mdac_n/ xboot_mdac_p/
                          xboot_sub_p/ xboot_sub_n/ xboot_sub_n/ xboot_sub_p/} $path]
    if {[regexp {^(xcmp4/\w+_\w*)([pn])$} $path -> stem half]} {set path $stem[expr {$half eq "p" ? "n" : "p"}]}
    return $path
}
proc mirror_net {net} {
    set swapped {vrefp vrefn vrefn vrefp vtap9 vtap7 vtap7 vtap9}
    if {[dict exists $swapped $net]} {return [dict get $swapped $net]}
    foreach {p_part n_part} {xcaps_p/ xcaps_n/ xboot_mdac_p/ xboot_mdac_n/ xboot_sub_p/ xboot_sub_n/} {
        if {[string first $p_part $net] == 0} {return [string map [list $p_part $n_part] $net]}
        if {[string first $n_part $net] == 0} {return [string map [list $n_part $p_part] $net]}
    }
    if {[regexp {^(vin|sum|res|gmdac|gsub|g4|bottom4|xcmp4/plate)_([pn])$} $net -> stem half]} {
        return ${stem}_[expr {$half eq "p" ? "n" : "p"}]
    }
    return $net
}
proc mirror_list {list} {
    return [lmap item $list {expr {[llength $item] > 1 ? [mirror_list $item] : [mirror_device $item]}}]
}

# PLACEMENT LIST
# A row is a list of sections: nmos over substrate, or pmos in an nwell of the given bulk net. The
# devices of each row are given for the p half; the n half draws their mirror images.
# The boosted gate's devices and the boot capacitor sit at the far end, where the gate drops to the
# input switches, so that the gate track stays short.
set generator_row {
    {p vdd {tap XMck_p XMdelay_p XMrelease_pa XMrelease_pb XMkdrive_p XMoffdrive_pa tap XMoffdrive_pb XMtrack_p XMpgoff
            XMpgoff_casc XMmid tap}}
    {n vss {tap XMck_n XMdelay_n XMrelease_casc XMrelease_na XMrelease_nb tap XMkdrive_casc XMkdrive_n XMoffdrive_na
            XMoffdrive_nb XMtrack_n tap XMoff XMcasc XMpulse_b XMpulse_a XMkick XMpg XMfollow XMbot tap}}
    {p boot_top {tap XMtop XMcharge}}
}
set generator_caps {XCck XCdelay XCoff XCtrack XRck XCboot}

# Each unit's switches sit in one row beside it, the input switch nearest the unit. Row 0 serves Cf.
set unit_rows {
    {{n vss {xcaps_p/XMin0 xcaps_p/XMfb_n tap}} {p xcaps_p/vdd {tap xcaps_p/XMfb_p tap}}}
}
foreach unit {1 2 3} {
    lappend unit_rows [list \
        [list n vss [list xcaps_p/XMin$unit xcaps_p/XMhi${unit}_n xcaps_p/XMmid${unit}_n xcaps_p/XMlo${unit}_n tap]] \
        [list p xcaps_p/vdd [list tap xcaps_p/XMhi${unit}_p xcaps_p/XMmid${unit}_p xcaps_p/XMlo${unit}_p tap]]]
}
set comparator_row {
    {n vss {xcmp4/XMin_p xcmp4/XMtap_np tap}}
    {p xcmp4/vtap_p {tap xcmp4/XMtap_pp xcmp4/XMdum_pp tap}}
}

# Devices on the axis: the bottom-plate switches straddle it, the others sit beside them in each half.
set axis_devices {xcaps_p/XMdiff xcaps_n/XMdiff xcmp4/XMdiff}
set axis_half_devices {xcaps_p/XMdummy xcaps_p/XMcm xcmp4/XMcm_p}
set column_caps {xcaps_p/XCu0 xcaps_p/XCu1 xcaps_p/XCu2 xcaps_p/XCu3}
set comparator_caps {xcmp4/XCsig_p xcmp4/XCoff_p}

# CHECK AGAINST THE SCHEMATIC
set placed $axis_devices
foreach half {p n} {
    set rows [concat $unit_rows [list $comparator_row]]
    set singles [concat $axis_half_devices $column_caps $comparator_caps]
    if {$half eq "n"} {
        set rows [mirror_list $rows]
        set singles [lmap path $singles {mirror_device $path}]
    }
    foreach prefix [list xboot_mdac_$half/ xboot_sub_$half/] {
        foreach section $generator_row {
            foreach item [lindex $section 2] {if {$item ne "tap"} {lappend placed $prefix$item}}
        }
        foreach item $generator_caps {lappend placed $prefix$item}
    }
    foreach row $rows {
        foreach section $row {
            foreach item [lindex $section 2] {if {$item ne "tap"} {lappend placed $item}}
        }
    }
    lappend placed {*}$singles
}
set missing [lmap path [lsort [array names schematic]] {expr {$path in $placed ? [continue] : $path}}]
set extra [lmap path $placed {expr {[info exists schematic($path)] ? [continue] : $path}}]
set twice [lmap path [lsort $placed] {expr {[llength [lsearch -all -exact $placed $path]] > 1 ? $path : [continue]}}]
if {$missing ne "" || $extra ne "" || $twice ne ""} {
    fail "placement differs from the schematic: missing {$missing} not in schematic {$extra} placed twice {[lsort -unique $twice]}"
}

# Every device of the n half must be the mirror image of its p partner, net for net.
foreach path [lsort $placed] {
    set image [mirror_device $path]
    if {$image eq $path || ![string match *_p/* $path] && ![regexp {_p$} $path]} continue
    lassign $schematic($path) model nets
    set wanted [lmap net $nets {mirror_net $net}]
    set found [lindex $schematic($image) 1]
    if {$wanted ne $found} {fail "$image on {$found} is not the mirror image of $path on {$nets}"}
}
puts "sampling_front.tcl: [llength $placed] devices placed as in the schematic"

# FLOORPLAN
# Heights are distances y from the axis in the p half. Unit j of each side sits at height unit_y(j) in
# one column at x = column_x, with its switch row beside it, and the comparator's capacitors sit in the
# mirror-image column at x = -column_x. A ring of dummies closes the unit column.
set unit [snap [microns [dict get [lindex $schematic(xcaps_p/XCu0) 2] w]]]
set unit_pitch 22.0
set dummy_pitch 17.0
set column_x -31.0
set row_start 57.0
foreach j {0 1 2 3 4} {set unit_y($j) [expr {22.0 + $unit_pitch * $j}]}
set generator_top 34.0
set axis 166.0

# CENTROID CHECK
# Units of both sides share the array's centre, and each p unit's partner sits at its point image, so that
# the differential gain cancels a linear gradient in both directions.
set array {}
foreach j {0 1 2 3} {
    lappend array [list xcaps_p/XCu$j $column_x $unit_y($j)] [list xcaps_n/XCu$j $column_x [expr {-$unit_y($j)}]]
}
set dummies {}
foreach j {0 1 2 3 4} {
    foreach dx [list -$dummy_pitch 0 $dummy_pitch] {
        if {$dx == 0 && $j < 4} continue
        lappend dummies [list [expr {$column_x + $dx}] $unit_y($j)] [list [expr {$column_x + $dx}] [expr {-$unit_y($j)}]]
    }
}
set xs [lmap item $dummies {lindex $item 0}]
set ys [lmap item $dummies {lindex $item 1}]
set centre_x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
set centre_y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
foreach item $array {
    lassign $item path x y
    if {![string match xcaps_p/* $path]} continue
    set partner [lsearch -inline -index 0 $array [mirror_device $path]]
    lassign $partner - partner_x partner_y
    if {abs($partner_x + $x - 2 * $centre_x) > 1e-6 || abs($partner_y + $y - 2 * $centre_y) > 1e-6} {
        fail "[lindex $partner 0] at ($partner_x, $partner_y) is not the point image of $path about ($centre_x, $centre_y)"
    }
    foreach dummy $dummies {
        if {abs([lindex $dummy 0] - $x) < $unit && abs([lindex $dummy 1] - $y) < $unit} {fail "a dummy overlaps $path"}
    }
}
foreach item $array {
    lassign $item path x y
    foreach dx [list -$dummy_pitch $dummy_pitch] {
        if {[lsearch -exact $dummies [list [expr {$x + $dx}] $y]] < 0} {fail "$path has no dummy beside it"}
    }
}
foreach y [list $unit_y(4) -$unit_y(4)] {
    if {[lsearch -exact $dummies [list $column_x $y]] < 0} {fail "the unit column is open at $y"}
}
puts "sampling_front.tcl: units point-symmetric about ($centre_x, $centre_y) within [llength $dummies] dummies"

# DRAWING PRIMITIVES
# Rows and channels are drawn in a frame whose height f runs from the outer edge of a half (f = 0) to the
# axis (f = axis). fy maps it to the cell: y = axis - f in the p half, its negative in the n half.
# Flip 0 draws in cell coordinates.
set flip 0
proc fy {y} {
    if {$::flip == 0} {return $y}
    return [expr {$::flip * ($::axis - $y)}]
}
# height h above the axis in the current half
proc hy {h} {
    if {$::flip == 0} {return $h}
    return [expr {$::flip * $h}]
}
set vias {}
proc rect {layer x1 y1 x2 y2} {
    set y1 [fy $y1]
    set y2 [fy $y2]
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}
# rectangle at cell heights in the current half
proc hrect {layer x1 h1 x2 h2} {
    set y1 [hy $h1]
    set y2 [hy $h2]
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}
# Cuts are painted last, so that no later wire paints over a contact.
proc cut {layer x y {half 0.1}} {
    global vias
    set y [fy $y]
    lappend vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}
proc hcut {layer x h {half 0.1}} {
    global vias
    set y [hy $h]
    lappend vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}
proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc hpad {layer x h {half 0.2}} {
    hrect $layer [expr {$x - $half}] [expr {$h - $half}] [expr {$x + $half}] [expr {$h + $half}]
}
# via stack from Metal2 up to TopMetal1 at height h
proc htop_stack {x h} {
    foreach layer {metal2 metal3 metal4} {hpad $layer $x $h}
    hpad metal5 $x $h 0.4
    hrect metal6 [expr {$x - 0.82}] [expr {$h - 0.82}] [expr {$x + 0.82}] [expr {$h + 0.82}]
    foreach level {2 3 4} {hcut via$level $x $h}
    hcut via5 $x $h 0.31
}
proc stack {x y from to} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level <= $to} {incr level} {pad [lindex $metals [expr {$level - 1}]] $x $y}
    for {set level $from} {$level < $to} {incr level} {cut via$level $x $y}
}

set generated {}
proc place {cell x y {orientation 0}} {
    set y [fy $y]
    if {$::flip == 1 && $orientation == 0} {set orientation v}
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell $orientation child 0 0 parent [snap $x] [snap $y]
}
proc hplace {cell x h} {
    set orientation [expr {$::flip == -1 ? "v" : 0}]
    box values [snap $x] [snap [hy $h]] [snap $x] [snap [hy $h]]
    getcell $cell $orientation child 0 0 parent [snap $x] [snap [hy $h]]
}
proc generate {type args} {
    global generated
    set key [list $type {*}$args]
    if {![dict exists $generated $key]} {
        set cell [magic::gencell_makecell sg13g2::$type {*}$args]
        dict set generated $key $cell
    }
    return [dict get $generated $key]
}

# terminals: channel -> list of {net x y kind}; kind m1 is a device's Metal1, m4 a capacitor's or resistor's Metal4
set terminals [dict create]
proc terminal {channel net x y kind} {
    global terminals
    dict lappend terminals $channel [list $net [snap $x] [snap [fy $y]] $kind]
}
proc hterminal {channel net x h kind} {
    global terminals
    dict lappend terminals $channel [list $net [snap $x] [snap [hy $h]] $kind]
}

# MOS ROWS
# Every device's top edge is on the row line, gates joined along the top and taken out beside the last strip.
proc mos_size {path} {
    global schematic
    lassign $schematic($path) model nets values
    set fingers [expr {[dict exists $values ng] ? [dict get $values ng] : 1}]
    set width [snap [expr {[microns [dict get $values w]] / $fingers}]]
    set length [snap [microns [dict get $values l]]]
    return [list $model $width $length $fingers [expr {$fingers * ($length + 0.38) / 2.0}]]
}

proc draw_row {row prefix side start top channel} {
    global schematic
    set distance $start
    foreach section $row {
        lassign $section kind bulk items
        set bulk_net [expr {$kind eq "n" ? "vss" : [local_net $prefix$bulk]}]
        set first $distance
        set deepest 1.5
        foreach item $items {
            if {$item eq "tap"} {
                set centre [expr {$distance + 0.5}]
                set x [expr {$side * $centre}]
                set low [expr {$top - 1.44}]
                set high [expr {$top - 0.44}]
                set diffusion [expr {$kind eq "n" ? "psubdiff" : "nsubdiff"}]
                rect $diffusion [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
                rect metal1 [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
                lappend ::contacts [list ${diffusion}cont [expr {$x - 0.43}] [fy [expr {$low + 0.07}]] [expr {$x + 0.43}] [fy [expr {$high - 0.07}]]]
                terminal $channel $bulk_net $x [expr {$top - 0.59}] m1
                set distance [expr {$distance + 1.0 + 0.8}]
                continue
            }
            set path $prefix$item
            lassign [mos_size $path] model width length fingers half
            lassign [lindex $schematic($path) 1] drain gate source body
            if {$body ne $bulk_net} {fail "$path has its body on $body, but is drawn over $bulk_net"}
            set pitch [expr {2 * $half + 1.08}]
            set centre [expr {$distance + 0.13 + $half}]
            set x [expr {$side * $centre}]
            set y [expr {$top - ($width / 2.0 + 0.275)}]
            place [generate $model w $width l $length nf $fingers conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0] $x $y
            set deepest [expr {max($deepest, $width + 0.6)}]
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set net [expr {$strip % 2 ? $source : $drain}]
                terminal $channel $net [expr {$x + $side * ($strip - $fingers / 2.0) * ($length + 0.38)}] [expr {$top - 0.59}] m1
            }
            rect metal1 [expr {$x + $side * ($half - 0.2)}] [expr {$top - 0.23}] [expr {$x + $side * ($half + 0.65)}] [expr {$top - 0.07}]
            rect metal1 [expr {$x + $side * ($half + 0.35)}] [expr {$top - 0.4}] [expr {$x + $side * ($half + 0.65)}] $top
            terminal $channel $gate [expr {$x + $side * ($half + 0.5)}] [expr {$top - 0.2}] m1
            set ::gate_at($path) [list [snap [expr {$x + $side * ($half + 0.5)}]] [snap [fy $top]]]
            set distance [expr {$distance + $pitch}]
        }
        if {$kind eq "p"} {
            rect nwell [expr {$side * ($first - 0.4)}] [expr {$top - $deepest - 0.3}] [expr {$side * ($distance - 0.2)}] [expr {$top - 0.06}]
        }
        set distance [expr {$distance + 2.2}]
    }
}

# CAPACITORS AND RESISTORS
# A generator capacitor's top plate (TopMetal1) is taken out through TopVia1 on the side nearer x = 0,
# its bottom plate (Metal5) on the far side.
proc draw_cap {path dx y side channel} {
    global schematic
    lassign $schematic($path) model nets values
    lassign $nets top_net bottom_net
    set size [snap [microns [dict get $values w]]]
    set x [expr {$side * $dx}]
    place [generate cap_cmim w $size l $size] $x $y
    set plate [expr {$size / 2.0 + 0.6}]
    set edge [expr {$y + ($size / 2.0 - 0.2)}]
    set near [expr {$x - $side * ($plate + 1.98)}]
    rect metal6 [expr {$near - $side * 0.82}] $edge [expr {$x - $side * ($size / 2.0 - 0.7)}] [expr {$edge - 1.64}]
    set via_y [expr {$edge - 0.82}]
    pad metal5 $near $via_y 0.4
    pad metal4 $near $via_y 0.2
    cut via5 $near $via_y 0.31
    cut via4 $near $via_y
    terminal $channel $top_net $near $via_y m4
    set far [expr {$x + $side * ($plate + 0.8)}]
    set bottom_y [expr {$y + ($plate - 0.4)}]
    rect metal5 [expr {$x + $side * ($plate - 0.5)}] [expr {$bottom_y - 0.4}] [expr {$far + $side * 0.3}] [expr {$bottom_y + 0.4}]
    pad metal4 $far $bottom_y 0.2
    cut via4 $far $bottom_y
    terminal $channel $bottom_net $far $bottom_y m4
}

# A dummy unit has both plates joined by TopVia1 and tied to vss through a tab on its right, so LVS drops it.
proc draw_dummy {x y size} {
    place [generate cap_cmim w $size l $size] $x $y
    set plate [expr {$size / 2.0 + 0.6}]
    rect metal5 [expr {$x + $plate - 0.5}] [expr {$y - 0.82}] [expr {$x + $plate + 1.2}] [expr {$y + 0.82}]
    rect metal6 [expr {$x + $size / 2.0 - 0.7}] [expr {$y - 0.82}] [expr {$x + $plate + 1.2}] [expr {$y + 0.82}]
    cut via5 [expr {$x + $plate + 0.5}] $y 0.31
    pad metal4 [expr {$x + $plate + 0.5}] $y
    cut via4 [expr {$x + $plate + 0.5}] $y
}

proc draw_resistor {path dx y side channel} {
    global schematic
    lassign $schematic($path) model nets values
    set width [snap [microns [dict get $values w]]]
    set length [snap [microns [dict get $values l]]]
    set x [expr {$side * $dx}]
    place [generate rppd w $width l $length bar 0 guard 0] $x $y 90
    set end [expr {$length / 2.0 + 0.24}]
    foreach net [lrange $nets 0 1] sign {-1 1} {
        set end_x [expr {$x + $side * $sign * $end}]
        stack $end_x $y 1 4
        terminal $channel $net $end_x $y m4
    }
    set ends [lsort -real [list [fy [expr {$y - 0.43}]] [fy [expr {$y + 0.43}]]]]
    lappend ::resistors [list [expr {$x - $length / 2.0 - 0.61}] [lindex $ends 0] [expr {$x + $length / 2.0 + 0.61}] [lindex $ends 1]]
}

# Axis device: gate contacts at both ends of the fingers, centred at (x, h), strips listed left to right.
proc axis_device {path x h} {
    lassign [mos_size $path] model width length fingers half
    hplace [generate $model w $width l $length nf $fingers conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0] $x $h
    return [lmap strip [lsearch -all [lrepeat [expr {$fingers + 1}] 0] 0] {
        expr {$x + ($strip - $fingers / 2.0) * ($length + 0.38)}
    }]
}
# Metal1 pad beside a gate bar, with a via to Metal2
proc gate_pad {x h} {
    hrect metal1 [expr {$x - 0.15}] [expr {$h - 0.25}] [expr {$x + 0.15}] [expr {$h + 0.25}]
    hcut via1 $x $h
    hpad metal2 $x $h 0.15
}

# 1 um substrate tie centred at (x, h), under Metal1 with a via to Metal2
proc substrate_tie {x h} {
    global contacts
    hrect psubdiff [expr {$x - 0.5}] [expr {$h - 0.5}] [expr {$x + 0.5}] [expr {$h + 0.5}]
    hrect metal1 [expr {$x - 0.5}] [expr {$h - 0.5}] [expr {$x + 0.5}] [expr {$h + 0.5}]
    set y [hy $h]
    lappend contacts [list psubdiffcont [expr {$x - 0.43}] [expr {$y - 0.43}] [expr {$x + 0.43}] [expr {$y + 0.43}]]
    hcut via1 $x $h
}

load sampling_front_parts
set contacts {}
set resistors {}

# CHANNELS
# Every channel lists its tracks by slot, nearest the row first. Nets whose tracks never overlap share
# a slot, and both generators of a half use the same slots. The boosted gate takes the innermost track,
# beside vin, and no clock runs within ten tracks of it.
set generator_tracks {
    phi2_t 0 phi2_n 1 phi1_t 2 vdd 3 ck 4 ckb 5 ckd 6 release_top 7 off_on 8 track_on 9 pulse_mid 9 gate_mid 10
    bot_on 11 pgate_top 11 pgate 12 boot_top 13 kick_on 13 release_mid 13 off_top 13 boot_bot 14 kick_top 14
    vss 15 vin 16 gate 17
}
set unit_tracks {top 0 vin 1 gate 2 vss 3 vdd 4 vrefp 5 vcm 6 vrefn 7 hi 8 hi_n 9 mid 10 mid_n 11 lo 12 lo_n 13}
set feedback_tracks {top 0 vin 1 gate 2 vss 3 vdd 4 res 5 phi2_t 6 phi2_n 7}
set comparator_tracks {plate 0 vin 1 gate 2 vss 3 vtap 4 phi2_t 5 phi2_n 6}

# channel -> {base flip slots}, slots by net
set channels [dict create]
proc channel {name base flip table} {
    global channels
    set slots [dict create]
    foreach {net slot} $table {dict set slots $net $slot}
    dict set channels $name [list $base $flip $slots]
}
proc track_y {name net} {
    global channels axis
    lassign [dict get $channels $name] base direction slots
    if {![dict exists $slots $net]} {fail "$net has no track in channel $name"}
    return [snap [expr {$direction * ($axis - ($base + 0.35 + 0.7 * [dict get $slots $net]))}]]
}

# net and device of the half being drawn, given by their p names
proc side_net {net} {expr {$::image ? [mirror_net $net] : $net}}
proc side_device {path} {expr {$::image ? [mirror_device $path] : $path}}

foreach half {p n} direction {1 -1} {
    set flip $direction
    set image [expr {$half eq "n"}]

    # GENERATOR BAND
    # Both generators of a half are mirror images about x = 0: the MDAC's at x < 0, the sub-ADC's at x > 0.
    set table {}
    foreach {net slot} $generator_tracks {
        switch -- $net {
            gate {lappend table [side_net gmdac_p] $slot [side_net gsub_p] $slot}
            vin {lappend table [side_net vin_p] $slot}
            phi2_t - phi2_n - phi1_t - vdd - vss {lappend table $net $slot}
            default {lappend table xboot_mdac_$half/$net $slot xboot_sub_$half/$net $slot}
        }
    }
    channel generator_$half [expr {$generator_top + 0.8}] $direction $table
    foreach {prefix side} [list xboot_mdac_$half/ -1 xboot_sub_$half/ 1] {
        set distance 3.0
        foreach name $generator_caps {
            set path $prefix$name
            if {[string match XR* $name]} {
                set length [microns [dict get [lindex $schematic($path) 2] l]]
                draw_resistor $path [expr {$distance + $length / 2.0 + 1.0}] 1.0 $side generator_$half
                set distance [expr {$distance + $length + 4.0}]
            } else {
                set size [microns [dict get [lindex $schematic($path) 2] w]]
                set dx [expr {$distance + 3.6 + $size / 2.0 + 0.6}]
                draw_cap $path $dx [expr {26.0 - $size / 2.0 - 0.6}] $side generator_$half
                set distance [expr {$dx + $size / 2.0 + 0.6 + 2.0}]
            }
        }
        draw_row $generator_row $prefix $side 3.0 $generator_top generator_$half
    }

    # UNIT ROWS
    # Row j's line sits 1 um above unit j's centre, so that its devices stand beside the unit and its
    # tracks run below, the top-plate track first at the height of the unit's tab.
    foreach j {0 1 2 3} {
        set row [lindex $unit_rows $j]
        if {$image} {set row [mirror_list $row]}
        set top [expr {$axis - $unit_y($j) - 1.0}]
        set table {}
        foreach {net slot} [expr {$j == 0 ? $feedback_tracks : $unit_tracks}] {
            switch -- $net {
                top {lappend table xcaps_$half/top$j $slot}
                vin {lappend table vin_$half $slot}
                gate {lappend table gmdac_$half $slot}
                res {lappend table res_$half $slot}
                vrefp - vrefn {lappend table [side_net $net] $slot}
                hi - mid - lo {lappend table $net$j $slot}
                hi_n - mid_n - lo_n {lappend table [string range $net 0 end-2]${j}_n $slot}
                default {lappend table $net $slot}
            }
        }
        channel unit${j}_$half [expr {$top + 0.8}] $direction $table
        draw_row $row "" -1 $row_start $top unit${j}_$half
    }

    # COMPARATOR ROW
    set row $comparator_row
    if {$image} {set row [mirror_list $row]}
    set top [expr {$axis - $unit_y(0) - 1.0}]
    set table {}
    foreach {net slot} $comparator_tracks {
        switch -- $net {
            plate {lappend table xcmp4/plate_$half $slot}
            vin {lappend table vin_$half $slot}
            gate {lappend table gsub_$half $slot}
            vtap {lappend table [side_net vtap9] $slot}
            default {lappend table $net $slot}
        }
    }
    channel comparator_$half [expr {$top + 0.8}] $direction $table
    draw_row $row "" 1 $row_start $top comparator_$half

    # UNIT COLUMN
    # Each unit's Metal5 plate (its top plate) is taken out by a tab on the side of its switch row,
    # straight onto the first track. The TopMetal1 plates (the summing node) are joined down the column.
    # The units are drawn where the centroid check found them.
    foreach item $array {
        lassign $item path x y
        if {$y * $direction < 0} continue
        set j [string index $path end]
        set top_net [lindex $schematic($path) 1 1]
        set h [expr {abs($y)}]
        hplace [generate cap_cmim w $unit l $unit] $x $h
        set tab_x [expr {$x - $unit / 2.0 - 0.6 - 0.7}]
        set tab_h [expr {$h + 1.0 - 0.8 - 0.35}]
        hrect metal5 [expr {$tab_x - 0.4}] [expr {$tab_h - 0.4}] [expr {$x - $unit / 2.0 - 0.3}] [expr {$tab_h + 0.4}]
        hpad metal4 $tab_x $tab_h
        hcut via4 $tab_x $tab_h
        if {[track_y unit${j}_$half $top_net] != [snap [hy $tab_h]]} {fail "the tab of $path is off its track"}
        hterminal unit${j}_$half $top_net $tab_x $tab_h m4
    }
    # The bar runs on past unit 3 as far as it does between units, so that every unit sees the same bar.
    hrect metal6 [expr {$column_x - 0.82}] 3.0 [expr {$column_x + 0.82}] [expr {$unit_y(3) + $unit_pitch / 2.0 - 1.0}]

    # COMPARATOR CAPACITORS
    # Csig sits just above the axis, its TopMetal1 plate (the bottom node) dropping straight onto its
    # switch, and reaches Coff's Metal5 plate through TopVia1 below Coff. Coff's Metal5 plate is the
    # bottom node too: a Metal4 plane on Csig's plate net lies under it, so that its substrate
    # capacitance becomes coupling to the sampled plate (22 fF, in parallel with Csig) instead of
    # load on the bottom node, which would lower k.
    set signal_x [expr {-$column_x}]
    foreach name {XCsig_p XCoff_p} {
        set size_of($name) [snap [microns [dict get [lindex $schematic(xcmp4/$name) 2] w]]]
    }
    set signal_plate [expr {$size_of(XCsig_p) / 2.0 + 0.6}]
    set offset_plate [expr {$size_of(XCoff_p) / 2.0 + 0.6}]
    set signal_h [expr {3.5 + 0.85 + $signal_plate}]
    set offset_h [expr {$signal_h + $signal_plate + 3.6 + $offset_plate}]
    hplace [generate cap_cmim w $size_of(XCsig_p) l $size_of(XCsig_p)] $signal_x $signal_h
    hplace [generate cap_cmim w $size_of(XCoff_p) l $size_of(XCoff_p)] $signal_x $offset_h
    set offset_bottom [expr {$offset_h - $offset_plate}]
    set link_h [expr {$offset_bottom - 2.2}]
    hrect metal5 [expr {$signal_x - 0.5}] [expr {$link_h - 0.5}] [expr {$signal_x + 0.5}] [expr {$offset_bottom + 0.3}]
    hcut via5 $signal_x $link_h 0.31
    hrect metal6 [expr {$signal_x - 0.82}] [expr {$signal_h + $size_of(XCsig_p) / 2.0 - 1.0}] [expr {$signal_x + 0.82}] [expr {$link_h + 0.82}]
    set label_at(g4_$half) [list metal6 $signal_x [hy $offset_h]]

    set shield_x [expr {$signal_x + $offset_plate + 1.0}]
    hrect metal4 [expr {$signal_x - $offset_plate - 1.0}] [expr {$offset_bottom - 1.0}] $shield_x [expr {$offset_h + $offset_plate + 1.0}]
    set tab_x [expr {$signal_x + $signal_plate + 1.25}]
    set tab_h [expr {$signal_h + $signal_plate - 0.4}]
    hrect metal4 [expr {$tab_x - 0.7}] [expr {$tab_h - 0.5}] $shield_x [expr {$offset_bottom - 1.0}]
    hrect metal5 [expr {$signal_x + $size_of(XCsig_p) / 2.0 + 0.3}] [expr {$tab_h - 0.4}] [expr {$tab_x + 0.4}] [expr {$tab_h + 0.4}]
    hpad metal4 $tab_x $tab_h
    hcut via4 $tab_x $tab_h
    set plate_h [expr {$unit_y(0) + 1.0 - 0.8 - 0.35}]
    hpad metal4 [expr {$shield_x - 0.25}] $plate_h
    hterminal comparator_$half xcmp4/plate_$half [expr {$shield_x - 0.25}] $plate_h m4

    # AXIS DEVICES BESIDE THE SWITCHES
    # Heights of the clock and vcmi wires that run along the axis to the centre
    set phi1a_h 10.9
    set phi1e_n_h 11.6
    set vcmi_h 12.3
    set sum_net [side_net sum_p]
    # The dummy's strips end 5.23 um short of the column, and the common-mode switch sits 2.23 um
    # beyond its far end.
    lassign [mos_size [side_device xcaps_p/XMdummy]] - dummy_width - - dummy_half
    set dummy_x [expr {$column_x - 5.23 - $dummy_half}]
    set cm_x [expr {$dummy_x - $dummy_half - 2.23}]
    set dummy_h [expr {3.18 + $dummy_width / 2.0}]
    set stack_x $column_x
    set phi1e_n_x [expr {$column_x - 4.3}]

    # summing-node bar: every strip of the dummy, the drain of the common-mode switch
    set strips [axis_device [side_device xcaps_p/XMdummy] $dummy_x $dummy_h]
    foreach x $strips {hcut via1 $x 3.5}
    set strips [axis_device [side_device xcaps_p/XMcm] $cm_x 4.0]
    hcut via1 [lindex $strips 0] 3.5
    hrect metal2 [expr {[lindex $strips 0] - 0.15}] 3.35 [expr {$column_x + 3.0}] 3.65
    htop_stack $stack_x 3.5
    set label_at($sum_net) [list metal2 [expr {$column_x + 2.0}] [hy 3.5]]

    # common-mode switch: vcmi and phi1a_t up to their wires
    hcut via1 [lindex $strips 1] 5.3
    hrect metal2 [expr {[lindex $strips 1] - 0.13}] 5.15 [expr {[lindex $strips 1] + 0.13}] [expr {$vcmi_h + 0.15}]
    hcut via2 [lindex $strips 1] $vcmi_h
    set gate_h [expr {4.0 + 2.0 + 0.22}]
    hrect metal1 [expr {$cm_x - 1.15}] 6.14 [expr {$cm_x - 0.1}] 6.3
    gate_pad [expr {$cm_x - 1.0}] $gate_h
    hrect metal2 [expr {$cm_x - 1.13}] $gate_h [expr {$cm_x - 0.87}] [expr {$phi1a_h + 0.15}]
    hcut via2 [expr {$cm_x - 1.0}] $phi1a_h
    set gate_at([side_device xcaps_p/XMcm]) [list [expr {$cm_x - 1.0}] [snap [hy $gate_h]]]
    hrect metal1 [expr {$cm_x - 0.7}] [expr {4.0 - 2.3}] [expr {$cm_x + 0.7}] [expr {4.0 - 2.14}]

    # dummy: phi1e_n from its upper gate bar
    set gate_h [expr {$dummy_h + $dummy_width / 2.0 + 0.22}]
    if {$gate_h > $phi1a_h - 0.8} {fail "the dummy's gate bar at $gate_h runs into the axis wires"}
    hrect metal1 [expr {$dummy_x + $dummy_half - 0.3}] [expr {$gate_h - 0.08}] [expr {$phi1e_n_x + 0.15}] [expr {$gate_h + 0.08}]
    gate_pad $phi1e_n_x $gate_h
    hrect metal2 [expr {$phi1e_n_x - 0.13}] $gate_h [expr {$phi1e_n_x + 0.13}] [expr {$phi1e_n_h + 0.15}]
    hcut via2 $phi1e_n_x $phi1e_n_h
    hrect metal3 [expr {$phi1e_n_x - 0.25}] [expr {$phi1e_n_h - 0.15}] -2.25 [expr {$phi1e_n_h + 0.15}]
    hcut via3 -2.4 $phi1e_n_h

    # comparator's common-mode switch, the mirror image of the MDAC's: its gate bar sits at the same
    # height, so that both phi1a_t wires are equally long
    set cm_x [expr {-$cm_x}]
    set stack_x [expr {-$column_x + 2.5}]
    set half_width [expr {[lindex [mos_size [side_device xcmp4/XMcm_p]] 1] / 2.0}]
    set cm_h [expr {6.0 - $half_width}]
    set strips [axis_device [side_device xcmp4/XMcm_p] $cm_x $cm_h]
    hcut via1 [lindex $strips 0] $cm_h
    hrect metal2 [expr {[lindex $strips 0] - 0.13}] 3.35 [expr {[lindex $strips 0] + 0.13}] [expr {$cm_h + 0.15}]
    hrect metal2 [expr {$stack_x - 0.2}] 3.35 [expr {[lindex $strips 0] + 0.13}] 3.65
    hcut via1 [lindex $strips 1] $cm_h
    hrect metal2 [expr {[lindex $strips 1] - 0.13}] [expr {$cm_h - 0.15}] [expr {[lindex $strips 1] + 0.13}] [expr {$vcmi_h + 0.15}]
    hcut via2 [lindex $strips 1] $vcmi_h
    set gate_h [expr {$cm_h + $half_width + 0.22}]
    hrect metal1 [expr {$cm_x + 0.1}] [expr {$gate_h - 0.08}] [expr {$cm_x + 1.15}] [expr {$gate_h + 0.08}]
    gate_pad [expr {$cm_x + 1.0}] $gate_h
    hrect metal2 [expr {$cm_x + 0.87}] $gate_h [expr {$cm_x + 1.13}] [expr {$phi1a_h + 0.15}]
    hcut via2 [expr {$cm_x + 1.0}] $phi1a_h
    set gate_at([side_device xcmp4/XMcm_p]) [list [expr {$cm_x + 1.0}] [snap [hy $gate_h]]]
    set low_bar [expr {$cm_h - $half_width - 0.22}]
    hrect metal1 [expr {$cm_x - 0.7}] [expr {$low_bar - 0.08}] [expr {$cm_x + 0.7}] [expr {$low_bar + 0.08}]
    htop_stack $stack_x 3.5
    hrect metal2 [expr {$stack_x - 0.13}] 1.85 [expr {$stack_x + 0.13}] 3.5
    hrect metal6 [expr {$stack_x - 0.82}] 3.0 [expr {$stack_x + 0.82}] [expr {$signal_h - $size_of(XCsig_p) / 2.0 + 1.0}]

    # wires along the axis to the centre
    set mdac_cm [expr {-$cm_x}]
    hrect metal3 [expr {$mdac_cm - 1.25}] [expr {$phi1a_h - 0.15}] [expr {-$mdac_cm + 1.25}] [expr {$phi1a_h + 0.15}]
    hrect metal3 [expr {$mdac_cm + 0.255 - 0.25}] [expr {$vcmi_h - 0.15}] [expr {-$mdac_cm + 0.255 + 0.25}] [expr {$vcmi_h + 0.15}]
    hcut via3 -0.8 $phi1a_h
    hcut via3 0.8 $vcmi_h

    # DUMMIES
    foreach dummy $dummies {
        lassign $dummy x y
        if {$y * $direction > 0} {draw_dummy $x [expr {$axis - abs($y)}] $unit}
    }
}
set flip 0
unset image

# BOTTOM-PLATE SWITCHES ON THE AXIS
# Each is drawn across the axis: the strips of the p node are joined above it, those of the n node below,
# and phi1e_t reaches both gate bars from the side facing x = 0.
proc across_axis {paths x_list pad_x clock_h} {
    global schematic
    set ends {}
    foreach path $paths x $x_list {
        lassign [mos_size $path] model width length fingers half
        lassign [lindex $schematic($path) 1] drain gate source
        set strips [axis_device $path $x 0.0]
        # Short fingers are joined beyond the gate bars, so that neither node's bar crosses the other's strips.
        foreach strip $strips index [lsearch -all $strips *] {
            set sign [expr {$index % 2 ? -1 : 1}]
            if {$width > 4} {
                hcut via1 $strip [expr {$sign * 3.5}]
            } else {
                hcut via1 $strip [expr {$sign * ($width / 2.0 - 0.4)}]
                hrect metal2 [expr {$strip - 0.13}] [expr {$sign * ($width / 2.0 - 0.55)}] [expr {$strip + 0.13}] [expr {$sign * ($width / 2.0 + 0.85)}]
            }
        }
        lappend ends [expr {$x - $half - 0.13}] [expr {$x + $half + 0.13}]
        set gate_h [expr {$width / 2.0 + 0.22}]
    }
    set low [tcl::mathfunc::min {*}$ends]
    set high [tcl::mathfunc::max {*}$ends]
    foreach sign {1 -1} {
        hrect metal1 [expr {min($low, $pad_x)}] [expr {$sign * ($gate_h - 0.08)}] [expr {max($high, $pad_x)}] [expr {$sign * ($gate_h + 0.08)}]
        gate_pad $pad_x [expr {$sign * $gate_h}]
    }
    hrect metal2 [expr {$pad_x - 0.13}] [expr {-$clock_h}] [expr {$pad_x + 0.13}] $clock_h
    hcut via2 $pad_x 0.0
    return [list $low $high]
}
# The comparator's clock wire runs as far along the axis as the MDAC's, past its shorter fingers.
# The MDAC's phi1e_t riser sits 4.4 um from the column, where the summing nodes' unequal coupling to it
# cancels their unequal coupling to phi1e_n. At 3.6 um the two edges left 0.11 fC on the summing nodes,
# a 0.11 mV input offset in the stage bench.
set mdac_pad [expr {$column_x + 4.4}]
set clock_h [expr {[lindex [mos_size xcaps_p/XMdiff] 1] / 2.0 + 0.22}]
lassign [across_axis {xcaps_p/XMdiff xcaps_n/XMdiff} [list [expr {$column_x - 1.6}] [expr {$column_x + 1.6}]] $mdac_pad $clock_h] low high
foreach sign {1 -1} {hrect metal2 $low [expr {$sign * 3.5 - 0.15}] $high [expr {$sign * 3.5 + 0.15}]}
set comparator_pad [expr {-$mdac_pad}]
lassign [across_axis {xcmp4/XMdiff} [list [expr {-$column_x}]] $comparator_pad $clock_h] low high
foreach sign {1 -1} {hrect metal2 $low [expr {$sign * 1.85 - 0.15}] [expr {-$column_x + 2.5 + 0.13}] [expr {$sign * 1.85 + 0.15}]}
hrect metal3 [expr {$mdac_pad - 0.25}] -0.15 [expr {$comparator_pad + 0.25}] 0.15
set label_at(phi1e_t) {metal3 0.0 0.0}

# Substrate ties beside the bottom-plate switches on the axis, joined by Metal2 to the vss line at x = 1.6
set tie_x [expr {$column_x + 6.0}]
foreach sign {1 -1} {
    foreach x [list $tie_x [expr {-$tie_x}]] {substrate_tie $x [expr {$sign * 1.5}]}
    hrect metal2 [expr {$tie_x - 0.15}] [expr {$sign * 1.5 - 0.15}] [expr {-$tie_x + 0.15}] [expr {$sign * 1.5 + 0.15}]
    hpad metal3 1.6 [expr {$sign * 1.5}]
    hcut via2 1.6 [expr {$sign * 1.5}]
    hcut via3 1.6 [expr {$sign * 1.5}]
}

# VERTICAL LINES
# Each line joins the tracks of one net in the channels listed, on Metal4, at a fixed x. The lines at
# the far left carry the DAC selects, references and supplies to both halves; the boosted gate and vin
# run from the generator channel down past the input switches; phi1_t crosses at x = 0.
set gate_x [expr {[lindex $gate_at(xcaps_p/XMin0) 0] - 0.4}]
set vin_x [expr {-$row_start + 0.6}]
set lines {}
foreach half {p n} {
    lappend lines [list gmdac_$half $gate_x [lmap j {generator 0 1 2 3} {expr {$j eq "generator" ? "generator_$half" : "unit${j}_$half"}}]]
    lappend lines [list vin_$half $vin_x [lmap j {generator 0 1 2 3} {expr {$j eq "generator" ? "generator_$half" : "unit${j}_$half"}}]]
    lappend lines [list gsub_$half [expr {-$gate_x}] [list generator_$half comparator_$half]]
    lappend lines [list vin_$half [expr {-$vin_x}] [list generator_$half comparator_$half]]
}
set both {}
foreach j {0 1 2 3} {lappend both unit${j}_p unit${j}_n}
set left -84.0
set index 0
foreach net {vss vdd phi2_t phi2_n} {
    set reach [concat generator_p generator_n [expr {$net in {phi2_t phi2_n} ? {unit0_p unit0_n} : $both}]]
    lappend lines [list $net [expr {$left - 0.8 * $index}] $reach]
    incr index
}
foreach net {vrefp vcm vrefn} {
    lappend lines [list $net [expr {$left - 0.8 * $index}] [lrange $both 2 end]]
    incr index
}
foreach j {1 2 3} {
    foreach net {hi mid lo} {
        foreach suffix {"" _n} {
            lappend lines [list $net$j$suffix [expr {$left - 0.8 * $index}] [list unit${j}_p unit${j}_n]]
            incr index
        }
    }
}
foreach net {vss phi2_t phi2_n} {
    set index [lsearch {vss phi2_t phi2_n} $net]
    lappend lines [list $net [expr {-$left + 0.8 * $index}] {generator_p generator_n comparator_p comparator_n}]
}
lappend lines [list phi1_t 0.0 {generator_p generator_n}]
lappend lines [list vss 1.6 {generator_p generator_n}]
set tab [expr {$unit / 2.0 + 0.6 + 0.5}]
foreach dx [list -$dummy_pitch $dummy_pitch] {
    lappend lines [list vss [expr {$column_x + $dx + $tab}] {generator_p generator_n}]
}
lappend lines [list vss [expr {$column_x + $tab}] {generator_p} $unit_y(4)] [list vss [expr {$column_x + $tab}] {generator_n} -$unit_y(4)]

# Substrate ties on the axis at the centre of the summing-node dummies and at its mirror image, so that
# every part of the dummies and of both common-mode switches lies within 20 um of a tie (LU.b), which
# the ties beside the bottom-plate switches do not give. Each is joined by Metal2 along the axis to the
# vss line at the cell's edge on its own side.
foreach x [list $dummy_x [expr {-$dummy_x}]] line_x [list $left [expr {-$left}]] {
    substrate_tie $x 0.0
    hrect metal2 $x -0.15 $line_x 0.15
    hpad metal2 $x 0.0
    foreach layer {metal2 metal3} {hpad $layer $line_x 0.0}
    foreach level {2 3} {hcut via$level $line_x 0.0}
}

# TRACKS
# A track spans its terminals and the lines that reach it; tracks that share a slot must not overlap.
set spans [dict create]
dict for {channel list} $terminals {
    foreach one $list {dict lappend spans $channel,[lindex $one 0] [lindex $one 1]}
}
foreach line $lines {
    lassign $line net x reach
    foreach channel $reach {dict lappend spans $channel,$net $x}
}
set tracks [dict create]
set used [dict create]
dict for {key xs} $spans {
    lassign [split $key ,] channel net
    set y [track_y $channel $net]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < 1.0} {set low [expr {($low + $high) / 2.0 - 0.5}]; set high [expr {$low + 1.0}]}
    foreach other [expr {[dict exists $used $channel,$y] ? [dict get $used $channel,$y] : {}}] {
        lassign $other other_net other_low other_high
        if {$low < $other_high + 0.8 && $other_low < $high + 0.8} {fail "$net and $other_net overlap on one track of $channel"}
    }
    dict lappend used $channel,$y [list $net $low $high]
    dict set tracks $channel,$net [list $y $low $high]
    box values [snap [expr {$low - 0.25}]] [snap [expr {$y - 0.15}]] [snap [expr {$high + 0.25}]] [snap [expr {$y + 0.15}]]
    paint metal3
    if {![info exists label_at($net)]} {set label_at($net) [list metal3 [expr {($low + $high) / 2.0}] $y]}
}

# STRAPS
dict for {channel list} $terminals {
    foreach one $list {
        lassign $one net x y kind
        set track_y [lindex [dict get $tracks $channel,$net] 0]
        box values [snap [expr {$x - ($kind eq "m1" ? 0.13 : 0.15)}]] [snap [expr {min($y, $track_y) - 0.15}]] \
            [snap [expr {$x + ($kind eq "m1" ? 0.13 : 0.15)}]] [snap [expr {max($y, $track_y) + 0.15}]]
        if {$kind eq "m1"} {
            paint metal2
            lappend vias [list via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]
            lappend vias [list via2 [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}]]
        } else {
            paint metal4
            lappend vias [list via3 [expr {$x - 0.1}] [expr {$track_y - 0.1}] [expr {$x + 0.1}] [expr {$track_y + 0.1}]]
        }
    }
}
foreach line $lines {
    lassign $line net x reach end
    set ys [concat [lmap channel $reach {lindex [dict get $tracks $channel,$net] 0}] $end]
    box values [snap [expr {$x - 0.15}]] [snap [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]] \
        [snap [expr {$x + 0.15}]] [snap [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]]
    paint metal4
    foreach y [lrange $ys 0 [llength $reach]-1] {lappend vias [list via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]]}
}

# Crossings of the axis at the centre: phi1a_t, vcmi and phi1e_n
foreach {net x h} [list phi1a_t -0.8 $phi1a_h vcmi 0.8 $vcmi_h phi1e_n -2.4 $phi1e_n_h] {
    box values [snap [expr {$x - 0.15}]] [snap [expr {-$h - 0.15}]] [snap [expr {$x + 0.15}]] [snap [expr {$h + 0.15}]]
    paint metal4
    set label_at($net) [list metal4 $x 0.0]
}

# MIRROR CHECK
# The MDAC path and the drawn sub-ADC path are mirror images about x = 0: every generator terminal, the
# input and common-mode switches' gates, the bottom-plate switches' clock pads and the gate and vin lines.
set mirrored 0
foreach half {p n} {
    set mdac [dict get $terminals generator_$half]
    foreach one $mdac {
        lassign $one net x y kind
        if {![string match xboot_mdac_* $net] && $net ni [list gmdac_$half]} continue
        set partner [string map {xboot_mdac_ xboot_sub_ gmdac_ gsub_} $net]
        if {[lsearch -exact $mdac [list $partner [snap [expr {-$x}]] $y $kind]] < 0} {fail "$net at ($x, $y) has no mirror image"}
        incr mirrored
    }
    foreach {left right} [list xcaps_$half/XMin0 xcmp4/XMin_$half xcaps_$half/XMcm xcmp4/XMcm_$half] {
        lassign $gate_at($left) left_x left_y
        lassign $gate_at($right) right_x right_y
        if {abs($left_x + $right_x) > 0.01 || abs($left_y - $right_y) > 0.01} {fail "the gates of $left and $right are not mirror images"}
        incr mirrored
    }
    foreach net [list gmdac_$half vin_$half] partner [list gsub_$half vin_$half] {
        set left [lsearch -inline -index 0 $lines $net]
        set right [lsearch -inline -index 1 [lsearch -all -inline -index 0 $lines $partner] [expr {-[lindex $left 1]}]]
        if {$right eq ""} {fail "the $net line has no mirror image"}
        set left_ys [lmap channel [lrange [lindex $left 2] 0 1] {lindex [dict get $tracks $channel,$net] 0}]
        set right_ys [lmap channel [lindex $right 2] {lindex [dict get $tracks $channel,$partner] 0}]
        if {$left_ys ne $right_ys} {fail "the $net and $partner lines differ in length"}
        incr mirrored
    }
}
puts "sampling_front.tcl: $mirrored generator terminals, gates and lines checked as mirror images"

foreach contact [concat $contacts $vias] {
    lassign $contact layer x1 y1 x2 y2
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# FLAT CELL
flatten -nolabels sampling_front
load sampling_front
cellname delete sampling_front_parts

# PORTS
select top cell
lassign [box values] left bottom right top
set stub_y [expr {$top + 2.0}]
foreach port $top_ports {
    if {[info exists label_at($port)]} {
        lassign $label_at($port) layer x y
    } else {
        # a port that no device uses (phi1_n, phi1a_n) gets a stub of its own
        set layer metal3
        set x [expr {$left + 0.5}]
        set y [expr {$stub_y + 0.15}]
        box values [snap $left] [snap $stub_y] [snap [expr {$left + 1.0}]] [snap [expr {$stub_y + 0.3}]]
        paint metal3
        set stub_y [expr {$stub_y + 1.0}]
    }
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $port c $layer
    port make
}

# RESISTOR IMPLANT BLOCK
# Magic does not write EXTBlock (111/0) around rppd, so it goes in as a mask hint.
units microns
property MASKHINTS_EXTBLOCK [lmap value [concat {*}$resistors] {snap $value}]

# OUTPUT
select top cell
lassign [box values] left bottom right top
puts "sampling_front.tcl: cell [format %.1f [expr {$right - $left}]] x [format %.1f [expr {$top - $bottom}]] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
