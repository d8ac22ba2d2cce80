set root [pwd]
set out [file join $root build layout]
file mkdir $out
cd $out

# FLOORPLAN (microns)
# Rows from the bottom up, each one device type on its bulk nets, with the patterns of the devices
# that keep their gate contact at the bottom and of those turned gate up. The switches of the
# top plates, C1 and the amplifier input sit below the capacitor array, and those of the bottom
# plates above it, so that top-plate and bottom-plate wires never share a channel. The DAC
# gating sits above the array too, next to the reference switches that it drives, because its
# 1 um gates are too weak for a line across the block.
# The master-switch boosters sit right of the master NMOS, away from the plate and summing-node
# tracks. Their PMOS on the boosted plate take an n-well of their own in the top row, one per half,
# and their vddd PMOS follow in a third well, so that the boosted-gate tracks reach the plate PMOS
# without passing them.
set stack {
    {row vddd down 120 {XB[0-9M]*} {}}
    {row nmos down 120 {XB[0-9M]*} {}}
    {row vdda down 200 {*/XST* */XSG* XSC1*} {}}
    {row nmos down 200 {*/XST* */XSG* XSC1* XA?/XM2} {XA?/XM1}}
    {array}
    {row vdda up 220 {} {*/XSI* */XSF* */XSR* */XSZ* XSM* XA?/XM3 XA?/XM4}}
    {row nmos up 220 {XBOOST?/XMG1} {*/XSI* */XSF* */XSR* */XSZ* XSM* */XG* XBOOST?/*}}
    {row {vddd XBOOSTN/top XBOOSTP/top {vddd XBOOST?/*}} up 220 {XBOOST?/XMT} {*/XG* XBOOST?/*}}
}
# booster devices left to right, those on the master gate first
set booster_order {XMB1 XMX2 XMG1 XMG2 XMG0 XMX1 XMB2 XMB0 XCB XMXP XMT XMP}
# Devices kept from passing the left edge of one in a row below, or an x. The switches below the
# array start 30 um in. Any start from 24 to 45 um gives the same ss_cold residue within 1 mV.
set line_up {
    XA/XSTNP 30.0
    XA/XSTNN XA/XSTNP
    XB/XSTNN XB/XSTNP
    XPRED/XSTNN XPRED/XSTNP
    XA/XSGNN XA/XSGNP
    XB/XSGNN XB/XSGNP
    XSC1NN XSC1NP
    XPRED/XSGNN XPRED/XSGNP
    XA/XGDIP XA/XGDIN
    XB/XGDIP XB/XGDIN
    XPRED/XGDIP XPRED/XGDIN
}
set device_gap 0.6
set well_gap 4.2          ;# two n-wells on different nets, which keep 1.8 um apart
set tap_height 0.3
set tap_contact 0.16
set tap_gap 0.5           ;# device box to the tap strip
set track_pitch 0.5
set shield_gap 1.0        ;# guarded track to its vss shields
set half_gap 0.3          ;# keeps stubs from the rows above and below apart in a channel
set trunk_pitch 1.5
set unit_side 7.05        ;# 75.7 fF cap_cmim unit, two per 150 fF capacitor
set unit_pitch_x 17.5
set unit_pitch_y 9.5
set lane_pitch 0.43       ;# least, where a column is full
set lane_pitch_most 1.0
set lane_first 4.75       ;# first lane left of a unit centre, clear of its plate and MIM

# NETLIST
proc read_spice {paths} {
    set ports [dict create]
    set bodies [dict create]
    foreach path $paths {
        set handle [open $path]
        set lines {}
        foreach line [split [read $handle] \n] {
            set line [lindex [split $line \$] 0]
            if {[regexp {^\s*(\*|$)} $line]} continue
            if {[string index $line 0] eq "+"} {
                lset lines end "[lindex $lines end] [string range $line 1 end]"
            } else {
                lappend lines $line
            }
        }
        close $handle
        set name ""
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            switch -- [string tolower [lindex $words 0]] {
                .subckt {
                    set name [lindex $words 1]
                    dict set ports $name [lrange $words 2 end]
                    dict set bodies $name {}
                }
                .ends { set name "" }
                default { if {$name ne ""} { dict lappend bodies $name $words } }
            }
        }
    }
    return [list $ports $bodies]
}

# Devices come back as {name model nets parameters}, inner nets named instance/net.
proc flatten {ports bodies cell prefix netmap} {
    set devices {}
    foreach words [dict get $bodies $cell] {
        set positional {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } else {
                lappend positional $word
            }
        }
        set model [lindex $positional end]
        set nets {}
        foreach net [lrange $positional 0 end-1] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } else {
                lappend nets "$prefix$net"
            }
        }
        set name "$prefix[lindex $words 0]"
        if {$model eq "cparasitic"} continue
        if {[dict exists $ports $model]} {
            set inner [dict create]
            foreach port [dict get $ports $model] net $nets { dict set inner $port $net }
            lappend devices {*}[flatten $ports $bodies $model "$name/" $inner]
        } else {
            lappend devices [list $name $model $nets $parameters]
        }
    }
    return $devices
}

proc microns {value} { return [expr {double([string map {u ""} $value])}] }

# DRAWING
proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1,$x2)}]] [snap [expr {min($y1,$y2)}]] \
        [snap [expr {max($x1,$x2)}]] [snap [expr {max($y1,$y2)}]]
    paint $layer
}

proc cut {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1,$y2) - 0.15}] [expr {$x + 0.1}] [expr {max($y1,$y2) + 0.15}]
}

proc hwire {layer y x1 x2} {
    rect $layer [expr {min($x1,$x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1,$x2) + 0.15}] [expr {$y + 0.1}]
}

lassign [read_spice [list $root/ip/mdac_cds.sp $root/ip/amp.sp]] ports bodies
set top_ports [dict get $ports mdac_cds]
set identity [dict create]
foreach port $top_ports { dict set identity $port $port }
set devices [flatten $ports $bodies mdac_cds "" $identity]

# ROWS
proc group_of {device} {
    lassign $device name model nets
    if {$model eq "sg13_lv_nmos"} { return nmos }
    return [lindex $nets 3]
}

# The p and n devices of a pair sit side by side, so that both halves see the same wiring.
proc twin {name} {
    if {[regexp {^X(A|BOOST)[PN]/(.*)$} $name -> instance rest]} { return "X$instance/$rest" }
    if {[regexp {^(.*XSR[PN])[PN]$} $name -> rest]} { return $rest }
    if {[regexp {^(.*X[A-Z0-9]+)[PN]([NP])$} $name -> rest type]} { return $rest$type }
    return $name
}

# Row order, chosen so that the tracks between the rows stay short. Below the array the top-plate
# switches come first, then the switches on the plates of C1 under its column, then those on the
# amplifier inputs. Above it each set has its switches and then its DAC gating in one stretch,
# and the boosters follow the master NMOS. The amplifier devices come last.
proc place_key {name} {
    global booster_order
    set pair [twin $name]
    if {[regexp {^X[A-Z]+/XST} $pair]} { return "0/$pair" }
    if {[regexp {^X[AB]/XSG} $pair]} { return "1/$pair" }
    if {[regexp {^XSC1} $pair]} { return "2/$pair" }
    if {[regexp {^XPRED/XSG} $pair]} { return "3/$pair" }
    if {[regexp {^XBOOST/(.*)$} $pair -> rest]} { return [format XSMN/%02d [lsearch $booster_order $rest]] }
    if {[regexp {^(X[A-Z]+)/XG} $pair -> set]} { return "$set/~$pair" }
    if {[regexp {^XA/XM[0-9]$} $pair]} { return "~$pair" }
    return $pair
}

proc by_twin {a b} {
    set order [string compare [place_key [lindex $a 0 0]] [place_key [lindex $b 0 0]]]
    if {$order != 0} { return $order }
    return [string compare [lindex $a 0 0] [lindex $b 0 0]]
}

proc matches {name patterns} {
    foreach pattern $patterns { if {[string match $pattern $name]} { return 1 } }
    return 0
}

# A run is a bulk net, or a bulk net and the devices that take a run of their own on it.
proc run_of {runs device} {
    set index -1
    for {set k 0} {$k < [llength $runs]} {incr k} {
        set patterns [lassign [lindex $runs $k] bulk]
        if {$bulk ne [group_of $device]} continue
        if {$patterns ne {} && [matches [lindex $device 0] $patterns]} { return $k }
        if {$patterns eq {} && $index < 0} { set index $k }
    }
    return $index
}

set placed_names {}
set rows {}               ;# {groups side width members}, members as {device gate_side group_index}
set capacitors {}
foreach device $devices {
    if {[lindex $device 1] eq "cap_cmim"} { lappend capacitors $device }
}
foreach item $stack {
    if {[lindex $item 0] eq "array"} {
        lappend rows array
        continue
    }
    lassign $item - groups side width down_patterns up_patterns
    set members {}
    foreach device $devices {
        set name [lindex $device 0]
        if {[lindex $device 1] eq "cap_cmim" || $name in $placed_names} continue
        set index [run_of $groups $device]
        if {$index < 0} continue
        if {[matches $name $down_patterns]} {
            lappend members [list $device down $index]
        } elseif {[matches $name $up_patterns]} {
            lappend members [list $device up $index]
        } else {
            continue
        }
        lappend placed_names $name
    }
    # each bulk net in a run of its own, in the order given
    set members [lsort -integer -index 2 [lsort -command by_twin $members]]
    lappend rows [list $groups $side $width $members]
}
foreach device $devices {
    if {[lindex $device 1] ne "cap_cmim" && [lindex $device 0] ni $placed_names} {
        puts stderr "error: [lindex $device 0] is in no row"
        exit 1
    }
}

# DEVICE CELLS
# Each distinct device is generated once in a scratch cell, and its terminals are read back
# from the generator's labels.
load scratch
set shape [dict create]
proc generate {key} {
    global shape unit_side
    if {[dict exists $shape $key]} return
    set before [cellname list children scratch]
    box values 0 0 0 0
    if {[lindex $key 0] eq "cap_cmim"} {
        magic::gencell sg13g2::cap_cmim unit w $unit_side l $unit_side
    } else {
        lassign $key model finger_width length fingers side
        set top [expr {$side eq "up"}]
        # Drains and sources stay on Metal1 alone. Side-by-side Metal2 strips put 130 fF between
        # the amplifier's output and cascode sources, and in the input switches they doubled the
        # coupling between the held nodes and the plates.
        magic::gencell sg13g2::$model device w $finger_width l $length nf $fingers guard 0 \
            topc $top botc [expr {1 - $top}] conn_gates 1 viasrc 0 viadrn 0
    }
    foreach child [cellname list children scratch] {
        if {$child ni $before} { set def $child }
    }
    load $def
    select top cell
    set labels [dict create]
    set index [port first]
    while {$index != -1} {
        set label [port $index name]
        findlabel $label
        dict set labels $label [lrange [box values] 0 1]
        set index [port $index next]
    }
    select top cell
    dict set shape $key [dict create def $def box [box values] labels $labels]
    load scratch
}

proc device_key {device side} {
    lassign $device name model nets parameters
    set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
    set finger_width [expr {[microns [dict get $parameters w]] / $fingers}]
    return [list $model [format %.3f $finger_width] [microns [dict get $parameters l]] $fingers $side]
}

# Drain and source contacts alternate from the left, drains on even positions.
proc terminals {info fingers} {
    set labels [dict get $info labels]
    set gate [dict get $labels G]
    if {$fingers == 1} {
        set first [dict get $labels D]
        set pitch [expr {[lindex [dict get $labels S] 0] - [lindex $first 0]}]
    } else {
        set first [dict get $labels D0]
        set pitch [expr {[lindex [dict get $labels S1] 0] - [lindex $first 0]}]
    }
    set contacts {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contacts [list [expr {$k % 2}] [expr {[lindex $first 0] + $k * $pitch}] [lindex $first 1]]
    }
    return [list $gate $contacts]
}

generate [list cap_cmim $unit_side]

# Rows wrap at their width, and every piece keeps its place in the stack.
set items {}
set left_edge [dict create]
foreach row $rows {
    if {$row eq "array"} {
        lappend items array
        continue
    }
    lassign $row groups side limit members
    set piece {}
    set x 2.0
    foreach member $members {
        lassign $member device gate_side
        set key [device_key $device $gate_side]
        generate $key
        lassign [dict get $shape $key box] x1 y1 x2 y2
        set name [lindex $device 0]
        if {$piece ne {} && [group_of $device] ne [group_of [lindex $piece end 0]]} {
            set x [expr {$x + $well_gap}]
        }
        if {[dict exists $line_up $name]} {
            set anchor [dict get $line_up $name]
            if {![string is double $anchor]} { set anchor [dict get $left_edge $anchor] }
            set x [expr {max($x, $anchor)}]
        }
        if {$piece ne {} && $x + $x2 - $x1 > $limit} {
            lappend items [list $groups $side $piece]
            set piece {}
            set x 2.0
        }
        lappend piece [list $device $key [expr {$x - $x1}]]
        dict set left_edge $name $x
        set x [expr {$x + $x2 - $x1 + $device_gap}]
    }
    lappend items [list $groups $side $piece]
}

# Runs of one bulk net along a piece, as {bulk left right}. Each has its own tap strip and well.
proc wells {piece} {
    global shape
    set runs {}
    foreach entry $piece {
        lassign $entry device key origin_x
        lassign [dict get $shape $key box] x1 y1 x2 y2
        set group [group_of $device]
        set bulk [expr {$group eq "nmos" ? "vss" : $group}]
        if {$runs ne {} && [lindex $runs end 0] eq $bulk} {
            lset runs end 2 [expr {max([lindex $runs end 2], $origin_x + $x2)}]
        } else {
            lappend runs [list $bulk [expr {$origin_x + $x1}] [expr {$origin_x + $x2}]]
        }
    }
    return $runs
}
set array_item [lsearch $items array]

# CAPACITOR ARRAY NETS
# 4 x 7 units inside a ring of dummy units tied to vss. Each capacitor has one unit in rows 1
# and 2 and its twin point-symmetric about the array centre, and the p and n capacitors of a
# set share columns, so each top plate needs two lanes.
set first_half {
    {XA/XCFP XB/XCFP XPRED/XCFP XC1P XPRED/XCFN XB/XCFN XA/XCFN}
    {XA/XCSP XB/XCSP XPRED/XCSP XC1N XPRED/XCSN XB/XCSN XA/XCSN}
}
set array_rows 6
set array_columns 9
set unit_nets [dict create]
for {set r 0} {$r < $array_rows} {incr r} {
    for {set c 0} {$c < $array_columns} {incr c} { dict set unit_nets $r,$c {vss vss} }
}
foreach capacitor $capacitors {
    lassign $capacitor name model nets
    dict set cap_nets $name $nets
}
for {set r 0} {$r < 2} {incr r} {
    for {set c 0} {$c < 7} {incr c} {
        set base [lindex $first_half $r $c]
        dict set unit_nets [expr {$r + 1}],[expr {$c + 1}] [dict get $cap_nets ${base}1]
        dict set unit_nets [expr {4 - $r}],[expr {7 - $c}] [dict get $cap_nets ${base}2]
    }
}
# Top-plate lanes lie next to the units and run down, bottom-plate lanes lie beyond them and run up.
set lanes [dict create]
set array_nets {}
set top_nets {}
for {set c 0} {$c < $array_columns} {incr c} {
    set tops {}
    set bottoms {}
    for {set r 0} {$r < $array_rows} {incr r} {
        lassign [dict get $unit_nets $r,$c] top bottom
        if {$top eq "vss"} continue
        if {$top ni $tops} { lappend tops $top }
        if {$bottom ni $bottoms} { lappend bottoms $bottom }
        if {$top ni $top_nets} { lappend top_nets $top }
        foreach net [list $top $bottom] { if {$net ni $array_nets} { lappend array_nets $net } }
    }
    dict set lanes $c [concat $tops $bottoms]
}
set sensitive $top_nets
# the C1 bottom plates are the summing nodes of the main sets
foreach name {XC1P1 XC1N1} { lappend sensitive [lindex [dict get $cap_nets $name] 1] }

proc half_nets {channel half} {
    global taps
    set names {}
    if {[dict exists $taps $channel,$half]} {
        foreach entry [dict get $taps $channel,$half] {
            set net [lindex $entry 0]
            if {$net ni $names} { lappend names $net }
        }
    }
    return $names
}

# CHANNEL TAPS
# Channel i lies under item i. Stubs that leave a row upward land in the lower half of the
# channel above it, and stubs that leave downward in the upper half of the channel below.
# Both channels next to the array are one half, because the lanes come in on Metal4.
set taps [dict create]    ;# channel,half -> {net x item offset}
proc tap {channel half net x item offset} {
    global taps array_item
    if {$channel == $array_item || $channel == $array_item + 1} { set half both }
    dict lappend taps $channel,$half [list $net $x $item $offset]
}

set item_count [llength $items]
for {set i 0} {$i < $item_count} {incr i} {
    set item [lindex $items $i]
    if {$item eq "array"} continue
    lassign $item groups side piece
    foreach entry $piece {
        lassign $entry device key origin_x
        lassign $device name model nets
        set info [dict get $shape $key]
        lassign [dict get $info box] x1 y1 x2 y2
        lassign [terminals $info [lindex $key 3]] gate contacts
        set gate_side [lindex $key 4]
        # offsets are from the device box bottom
        set gate_up [expr {$gate_side eq "up"}]
        tap [expr {$i + $gate_up}] [expr {$gate_up ? "lower" : "upper"}] [lindex $nets 1] \
            [expr {$origin_x + [lindex $gate 0]}] $i [list $key [expr {[lindex $gate 1] - $y1}] gate]
        foreach contact $contacts {
            lassign $contact odd cx cy
            set net [lindex $nets [expr {$odd ? 2 : 0}]]
            tap [expr {$i + 1 - $gate_up}] [expr {$gate_up ? "upper" : "lower"}] $net \
                [expr {$origin_x + $cx}] $i [list $key [expr {$cy - $y1}] contact $name]
        }
    }
    foreach run [wells $piece] {
        lassign $run bulk left
        if {$side eq "down"} {
            tap $i upper $bulk [expr {$left - 1.0}] $i tap
        } else {
            tap [expr {$i + 1}] lower $bulk [expr {$left - 1.0}] $i tap
        }
    }
}

# Nets on both array channels, such as the outputs, cross the array on lanes of their own
# beside the dummy columns.
set through {}
foreach net [half_nets $array_item both] {
    if {$net in $array_nets || $net ni [half_nets [expr {$array_item + 1}] both]} continue
    if {$net in {vss vdda vddd}} continue
    lappend through $net
}
set k 0
foreach net $through {
    set c [expr {$k % 2 ? $array_columns - 1 : 0}]
    dict lappend lanes $c $net
    lappend array_nets $net
    incr k
}
proc home {net} {
    global top_nets array_item
    if {$net in $top_nets} { return $array_item }
    # a bottom plate that no device above the array uses, such as C1's, runs down too
    if {$net ni [half_nets [expr {$array_item + 1}] both]} { return $array_item }
    return [expr {$array_item + 1}]
}
foreach net $through { lappend top_nets $net }
dict for {c names} $lanes {
    foreach net $names {
        tap [home $net] both $net lane $array_item $c
    }
}

# VERTICAL PLACEMENT
# Plate tracks on the array channels, and tracks of top plates, C1 and the amplifier inputs
# anywhere, lie between vss shield tracks. A clock beside one half's summing node alone would
# put its edge on C1 as an offset of tens of millivolts. The shields keep a wider gap from the
# track, which takes about 20 fF of wiring to vss off each top plate.
# The nets with the most stubs lie nearest the row that they come from. The drain and source
# stubs of a wide device alternate at finger pitch, and their coupling grows with their length.
proc stub_order {channel half} {
    global taps array_item
    if {![dict exists $taps $channel,$half]} { return {} }
    set counts [dict create]
    foreach net [half_nets $channel $half] { dict set counts $net 0 }
    foreach entry [dict get $taps $channel,$half] {
        if {[lindex $entry 1] ne "lane"} { dict incr counts [lindex $entry 0] }
    }
    set order {}
    dict for {net count} $counts { lappend order [list $net $count] }
    set order [lsort -integer -decreasing -index 1 $order]
    # Below the array the summing nets come first, so that their Metal4 stubs end short of
    # the top-plate lanes.
    if {$channel == $array_item} {
        set order [concat [lsearch -all -inline -regexp $order {^(c1|gate)_}] [lsearch -all -inline -not -regexp $order {^(c1|gate)_}]]
    }
    if {$half eq "upper" || ($half eq "both" && $channel != $array_item)} { set order [lreverse $order] }
    return [lmap entry $order { lindex $entry 0 }]
}

proc place_tracks {channel half} {
    global track_y shield_y level sensitive track_pitch shield_gap array_nets through
    set shielded 0
    foreach net [stub_order $channel $half] {
        set guarded [expr {$net in $sensitive || ($half eq "both" && $net in $array_nets && $net ni $through)}]
        if {$guarded && !$shielded} {
            dict lappend shield_y $channel $level
            set level [expr {$level + $shield_gap}]
        } elseif {$guarded} {
            set level [expr {$level + $shield_gap - $track_pitch}]
        }
        dict set track_y $channel,$half,$net $level
        set level [expr {$level + $track_pitch}]
        set shielded 0
        if {$guarded} {
            set level [expr {$level + $shield_gap - $track_pitch}]
            dict lappend shield_y $channel $level
            set level [expr {$level + $track_pitch}]
            set shielded 1
        }
    }
}

set track_y [dict create]
set item_base [dict create]   ;# item -> {bottom top tap_y}
set level 1.0
for {set i 0} {$i <= $item_count} {incr i} {
    set level [expr {$level + 0.5}]
    place_tracks $i lower
    place_tracks $i both
    set level [expr {$level + $half_gap}]
    place_tracks $i upper
    set level [expr {$level + 0.3}]
    if {$i == $item_count} break

    set item [lindex $items $i]
    if {$item eq "array"} {
        set level [expr {$level + 0.7}]
        dict set item_base $i [list $level [expr {$level + $array_rows * $unit_pitch_y}] 0]
        set level [expr {$level + $array_rows * $unit_pitch_y + 0.7}]
        continue
    }
    lassign $item groups side piece
    set height 0.0
    foreach entry $piece {
        lassign [dict get $shape [lindex $entry 1] box] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    if {$side eq "down"} {
        set tap_y [expr {$level + $tap_height / 2.0}]
        set bottom [expr {$level + $tap_height + $tap_gap}]
        dict set item_base $i [list $bottom [expr {$bottom + $height}] $tap_y]
        set level [expr {$bottom + $height + 0.5}]
    } else {
        set bottom [expr {$level + 0.5}]
        set tap_y [expr {$bottom + $height + $tap_gap + $tap_height / 2.0}]
        dict set item_base $i [list $bottom [expr {$bottom + $height}] $tap_y]
        set level [expr {$tap_y + $tap_height / 2.0}]
    }
}

# DEVICES AND TAP STRIPS
load mdac_cds
set right_edge [expr {1.0 + $array_columns * $unit_pitch_x}]
for {set i 0} {$i < $item_count} {incr i} {
    set item [lindex $items $i]
    if {$item eq "array"} continue
    lassign $item groups side piece
    lassign [dict get $item_base $i] bottom top tap_y
    foreach entry $piece {
        lassign $entry device key origin_x
        set info [dict get $shape $key]
        lassign [dict get $info box] x1 y1 x2 y2
        # gate-down rows hang from their bottom, gate-up rows from their top
        set box_bottom [expr {$side eq "down" ? $bottom : $top - ($y2 - $y1)}]
        getcell [dict get $info def] child 0 0 parent [snap $origin_x] [snap [expr {$box_bottom - $y1}]]
    }
    foreach run [wells $piece] {
        lassign $run bulk left right
        set right_edge [expr {max($right_edge, $right)}]
        if {$bulk eq "vss"} {
            set diff psubdiff
            set contact psubdiffcont
        } else {
            set diff nsubdiff
            set contact nsubdiffcont
        }
        rect $diff [expr {$left - 0.4}] [expr {$tap_y - $tap_height / 2.0}] $right [expr {$tap_y + $tap_height / 2.0}]
        rect $contact [expr {$left - 0.25}] [expr {$tap_y - $tap_contact / 2.0}] [expr {$right - 0.15}] [expr {$tap_y + $tap_contact / 2.0}]
        rect metal1 [expr {$left - 1.2}] [expr {$tap_y - 0.15}] [expr {$left - 0.25}] [expr {$tap_y + 0.15}]
        rect metal1 [expr {$right - 0.15}] [expr {$tap_y - $tap_contact / 2.0}] $right [expr {$tap_y + $tap_contact / 2.0}]
        cut via1 [expr {$left - 1.0}] $tap_y
        if {$bulk ne "vss"} {
            rect nwell [expr {$left - 1.6}] [expr {min($bottom, $tap_y) - 0.5}] [expr {$right + 0.6}] [expr {max($top, $tap_y) + 0.5}]
        }
    }
}

# CAPACITOR ARRAY
# Top plate: TopMetal1 strap, TopVia1 and a Metal5 bar onto the lane. Bottom plate: a Metal5
# tab onto the lane. TopVia1 keeps 1.17 um from the MIM contact and Via4 0.81 um from the MIM.
set array_left 1.0
lassign [dict get $item_base $array_item] array_bottom array_top
set unit_def [dict get $shape [list cap_cmim $unit_side] def]
# Every lane has a vss shield lane on each side, and the first shield also takes the dummies.
# The shields stand on the top shield track of the channel below the array.
set lane_x [dict create]      ;# column,net -> x
set lane_span [dict create]   ;# column,net -> {low high}
set shield_x {}
set rail_y [lindex [dict get $shield_y $array_item] end]
for {set c 0} {$c < $array_columns} {incr c} {
    set unit_x [expr {$array_left + ($c + 1) * $unit_pitch_x - 4.125}]
    # lanes spread over the room beside the plates, on a 10 nm grid
    set steps [expr {2 * [llength [dict get $lanes $c]]}]
    set pitch [expr {min($lane_pitch_most, floor(100.0 * ($unit_pitch_x - 5.0 - $lane_first) / $steps) / 100.0)}]
    set k 0
    foreach net [concat vss [dict get $lanes $c]] {
        if {$net ne "vss"} {
            dict set lane_x $c,$net [expr {$unit_x - $lane_first - $k * $pitch}]
            incr k
        }
        set x [expr {$unit_x - $lane_first - $k * $pitch}]
        if {$net eq "vss"} { dict set lane_x $c,vss $x }
        lappend shield_x $x
        vwire metal4 $x $rail_y [expr {$array_top - 0.5}]
        cut via3 $x $rail_y
        incr k
    }
    incr k -1
    if {$pitch < $lane_pitch} {
        puts stderr "error: column $c needs $k lanes, more than fit beside its plates"
        exit 1
    }
    for {set r 0} {$r < $array_rows} {incr r} {
        set unit_y [expr {$array_bottom + ($r + 0.5) * $unit_pitch_y}]
        getcell $unit_def child 0 0 parent [snap $unit_x] [snap $unit_y]
        lassign [dict get $unit_nets $r,$c] top bottom

        set strap_y [expr {$unit_y + 2.0}]
        set lx [dict get $lane_x $c,$top]
        rect metal6 [expr {$unit_x - 5.435}] [expr {$strap_y - 0.82}] [expr {$unit_x - 3.0}] [expr {$strap_y + 0.82}]
        rect via5 [expr {$unit_x - 5.115}] [expr {$strap_y - 0.31}] [expr {$unit_x - 4.495}] [expr {$strap_y + 0.31}]
        rect metal5 [expr {$lx - 0.25}] [expr {$strap_y - 0.31}] [expr {$unit_x - 4.495}] [expr {$strap_y + 0.31}]
        cut via4 $lx $strap_y

        set tab_y [expr {$unit_y - 2.0}]
        set lx [dict get $lane_x $c,$bottom]
        rect metal5 [expr {$lx - 0.25}] [expr {$tab_y - 0.2}] [expr {$unit_x - 4.0}] [expr {$tab_y + 0.2}]
        cut via4 $lx $tab_y

        foreach {net y} [list $top $strap_y $bottom $tab_y] {
            if {$net eq "vss"} continue
            if {[dict exists $lane_span $c,$net]} {
                lassign [dict get $lane_span $c,$net] low high
                dict set lane_span $c,$net [list [expr {min($low,$y)}] [expr {max($high,$y)}]]
            } else {
                dict set lane_span $c,$net [list $y $y]
            }
        }
    }
}

foreach net $through {
    foreach c [list 0 [expr {$array_columns - 1}]] {
        if {[dict exists $lane_x $c,$net]} { dict set lane_span $c,$net [list $array_bottom $array_bottom] }
    }
}

# STUBS AND TRACKS
set spans [dict create]       ;# channel,half,net -> {low high}
proc extend {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low,$x)}] [expr {max($high,$x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

# Lanes first, so that the stubs below can keep clear of them.
set lane_m4 {}                ;# {x low high net kind} of every lane and lifted stub
dict for {where entries} $taps {
    lassign [split $where ,] channel half
    foreach entry $entries {
        lassign $entry net x item offset
        if {$x ne "lane"} continue
        set ty [dict get $track_y $channel,$half,$net]
        set lx [dict get $lane_x $offset,$net]
        lassign [dict get $lane_span $offset,$net] low high
        set far [expr {$channel == $array_item ? $high : $low}]
        vwire metal4 $lx $ty $far
        lappend lane_m4 [list $lx [expr {min($ty,$far)}] [expr {max($ty,$far)}] $net lane]
        cut via3 $lx $ty
    }
}

# An array net that also reaches the other array channel takes one lane on through the array.
set through_lanes {}
foreach channel [list $array_item [expr {$array_item + 1}]] {
    foreach net [half_nets $channel both] {
        if {$net ni $array_nets || [home $net] == $channel} continue
        for {set c 0} {$c < $array_columns} {incr c} {
            if {[dict exists $lane_x $c,$net]} break
        }
        set lx [dict get $lane_x $c,$net]
        set ty [dict get $track_y $channel,both,$net]
        lassign [dict get $lane_span $c,$net] low high
        set far [expr {$channel == $array_item ? $high : $low}]
        vwire metal4 $lx $far $ty
        lappend lane_m4 [list $lx [expr {min($ty,$far)}] [expr {max($ty,$far)}] $net lane]
        cut via3 $lx $ty
        lappend through_lanes $channel,both,$net $lx
    }
}

# The summing-node side of the plate switches (C1's bottom plates and the amplifier inputs)
# leaves the device on Metal4. On Metal2 beside the top-plate stubs of the same switches they
# put 7 fF between C1 and the top plate of the other set, which moves when that set starts
# to sample while C1 floats. The Metal3 pad between Via2 and Via3 needs room beside the row,
# and the Metal4 room beside the lanes, or the stub stays on Metal2.
set lifted {c1_p c1_n gate_p gate_n}
proc lift_room {channel net x pad_low pad_high low high} {
    global track_y shield_y lane_m4 shield_x rail_y
    set lines [expr {[dict exists $shield_y $channel] ? [dict get $shield_y $channel] : {}}]
    dict for {key y} $track_y {
        if {[lindex [split $key ,] 0] == $channel} { lappend lines $y }
    }
    foreach y $lines {
        if {$pad_low < $y + 0.35 && $pad_high > $y - 0.35} { return 0 }
    }
    foreach used $lane_m4 {
        lassign $used ux uy1 uy2 unet
        if {$unet ne $net && abs($ux - $x) < 0.5 && $uy1 < $high + 0.3 && $uy2 > $low - 0.3} { return 0 }
    }
    foreach ux $shield_x {
        if {abs($ux - $x) < 0.5 && $high + 0.3 > $rail_y} { return 0 }
    }
    return 1
}

dict for {where entries} $taps {
    lassign [split $where ,] channel half
    foreach entry $entries {
        lassign $entry net x item offset
        if {$x eq "lane"} {
            extend $channel,$half,$net [dict get $lane_x $offset,$net]
            continue
        }
        set ty [dict get $track_y $channel,$half,$net]
        if {$offset eq "tap"} {
            # the stub starts past the via, which needs an end cap on Metal2
            lassign [dict get $item_base $item] bottom top tap_y
            set from [expr {$ty > $tap_y ? $tap_y - 0.15 : $tap_y + 0.15}]
        } else {
            lassign $offset key dy kind
            set box_bottom [lindex [dict get $item_base $item] 0]
            set side [lindex [lindex $items $item] 1]
            lassign [dict get $shape $key box] x1 y1 x2 y2
            set box_bottom [expr {$side eq "down" ? $box_bottom : [lindex [dict get $item_base $item] 1] - ($y2 - $y1)}]
            set from [expr {$box_bottom + $dy}]
            if {$kind eq "contact"} {
                # The Via1 sits at the end of the strip nearest the track. At the centre of a
                # 0.5 um finger its stub came 0.18 um from the gate pad (M2.b).
                set shift [expr {[lindex $key 1] / 2.0 - 0.215}]
                set from [expr {$ty > $from ? $from + $shift : $from - $shift}]
                cut via1 $x $from
                set from [expr {$ty > $from ? $from - 0.15 : $from + 0.15}]
            }
        }
        if {$offset ne "tap" && $kind eq "contact" && $net in $lifted && [string match */XSG* [lindex $offset 3]]} {
            set sign [expr {$ty > $from ? 1 : -1}]
            set via2_y [expr {$from + $sign * 0.65}]
            set via3_y [expr {$via2_y + $sign * 0.5}]
            set pad_low [expr {min($via2_y,$via3_y) - 0.15}]
            set pad_high [expr {max($via2_y,$via3_y) + 0.15}]
            if {[lift_room $channel $net $x $pad_low $pad_high [expr {min($via3_y,$ty)}] [expr {max($via3_y,$ty)}]]} {
                rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$via2_y + $sign * 0.15}]
                cut via2 $x $via2_y
                rect metal3 [expr {$x - 0.1}] $pad_low [expr {$x + 0.1}] $pad_high
                cut via3 $x $via3_y
                vwire metal4 $x $via3_y $ty
                cut via3 $x $ty
                lappend lane_m4 [list $x [expr {min($via3_y,$ty)}] [expr {max($via3_y,$ty)}] $net lift]
                extend $channel,$half,$net $x
                continue
            }
            puts "note: $net stays on Metal2 at x = [format %.2f $x] in channel $channel"
        }
        # the stub starts at the terminal, so it stays clear of the device's other metal
        set end [expr {$ty > $from ? $ty + 0.15 : $ty - 0.15}]
        rect metal2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $end
        cut via2 $x $ty
        extend $channel,$half,$net $x
    }
}
foreach {key x} $through_lanes { extend $key $x }

