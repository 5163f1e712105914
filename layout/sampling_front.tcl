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

# PLACEMENT LIST
# A row is a list of sections: nmos over substrate, or pmos in an nwell of the given bulk net.
set generator_row {
    {n vss {tap XMbot XMfollow XMpg XMkick XMpulse_a XMpulse_b XMcasc XMoff tap XMck_n XMdelay_n XMrelease_casc XMrelease_na
            XMrelease_nb tap XMkdrive_casc XMkdrive_n XMoffdrive_na XMoffdrive_nb XMtrack_n tap}}
    {p vdd {tap XMck_p XMdelay_p XMrelease_pa XMrelease_pb XMkdrive_p XMoffdrive_pa tap XMoffdrive_pb XMtrack_p XMpgoff
            XMpgoff_casc XMmid tap}}
    {p boot_top {tap XMcharge XMtop}}
}
set generator_caps {XCboot XCck XCdelay XCoff XCtrack XRck}

# The first three devices of each side are mirror pairs: bottom-plate switch, common-mode switch, input switch.
# The input switches sit between taps, away from the summing-node strips, and every one has the same neighbours.
set mirrored_count 3
set mdac_row {
    {n vss {xcaps_p/XMdiff xcaps_p/XMcm xcaps_p/XMin0 tap xcaps_p/XMin1 xcaps_p/XMin2 xcaps_p/XMin3 tap xcaps_p/XMdummy tap
            xcaps_p/XMfb_n xcaps_p/XMhi1_n xcaps_p/XMmid1_n xcaps_p/XMlo1_n xcaps_p/XMhi2_n xcaps_p/XMmid2_n tap
            xcaps_p/XMlo2_n xcaps_p/XMhi3_n xcaps_p/XMmid3_n xcaps_p/XMlo3_n tap}}
    {p xcaps_p/vdd {tap xcaps_p/XMfb_p xcaps_p/XMhi1_p xcaps_p/XMmid1_p xcaps_p/XMlo1_p xcaps_p/XMhi2_p tap xcaps_p/XMmid2_p
            xcaps_p/XMlo2_p xcaps_p/XMhi3_p xcaps_p/XMmid3_p xcaps_p/XMlo3_p tap}}
}
set comparator_row {
    {n vss {xcmp4/XMdiff xcmp4/XMcm_p xcmp4/XMin_p tap xcmp4/XMtap_np tap}}
    {p xcmp4/vtap_p {tap xcmp4/XMtap_pp xcmp4/XMdum_pp}}
}
set comparator_caps {xcmp4/XCsig_p xcmp4/XCoff_p}

# Unit capacitors, bottom row first: p and n units alternate so that both sides share one centroid.
# The array is also its own mirror image about the p/n axis with p and n exchanged.
set unit_array {
    {dummy dummy dummy dummy dummy dummy}
    {dummy xcaps_p/XCu0 xcaps_n/XCu1 xcaps_p/XCu2 xcaps_n/XCu3 dummy}
    {dummy xcaps_n/XCu0 xcaps_p/XCu1 xcaps_n/XCu2 xcaps_p/XCu3 dummy}
    {dummy dummy dummy dummy dummy dummy}
}

# HALVES
# The p half is drawn above the axis y = 0 and the n half below it as its exact mirror image, with every
# device and net exchanged for its partner. The MDAC path is drawn left of the input pins (side -1), the
# sub-ADC path right of them, as its mirror image.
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
set halves [list \
    [list 1 {xboot_mdac_p/ -1 xboot_sub_p/ 1} $mdac_row $comparator_row $comparator_caps {3 2}] \
    [list -1 {xboot_mdac_n/ -1 xboot_sub_n/ 1} [mirror_list $mdac_row] [mirror_list $comparator_row] \
        [mirror_list $comparator_caps] {0 1}]]

# CHECK AGAINST THE SCHEMATIC
set placed {}
foreach half $halves {
    lassign $half direction band mdac comparator caps
    foreach {prefix side} $band {
        foreach section $generator_row {
            foreach item [lindex $section 2] {if {$item ne "tap"} {lappend placed $prefix$item}}
        }
        foreach item $generator_caps {lappend placed $prefix$item}
    }
    foreach section [concat $mdac $comparator] {
        foreach item [lindex $section 2] {if {$item ne "tap"} {lappend placed $item}}
    }
    lappend placed {*}$caps
}
foreach array_row $unit_array {
    foreach item $array_row {if {$item ne "dummy"} {lappend placed $item}}
}