# JUMPERS, RISERS AND TRUNKS
set channels_of [dict create]
dict for {key span} $spans {
    lassign [split $key ,] channel half net
    if {![dict exists $channels_of $net] || $channel ni [dict get $channels_of $net]} {
        dict lappend channels_of $net $channel
    }
}

# A net whose channels follow one another is joined over each row between them by a Metal4
# riser above one of its own stubs, moved right past any lane or other riser in its way. The
# array joins its own nets across its two channels. Any other net gets a trunk.
set occupied [lsearch -all -inline -not -index 3 -exact $lane_m4 vss]
foreach x $shield_x { lappend occupied [list $x $rail_y 1e9 vss lane] }

# Vertical Metal4 from track to track above a stub of the net, moved right past any lane,
# jumper or riser in its way. Risers of plate and summing nets keep 1.45 um from the Metal4 of
# other nets, and they see a lane only where it is drawn. A riser 0.5 um from the amplifier's
# cascode node put 2.6 fF on gate_p. Other risers treat a lane as a whole column.
proc link {net x channel1 half1 channel2 half2} {
    global track_y occupied sensitive
    set y1 [dict get $track_y $channel1,$half1,$net]
    set y2 [dict get $track_y $channel2,$half2,$net]
    set kept [expr {$net in $sensitive}]
    set moved 1
    while {$moved} {
        set moved 0
        foreach used $occupied {
            lassign $used ux uy1 uy2 unet kind
            if {$kind eq "lane" && !$kept} {
                set uy1 -1e9
                set uy2 1e9
            }
            set apart [expr {$unet ne $net && ($kept || ($unet in $sensitive && $kind ne "lane"))}]
            if {abs($ux - $x) < ($apart ? 1.45 : 0.45) && $uy1 < max($y1,$y2) + 0.6 && $uy2 > min($y1,$y2) - 0.6} {
                set x [expr {$x + 0.5}]
                set moved 1
            }
        }
    }
    lappend occupied [list $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}] $net riser]
    vwire metal4 $x $y1 $y2
    cut via3 $x $y1
    cut via3 $x $y2
    extend $channel1,$half1,$net $x
    extend $channel2,$half2,$net $x
}