# A device that is its own mirror image (xcmp4/XMdiff) is drawn once, in the p half.
foreach path [lsort -unique $placed] {
    set image [mirror_device $path]
    if {$image eq $path} {
        set placed [lreplace $placed [lsearch -exact $placed $path] [lsearch -exact $placed $path]]
        continue
    }
    lassign $schematic($path) model nets
    set wanted [lmap net $nets {mirror_net $net}]
    set found [lindex $schematic($image) 1]
    if {$wanted ne $found && [lreplace $wanted 0 2 {*}[lreverse [lrange $wanted 0 2]]] ne $found} {
        fail "$image on {$found} is not the mirror image of $path on {$nets}"
    }
}
set missing [lmap path [lsort [array names schematic]] {expr {$path in $placed ? [continue] : $path}}]
set extra [lmap path $placed {expr {[info exists schematic($path)] ? [continue] : $path}}]
set twice [lmap path [lsort $placed] {expr {[llength [lsearch -all -exact $placed $path]] > 1 ? $path : [continue]}}]
if {$missing ne "" || $extra ne "" || $twice ne ""} {
    fail "placement differs from the schematic: missing {$missing} not in schematic {$extra} placed twice {[lsort -unique $twice]}"
}

proc centroid {side} {
    global unit_array
    set sum_column 0.0
    set sum_row 0.0
    set count 0
    foreach array_row $unit_array row [lsearch -all $unit_array *] {
        foreach item $array_row column [lsearch -all $array_row *] {
            if {[string match $side/* $item]} {
                set sum_column [expr {$sum_column + $column}]
                set sum_row [expr {$sum_row + $row}]
                incr count
            }
        }
    }
    return [list [expr {$sum_column / $count}] [expr {$sum_row / $count}] $count]
}
set rows [llength $unit_array]
set columns [llength [lindex $unit_array 0]]
set middle [list [expr {($columns - 1) / 2.0}] [expr {($rows - 1) / 2.0}]]
foreach side {xcaps_p xcaps_n} {
    lassign [centroid $side] column row count
    if {$count != 4 || [list $column $row] != $middle} {fail "unit capacitors of $side are not common-centroid ($column, $row) against $middle"}
}
foreach array_row $unit_array row [lsearch -all $unit_array *] {
    foreach item $array_row column [lsearch -all $array_row *] {
        if {($row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1) && $item ne "dummy"} {
            fail "unit array edge at ($column, $row) holds $item, not a dummy"
        }
    }
}
puts "sampling_front.tcl: [llength $placed] devices placed as in the schematic"

# DRAWING PRIMITIVES
# A half is drawn in its own frame, from its generator band up to the axis at frame height $axis, and fy
# maps it to the cell: upward for the n half, mirrored for the p half. Flip 0 draws in cell coordinates.
set flip 0
set axis 0.0
proc fy {y} {
    if {$::flip == 0} {return $y}
    return [expr {$::flip * ($::axis - $y)}]
}
set vias {}
proc rect {layer x1 y1 x2 y2} {
    set y1 [fy $y1]
    set y2 [fy $y2]
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}
# Cuts are painted last, so that no later wire paints over a contact.
proc cut {layer x y {half 0.1}} {
    global vias
    set y [fy $y]
    lappend vias [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}
proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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
proc generate {type args} {
    global generated
    set key [list $type {*}$args]
    if {![dict exists $generated $key]} {
        set cell [magic::gencell_makecell sg13g2::$type {*}$args]
        dict set generated $key $cell
    }
    return [dict get $generated $key]
}

# terminals: net -> list of {channel x y kind}; kind m1 is a device's Metal1, m4 a capacitor's or resistor's Metal4
set terminals [dict create]
proc terminal {channel net x y kind} {
    global terminals
    dict lappend terminals $net [list $channel [snap $x] [snap [fy $y]] $kind]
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

proc draw_row {row prefix side start top channel {pairs {}}} {
    global schematic
    set distance $start
    set index 0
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
                incr index
                continue
            }
            set path $prefix$item
            lassign [mos_size $path] model width length fingers half
            lassign [lindex $schematic($path) 1] drain gate source body
            if {$body ne $bulk_net} {fail "$path has its body on $body, but is drawn over $bulk_net"}
            set pitch [expr {2 * $half + 1.08}]
            if {$index < [llength $pairs]} {set pitch [expr {max($pitch, [lindex $pairs $index])}]}
            set centre [expr {$distance + 0.13 + $half}]
            # A mirror pair shares one slot width, and both gates sit at its far end.
            if {$index < [llength $pairs]} {set centre [expr {$distance + $pitch - 0.95 - $half}]}
            set x [expr {$side * $centre}]
            set y [expr {$top - ($width / 2.0 + 0.275)}]
            # The second half keeps an empty slot for a device drawn once, and straps the mirror image of
            # its strips on Metal2 alone, so that both of its nets see the same wiring.
            set strap m1
            if {$path in $::drawn} {
                set strap m2
                lassign [list [mirror_net $drain] [mirror_net $source]] drain source
            } else {
                place [generate $model w $width l $length nf $fingers conn_gates 1 botc 0 viasrc 0 viadrn 0 viagate 0] $x $y
                lappend ::drawn $path
            }
            set deepest [expr {max($deepest, $width + 0.6)}]
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set net [expr {$strip % 2 ? $source : $drain}]
                terminal $channel $net [expr {$x + $side * ($strip - $fingers / 2.0) * ($length + 0.38)}] [expr {$top - 0.59}] $strap
            }
            rect metal1 [expr {$x + $side * ($half - 0.2)}] [expr {$top - 0.23}] [expr {$x + $side * ($half + 0.65)}] [expr {$top - 0.07}]
            rect metal1 [expr {$x + $side * ($half + 0.35)}] [expr {$top - 0.4}] [expr {$x + $side * ($half + 0.65)}] $top
            terminal $channel $gate [expr {$x + $side * ($half + 0.5)}] [expr {$top - 0.2}] m1
            set ::gate_at($path) [snap [expr {$x + $side * ($half + 0.5)}]]
            set distance [expr {$distance + $pitch}]
            incr index
        }
        if {$kind eq "p"} {
            rect nwell [expr {$side * ($first - 0.4)}] [expr {$top - $deepest - 0.3}] [expr {$side * ($distance - 0.2)}] [expr {$top - 0.06}]
        }
        set distance [expr {$distance + 2.2}]
    }
}

# CAPACITORS AND RESISTORS
# Plates are taken out by tabs beside the plate: the top plate (TopMetal1) through TopVia1 on the side nearer
# the axis, the bottom plate (Metal5) on the far side. Level 1 tabs reach further, so that two rows of units
# can pass their straps down one gap.
proc draw_cap {path dx y side direction level channel} {
    global schematic
    lassign $schematic($path) model nets values
    lassign $nets top_net bottom_net
    set size [snap [microns [dict get $values w]]]
    set x [expr {$side * $dx}]
    place [generate cap_cmim w $size l $size] $x $y
    cap_tabs $x $y $size $side $direction $level $channel $top_net $bottom_net
}

proc cap_tabs {x y size side direction level channel top_net bottom_net} {
    set plate [expr {$size / 2.0 + 0.6}]
    set edge [expr {$y + $direction * ($size / 2.0 - 0.2)}]
    set near [expr {$x - $side * ($plate + 1.98 + 0.8 * $level)}]
    rect metal6 [expr {$near - $side * 0.82}] $edge [expr {$x - $side * ($size / 2.0 - 0.2 - 0.5)}] [expr {$edge - $direction * 1.64}]
    set via_y [expr {$edge - $direction * 0.82}]
    pad metal5 $near $via_y 0.4
    pad metal4 $near $via_y 0.2
    cut via5 $near $via_y 0.31
    cut via4 $near $via_y
    terminal $channel $top_net $near $via_y m4
    set far [expr {$x + $side * ($plate + 0.8 + 0.8 * $level)}]
    set bottom_y [expr {$y + $direction * ($plate - 0.4)}]
    rect metal5 [expr {$x + $side * ($plate - 0.5)}] [expr {$bottom_y - 0.4}] [expr {$far + $side * 0.3}] [expr {$bottom_y + 0.4}]
    pad metal4 $far $bottom_y 0.2
    cut via4 $far $bottom_y
    terminal $channel $bottom_net $far $bottom_y m4
    return [list $near $far]
}

# A dummy unit has both plates joined by TopVia1 and floats, so LVS drops it.
proc draw_dummy {x y size} {
    place [generate cap_cmim w $size l $size] $x $y
    set plate [expr {$size / 2.0 + 0.6}]
    rect metal5 [expr {$x + $plate - 0.5}] [expr {$y - 0.82}] [expr {$x + $plate + 1.2}] [expr {$y + 0.82}]
    rect metal6 [expr {$x + $size / 2.0 - 0.7}] [expr {$y - 0.82}] [expr {$x + $plate + 1.2}] [expr {$y + 0.82}]
    cut via5 [expr {$x + $plate + 0.5}] $y 0.31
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

# FLOORPLAN
# tracks kept free in each channel of a half: generator band, then switch row
set reserved {19 47}
set shielded {sum_p sum_n}
set unit [snap [microns [dict get [lindex $schematic(xcaps_p/XCu0) 2] w]]]
set unit_pitch [expr {$unit + 1.2 + 6.0}]
set generator_top 34.0
set switch_top [expr {$generator_top + 0.8 + 0.7 * [lindex $reserved 0] + 2.0 + 11.0}]
set array_bottom [expr {$switch_top + 0.8 + 0.7 * [lindex $reserved 1] + 4.0}]
set axis [snap [expr {$array_bottom + $unit_pitch * $rows / 2}]]
set pair_pitches {}
foreach row [list $mdac_row $comparator_row] {
    set items [lrange [lindex $row 0 2] 0 [expr {$mirrored_count - 1}]]
    lappend pair_pitches [lmap path $items {expr {2 * [lindex [mos_size $path] 4] + 1.08}}]
}
set pairs [lmap left [lindex $pair_pitches 0] right [lindex $pair_pitches 1] {expr {max($left, $right)}}]

load sampling_front_parts
set contacts {}
set resistors {}
set drawn {}
set array_straps {}
set unit_nets {}
set channels {}
foreach half $halves {
    lassign $half flip band mdac comparator caps array_rows

    # GENERATOR BAND
    set channel [llength $channels]
    foreach {prefix side} $band {
        set distance 3.0
        foreach name $generator_caps {
            set path $prefix$name
            if {[string match XR* $name]} {
                set length [microns [dict get [lindex $schematic($path) 2] l]]
                draw_resistor $path [expr {$distance + $length / 2.0 + 1.0}] 1.0 $side $channel
                set distance [expr {$distance + $length + 4.0}]
            } else {
                set size [microns [dict get [lindex $schematic($path) 2] w]]
                set dx [expr {$distance + 3.6 + $size / 2.0 + 0.6}]
                draw_cap $path $dx [expr {26.0 - $size / 2.0 - 0.6}] $side 1 0 $channel
                set distance [expr {$dx + $size / 2.0 + 0.6 + 2.0}]
            }
        }
        draw_row $generator_row $prefix $side 3.0 $generator_top $channel
    }
    lappend channels [list [expr {$generator_top + 0.8}] $flip]

    # SWITCH ROW
    set channel [llength $channels]
    draw_row $mdac "" -1 2.0 $switch_top $channel $pairs
    draw_row $comparator "" 1 2.0 $switch_top $channel $pairs
    lappend channels [list [expr {$switch_top + 0.8}] $flip]

    # UNIT ARRAY AND COMPARATOR CAPACITORS
    set array_right -2.0
    foreach row $array_rows level {-1 0} {
        foreach item [lindex $unit_array $row] column [lsearch -all [lindex $unit_array $row] *] {
            set x [expr {$array_right - $unit_pitch * ($columns - 1 - $column) - $unit_pitch / 2.0}]
            set cy [expr {$array_bottom + $unit_pitch * ($level + 1) + $unit_pitch / 2.0}]
            if {$item eq "dummy"} {
                draw_dummy $x $cy $unit
            } else {
                lassign [lindex $schematic($item) 1] top_net bottom_net
                place [generate cap_cmim w $unit l $unit] $x $cy
                lappend array_straps {*}[cap_tabs $x $cy $unit -1 -1 $level $channel $top_net $bottom_net]
                lappend unit_nets $bottom_net
            }
        }
    }

    # A vss strap runs down every gap of the array between the summing-node strap of one column and the
    # unit strap of the next, so that each unit sees the same wiring whatever its neighbours.
    set plate [expr {$unit / 2.0 + 0.6}]
    set shield_y [expr {$array_bottom + $unit_pitch * 1.5}]
    for {set column 0} {$column < $columns - 1} {incr column} {
        set x [expr {$array_right - $unit_pitch * ($columns - 1 - $column) - $unit_pitch / 2.0}]
        set near [expr {$x + $plate + 1.98}]
        set far [expr {$x + $unit_pitch - $plate - 0.8}]
        terminal $channel vss [expr {($near + $far) / 2.0}] $shield_y m4
    }
    set distance 6.0
    foreach path $caps {
        set size [microns [dict get [lindex $schematic($path) 2] w]]
        set dx [expr {$distance + 2.8 + $size / 2.0 + 0.6}]
        draw_cap $path $dx [expr {$array_bottom + 2.0 + $size / 2.0 + 0.6}] 1 -1 0 $channel
        set distance [expr {$dx + $size / 2.0 + 0.6 + 3.0}]
    }
}
set flip 0

# SPINES
# A net met in more than one channel is joined by a Metal4 spine beyond the content, on each side where it has
# terminals. The two nets of a pair share one spine place when each stays in its own half. A pair that crosses
# the axis gets two adjacent spines of equal length, and vss spines on both sides of them.
select top cell
lassign [box values] left bottom right top
set margin [expr {max(-$left, $right) + 3.0}]
proc partner {net} {
    return [string map {xboot_mdac_ xboot_sub_ xboot_sub_ xboot_mdac_ gmdac_ gsub_ gsub_ gmdac_} $net]
}
proc spine_key {net} {
    return [string map {xboot_sub_ xboot_mdac_ gsub_ gmdac_} $net]
}
set shared {}
set crossing {}
dict for {net list} $terminals {
    set used [lsort -unique [lmap one $list {lindex $one 0}]]
    if {[llength $used] < 2} continue
    set halves_used [lsort -unique [lmap channel $used {expr {$channel / 2}}]]
    if {[llength $halves_used] > 1 && [mirror_net $net] ne $net} {
        if {[string match *_p* $net] || $net eq "vrefp"} {lappend crossing [spine_key $net]}
    } else {
        lappend shared [lindex [lsort [list [spine_key $net] [spine_key [mirror_net $net]]]] 0]
    }
}
set order {}
foreach net [lsort -unique $crossing] {
    if {$net in $shielded} {lappend order vss $net vss [spine_key [mirror_net $net]]} else {lappend order vss $net [spine_key [mirror_net $net]]}
}
lappend order vss {*}[lsort -unique $shared]
set spines [dict create]
dict for {net list} $terminals {
    set indices [lsearch -all -exact $order [spine_key $net]]
    if {$indices eq ""} {set indices [lsearch -all -exact $order [spine_key [mirror_net $net]]]}
    foreach side {-1 1} {
        if {$net ne "vss" && [lsearch -exact [lmap one $list {expr {[lindex $one 1] * $side > 0}}] 1] < 0} continue
        foreach index $indices {dict lappend spines $net [snap [expr {$side * ($margin + 0.8 * $index)}]]}
    }
}

# TRACKS
# Tracks are given out in the p half's channels and copied to the mirrored channel of the n half. A shielded
# net gets two tracks in a channel, one next to the switch row for its device strips and one next to the
# array for its capacitor straps, joined by its spine. Its straps then stay short and never run along
# another net's strap.
proc track_of {net kind} {
    if {$net in $::shielded && $kind eq "m4"} {return $net:array}
    return $net
}
proc mirror_track {name} {
    lassign [split $name :] net place
    return [join [concat [list [mirror_net $net]] $place] :]
}
proc track_keys {net} {
    global tracks
    return [concat [dict keys $tracks *,$net] [dict keys $tracks *,$net:array]]
}
set span_of [dict create]
set spans {}
dict for {net list} $terminals {
    foreach one $list {
        lassign $one channel x y kind
        dict lappend track_xs $channel,[track_of $net $kind] $x
    }
}
dict for {key xs} $track_xs {
    set net [lindex [split [lindex [split $key ,] 1] :] 0]
    if {[dict exists $spines $net]} {lappend xs {*}[dict get $spines $net]}
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    if {$high - $low < 1.0} {set low [expr {($low + $high) / 2.0 - 0.5}]; set high [expr {$low + 1.0}]}
    dict set span_of $key [list $low $high]
}

# Every unit's track spans the whole array and the two summing-node tracks span the same length, so that
# each unit strap crosses both summing nodes alike.
set array_low [tcl::mathfunc::min {*}$array_straps]
set array_high [tcl::mathfunc::max {*}$array_straps]
dict for {key span} $span_of {
    lassign [split $key ,] channel name
    lassign $span low high
    if {$name in $unit_nets} {
        set low [expr {min($low, $array_low)}]
        set high [expr {max($high, $array_high)}]
    }
    if {[dict exists $span_of $channel,[mirror_track $name]]} {
        if {[lindex [split $name :] 0] in $shielded} {
            lassign [dict get $span_of $channel,[mirror_track $name]] other_low other_high
            set low [expr {min($low, $other_low)}]
            set high [expr {max($high, $other_high)}]
        }
    }
    lappend spans [list $channel $low $high $name]
}
set tracks [dict create]
set slots [dict create]
set rails [dict create]
proc track_free {used slot low high {rail 0}} {
    if {![dict exists $used $slot]} {return 1}
    foreach interval [dict get $used $slot] {
        lassign $interval other_low other_high other_rail
        if {$rail && $other_rail} continue
        if {$low < $other_high + 0.8 && $other_low < $high + 0.8} {return 0}
    }
    return 1
}
proc track_y {channel slot} {
    lassign [lindex $::channels $channel] base direction
    return [snap [expr {$direction * ($::axis - ($base + 0.35 + 0.7 * $slot))}]]
}
foreach channel [lsearch -all $channels *] {
    set limit [lindex $reserved [expr {$channel % 2}]]
    set used [dict create]
    set own [lmap span $spans {expr {[lindex $span 0] == $channel ? $span : [continue]}}]
    set first [lmap span $own {expr {[lindex $span 3] in $shielded ? $span : [continue]}}]
    set last [lmap span $own {expr {[string match *:array [lindex $span 3]] ? $span : [continue]}}]
    set rest [lmap span $own {expr {$span in $first || $span in $last ? [continue] : $span}}]
    foreach span [concat [lsort -real -index 1 $first] [lsort -real -index 1 $rest] [lsort -real -index 1 $last]] {
        lassign $span channel low high net
        set shield [expr {[lindex [split $net :] 0] in $shielded}]
        set rail_low [expr {$low - 0.8}]
        set rail_high [expr {$high + 0.8}]
        if {$channel >= 2} {
            if {![dict exists $slots [expr {$channel - 2}],[mirror_track $net]]} {fail "$net in channel $channel has no mirror image"}
            set slot [dict get $slots [expr {$channel - 2}],[mirror_track $net]]
            if {![track_free $used $slot $low $high]} {fail "$net overlaps another net on track $slot of channel $channel"}
        } elseif {$shield} {
            set slot 1
            while {![track_free $used $slot $low $high] || ![track_free $used [expr {$slot - 1}] $rail_low $rail_high 1]
                   || ![track_free $used [expr {$slot + 1}] $rail_low $rail_high 1]} {incr slot}
        } else {
            set slot 0
            while {![track_free $used $slot $low $high]} {incr slot}
            if {[dict exists $slots $channel,[partner $net]]} {
                set wanted [dict get $slots $channel,[partner $net]]
                if {[track_free $used $wanted $low $high]} {set slot $wanted}
            }
        }
        if {$shield} {
            foreach rail_slot [list [expr {$slot - 1}] [expr {$slot + 1}]] {
                if {![track_free $used $rail_slot $rail_low $rail_high 1]} {fail "shield of $net overlaps track $rail_slot of channel $channel"}
                dict lappend used $rail_slot [list $rail_low $rail_high 1]
                dict lappend rails $channel [list [track_y $channel $rail_slot] $rail_low $rail_high]
                if {$rail_slot >= $limit} {fail "channel $channel needs more than $limit tracks"}
            }
        }
        dict lappend used $slot [list $low $high 0]
        dict set slots $channel,$net $slot
        if {$slot >= $limit} {fail "channel $channel needs more than $limit tracks"}
        set track_y [track_y $channel $slot]
        dict set tracks $channel,$net [list $track_y $low $high]
        rect metal3 [expr {$low - 0.25}] [expr {$track_y - 0.15}] [expr {$high + 0.25}] [expr {$track_y + 0.15}]
    }
    puts "sampling_front.tcl: channel $channel uses [expr {[tcl::mathfunc::max -1 {*}[dict keys $used]] + 1}] tracks"
}

# SHIELD RAILS
# A vss rail runs on each side of a shielded track and is held by every vss spine it crosses.
set vss_spines [dict get $spines vss]
dict for {channel list} $rails {
    foreach rail $list {
        lassign $rail rail_y low high
        rect metal3 [expr {$low - 0.25}] [expr {$rail_y - 0.15}] [expr {$high + 0.25}] [expr {$rail_y + 0.15}]
        set held 0
        foreach x $vss_spines {
            if {$x >= $low && $x <= $high} {cut via3 $x $rail_y; incr held}
        }
        if {!$held} {fail "shield rail at $rail_y in channel $channel reaches no vss spine"}
    }
}

# MIRROR CHECK
# Every wire of the MDAC generators must have its mirror image on the sub-ADC side, on a track of the same height.
set mirrored 0
dict for {net list} $terminals {
    if {[partner $net] eq $net || ![string match xboot_mdac_* $net]} continue
    foreach one $list {
        lassign $one channel x y kind
        set image [list $channel [snap [expr {-$x}]] $y $kind]
        if {[lsearch -exact [dict get $terminals [partner $net]] $image] < 0} {fail "$net at ($x, $y) has no mirror image"}
        if {[lindex [dict get $tracks $channel,$net] 0] != [lindex [dict get $tracks $channel,[partner $net]] 0]} {
            fail "$net and [partner $net] run on tracks of different heights"
        }
        incr mirrored
    }
}
foreach half $halves {
    lassign $half direction band mdac comparator
    set count [expr {$mirrored_count - 1}]
    foreach left [lrange [lindex $mdac 0 2] 0 $count] right [lrange [lindex $comparator 0 2] 0 $count] {
        if {$gate_at($left) != -$gate_at($right)} {fail "the gates of $left and $right are not mirror images"}
        incr mirrored
    }
}
puts "sampling_front.tcl: $mirrored generator wires and switch gates checked as mirror images"

# STRAPS
dict for {net list} $terminals {
    foreach one $list {
        lassign $one channel x y kind
        set track_y [lindex [dict get $tracks $channel,[track_of $net $kind]] 0]
        if {$kind in {m1 m2}} {
            rect metal2 [expr {$x - 0.13}] [expr {min($y, $track_y) - 0.15}] [expr {$x + 0.13}] [expr {max($y, $track_y) + 0.15}]
            if {$kind eq "m1"} {cut via1 $x $y}
            cut via2 $x $track_y
        } else {
            set low [expr {min($y, $track_y) - 0.15}]
            set high [expr {max($y, $track_y) + 0.15}]
            rect metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
            cut via3 $x $track_y
        }
    }
}
dict for {net xs} $spines {
    set ys [lmap key [track_keys $net] {lindex [dict get $tracks $key] 0}]
    set reach [concat $ys [lmap key [track_keys [mirror_net $net]] {expr {-[lindex [dict get $tracks $key] 0]}}]]
    foreach x $xs {
        rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$reach] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$reach] + 0.15}]
        foreach track_y $ys {cut via3 $x $track_y}
    }
}
foreach contact [concat $contacts $vias] {
    lassign $contact layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
}

# FLAT CELL
flatten -nolabels sampling_front
load sampling_front
cellname delete sampling_front_parts

# PORTS
# Each port is labelled on a Metal3 track of its net; the input pins sit on the axis.
set stub_y [expr {$top + 2.0}]
foreach port $top_ports {
    set keys [lsort [dict keys $tracks *,$port]]
    if {$keys eq ""} {
        rect metal3 [expr {-$margin}] $stub_y [expr {-$margin + 1.0}] [expr {$stub_y + 0.3}]
        set x [expr {-$margin + 0.5}]
        set y [expr {$stub_y + 0.15}]
        set stub_y [expr {$stub_y + 1.0}]
    } else {
        lassign [dict get $tracks [lindex $keys end]] y low high
        set x [expr {$low <= 0 && $high >= 0 ? 0.0 : ($low + $high) / 2.0}]
    }
    box [snap $x] [snap $y] [snap $x] [snap $y]
    label $port c metal3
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