proc first_stub {net channel halves} {
    global taps
    foreach half $halves {
        if {![dict exists $taps $channel,$half]} continue
        foreach entry [dict get $taps $channel,$half] {
            lassign $entry name x
            if {$name eq $net && $x ne "lane"} { return [list $x $half] }
        }
    }
    error "$net has no stub on channel $channel"
}

# A net on both halves of one channel is joined across them by a jumper.
for {set i 0} {$i <= $item_count} {incr i} {
    foreach net [half_nets $i lower] {
        if {$net in [half_nets $i upper]} {
            link $net [lindex [first_stub $net $i lower] 0] $i lower $i upper
        }
    }
}

proc riser {net low} {
    global track_y
    lassign [first_stub $net $low {lower upper both}] x from_half
    set high [expr {$low + 1}]
    foreach half {lower upper both} {
        if {[dict exists $track_y $high,$half,$net]} { set to_half $half; break }
    }
    link $net $x $low $from_half $high $to_half
}

# The phases of the top-plate and amplifier-input switches below the array take trunks. A riser
# from the buffers across those switches coupled 0.5 fF more into one top plate than into the
# other, a 3 mV offset at the edge that starts the amplification.
set trunked {early_*_buf amplify_pred_buf}
set trunk_nets {}
dict for {net channels} $channels_of {
    set channels [lsort -integer $channels]
    set run 1
    for {set k 1} {$k < [llength $channels]} {incr k} {
        if {[lindex $channels $k] != [lindex $channels [expr {$k - 1}]] + 1} { set run 0 }
    }
    if {$run && ($array_item + 1) in $channels && $array_item in $channels && $net ni $array_nets} { set run 0 }
    if {!$run || $net in {vss vdda vddd} || [matches $net $trunked]} {
        lappend trunk_nets $net
        continue
    }
    foreach low [lrange $channels 0 end-1] {
        if {$low != $array_item} { riser $net $low }
    }
}
if {"vss" ni $trunk_nets} { lappend trunk_nets vss }
# The vss trunk stands right of the block, where the shield tracks end. Every other trunk
# stands left of the block, next to the left-aligned rows, so that the tracks of the phase lines
# stay short.
set trunk_x [dict create vss [expr {$right_edge + 1.0}]]
set x -0.5
foreach net $trunk_nets {
    if {$net eq "vss"} continue
    dict set trunk_x $net $x
    set x [expr {$x - $trunk_pitch}]
}

set trunk_span [dict create]
dict for {key span} $spans {
    lassign [split $key ,] channel half net
    set ty [dict get $track_y $channel,$half,$net]
    lassign $span low high
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        if {$tx < $low} { set low $tx } else { set high $tx }
        cut via3 $tx $ty
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] a b
            dict set trunk_span $net [list [expr {min($a,$ty)}] [expr {max($b,$ty)}]]
        } else {
            dict set trunk_span $net [list $ty $ty]
        }
    }
    # a lone tap still needs the least Metal3 area
    hwire metal3 $ty $low [expr {max($high, $low + 0.6)}]
}

# shield tracks run from the left edge to the vss trunk
set vss_x [dict get $trunk_x vss]
dict for {channel ys} $shield_y {
    foreach y $ys {
        hwire metal3 $y 1.0 $vss_x
        cut via3 $vss_x $y
        lassign [dict get $trunk_span vss] a b
        dict set trunk_span vss [list [expr {min($a,$y)}] [expr {max($b,$y)}]]
    }
}

foreach net $trunk_nets {
    lassign [dict get $trunk_span $net] a b
    dict set trunk_span $net [list $a [expr {max($b, $a + 1.0)}]]
    vwire metal4 [dict get $trunk_x $net] $a [expr {max($b, $a + 1.0)}]
}

# PORT LABELS
# on the trunk where there is one, otherwise at the right end of the net's first track
set index 1
foreach net $top_ports {
    if {[dict exists $trunk_x $net]} {
        lassign [dict get $trunk_span $net] a b
        set tx [dict get $trunk_x $net]
        box values [snap [expr {$tx - 0.1}]] [snap $b] [snap [expr {$tx + 0.1}]] [snap [expr {$b + 0.1}]]
        label $net c metal4
    } else {
        set found ""
        dict for {key span} $spans {
            if {[lindex [split $key ,] 2] eq $net && $found eq ""} { set found $key }
        }
        if {$found eq ""} {
            puts stderr "error: port $net reaches no device"
            exit 1
        }
        lassign [split $found ,] channel half
        set ty [dict get $track_y $channel,$half,$net]
        set tx [lindex [dict get $spans $found] 1]
        box values [snap [expr {$tx - 0.1}]] [snap [expr {$ty - 0.1}]] [snap [expr {$tx + 0.1}]] [snap [expr {$ty + 0.1}]]
        label $net c metal3
    }
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "mdac_cds: [llength $devices] devices, $item_count rows and array, box [box values]"
puts "trunks: $trunk_nets"
puts "through the array: $through"
cellname delete scratch
gds write mdac_cds.gds
quit -noprompt
