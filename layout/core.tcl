# Rutlaf core layout

# Device sizes, W and L in um, as in the OTA and core netlists
array set size {
    unit   {1 10}
    top    {4 2}
    pair   {6 2}
    degen  {5 2}
    load   {3 3}
    mirror {0.3 10}
    hold   {0.15 10}
    rzero  {0.5 72}
    cnode  {73.03 73.03}
}

# Routing pitch: wire width, track pitch, spine pitch
set wire 0.3
set pitch 0.7
set spine_pitch 0.8

drc off

# Snap a coordinate to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a square of one layer centred on a point
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Make a device cell once for each set of parameters
proc device {generator args} {
    global made
    set key [list $generator {*}$args]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$generator {*}$args doports 1]
    }
    return $made($key)
}

proc mos {kind group nf {gate 100}} {
    lassign $::size($group) w l
    return [device sg13_lv_${kind}mos w $w l $l nf $nf guard 0 topc 1 botc 0 \
        viagate 0 conn_gates [expr {$nf > 1}] polycov $gate]
}

# Read a cell's bounding box without placing it
proc extent {cell} {
    global editing
    load $cell
    select top cell
    set found [box values]
    load $editing
    return $found
}

proc edit_cell {name} {
    global editing
    set editing $name
    load $name
}

# Place a cell with its lower left corner at a point and name the instance
proc put {cell name x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    select cell [getcell $cell $orient]
    identify $name
    select clear
}

# Label a port on a metal at a point
proc pin {name x y layer} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

proc inst_box {name} {
    select cell $name
    set found [box values]
    select clear
    return $found
}

# Find a label of a placed instance, or nothing
proc label_at {name} {
    box values 9999 9999 9999 9999
    findlabel $name
    lassign [box values] x y
    if {$x > 9000} {return {}}
    return [list $x $y]
}

# Paint a stack of vias from one metal up to another at a point
proc stack {x y from to} {
    set vias {{} via1 via2 via3 via4}
    set metals {{} m1 m2 m3 m4 m5}
    for {set level $from} {$level <= $to} {incr level} {
        square [lindex $metals $level] $x $y 0.2
    }
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $vias $level] $x $y 0.1
    }
}

# Paint a substrate or well tie over a rectangle
proc tie {kind x1 y1 x2 y2} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diffusion $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Route one channel: a vertical stub on the lower metal from each pin to its
# net's track, and the tracks, recorded for painting once the spines are known.
# A pin at the height "tie" is the tie strip just above the channel.
proc channel {pins ybase lower} {
    global wire pitch tracks
    set order {}
    foreach pin $pins {
        set net [lindex $pin 0]
        if {$net ni $order} {lappend order $net}
    }
    set via [dict get {m2 via2 m4 via4} $lower]
    set top [expr {$ybase + 0.6 + $pitch * [llength $order]}]
    foreach pin $pins {
        lassign $pin net x y
        if {$y eq "tie"} {set y [expr {$top + 0.96}]}
        set track [expr {$ybase + 0.5 + $pitch * [lsearch $order $net]}]
        set end [expr {$y < $track ? $track + 0.2 : $track - 0.2}]
        set start [expr {$y < $track ? $y - 0.15 : $y}]
        rect $lower [expr {$x - $wire / 2}] $start [expr {$x + $wire / 2}] $end
        square $via $x $track 0.1
        dict lappend spans $net $x
    }
    foreach net $order {
        set track [expr {$ybase + 0.5 + $pitch * [lsearch $order $net]}]
        set xs [dict get $spans $net]
        lappend tracks [list $net $track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $top
}

# Paint the recorded tracks on the upper metal, and a spine on the metal
# above it for each net that spans channels or leaves the cell. Spines start
# at x0 and go right, or with near set, each takes the free place nearest the
# middle of its net's pins, which keeps the tracks short.
proc spines {x0 ports ybottom upper {near 0}} {
    global wire spine_pitch tracks
    set via [dict get {m3 via3 m5 via4} $upper]
    set vertical [dict get {m3 m4 m5 m4} $upper]
    foreach entry $tracks {
        lassign $entry net y xmin xmax
        dict lappend count $net $y
        dict lappend span $net $xmin $xmax
    }
    set x $x0
    set placed {}
    set taken {}
    foreach net [dict keys $count] {
        if {$net ni $ports && [llength [dict get $count $net]] < 2} {continue}
        set ys [dict get $count $net]
        set low [tcl::mathfunc::min {*}$ys]
        if {$net in $ports && $ybottom ne ""} {set low $ybottom}
        set high [tcl::mathfunc::max {*}$ys]
        if {$near} {
            set middle [expr {([tcl::mathfunc::min {*}[dict get $span $net]] + [tcl::mathfunc::max {*}[dict get $span $net]]) / 2}]
            set slot [expr {round(($middle - $x0) / $spine_pitch)}]
            for {set step 0} {1} {incr step} {
                set try [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
                set clash 0
                if {[dict exists $taken $try]} {
                    foreach {other other_low other_high} [dict get $taken $try] {
                        if {$low < $other_high + 1.0 && $high > $other_low - 1.0} {set clash 1}
                    }
                }
                if {!$clash} {break}
            }
            set x [expr {$x0 + $try * $spine_pitch}]
            dict lappend taken $try $net $low $high
        }
        dict set placed $net [list $x $low $high]
        rect $vertical [expr {$x - $wire / 2}] [expr {$low - 0.4}] [expr {$x + $wire / 2}] [expr {$high + 0.4}]
        set x [expr {$x + $spine_pitch}]
    }
    foreach entry $tracks {
        lassign $entry net y xmin xmax
        if {[dict exists $placed $net]} {
            set spine [lindex [dict get $placed $net] 0]
            square $via $spine $y 0.1
            set xmin [expr {min($xmin, $spine)}]
            set xmax [expr {max($xmax, $spine)}]
        }
        rect $upper [expr {$xmin - 0.2}] [expr {$y - $wire / 2}] [expr {$xmax + 0.2}] [expr {$y + $wire / 2}]
    }
    set tracks {}
    return $placed
}

# OTA devices: kind, size, fingers, and the nets of drain, gate and source
# A device of several fingers is a series chain, given by its two ends.
# A device with one net on all three terminals is a dummy.
array set part {
    MND  {n mirror 2 xd nd vss}
    MNO  {n mirror 2 xo nd vss}
    MR1  {n unit 4 xr ib vss}
    MTA  {n unit 4 xa ib vss}
    MTB  {n unit 4 xb ib vss}
    MR2  {n unit 4 xr ib vss}
    MNDC {n top 1 nd ib xd}
    MTCA {n top 1 sa ib xa}
    MRC1 {n top 1 ib ib xr}
    MRC2 {n top 1 ib ib xr}
    MTCB {n top 1 sb ib xb}
    MNOC {n top 1 out ib xo}
    MIA  {n pair 1 da inp sa}
    MDA  {n degen 1 sa inp sb}
    MDB  {n degen 1 sb inm sa}
    MIB  {n pair 1 db inm sb}
    MPO  {p load 1 out da vdd}
    MPA  {p load 1 da da vdd}
    MPB  {p load 1 db db vdd}
    MPM  {p load 1 nd db vdd}
    DO   {n mirror 2 vss vss vss}
    DU   {n unit 4 vss vss vss}
    DT   {n top 1 vss vss vss}
    DI   {n pair 1 vss vss vss}
    DP   {p load 1 vdd vdd vdd}
}

# Rows from the bottom up, each mirror-symmetric about the cell's axis
set rows {
    {DO DO} {MND MNO}
    {DU} {MR1} {MTA} {MTB} {MR2} {DU}
    {DT MNDC MTCA MRC1 MRC2 MTCB MNOC DT}
    {DI MIA MDA MDB MIB DI}
    {DP MPO MPA MPB MPM DP}
}

# Find the pins of a placed device: its contacts and its gate
proc pins_of {name type} {
    lassign $::part($type) kind group nf drain gate source
    lassign [inst_box $name] x1 y1 x2 y2
    if {$nf == 1} {
        lassign [label_at $name/D] xd yd
        lassign [label_at $name/S] xs ys
        lassign [label_at $name/G] xg yg
    } else {
        lassign [label_at $name/D0] xd yd
        set xs [expr {$x1 + $x2 - $xd}]
        set ys $yd
        lassign [label_at $name/G] xg yg
    }
    square m1 $xg $yg 0.15
    square via1 $xg $yg 0.1
    set found [list [list $drain $xd $yd] [list $gate $xg $yg] [list $source $xs $ys]]

    # Widen the metal of narrow and inner contacts to the minimum areas
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xd + ($xs - $xd) * $k / $nf}]
        rect m1 [expr {$x - 0.13}] [expr {$yd - 0.35}] [expr {$x + 0.13}] $yd
        rect m2 [expr {$x - 0.15}] [expr {$yd - 0.35}] [expr {$x + 0.15}] [expr {$yd + 0.15}]
        if {$drain eq $source && $k > 0 && $k < $nf} {
            lappend found [list $drain $x $yd]
        }
    }
    return $found
}

proc draw_ota {} {
    global rows part
    edit_cell ota

    # Measure the rows, which are centred on the cell's axis
    set gap 1.0
    set widths {}
    foreach row $rows {
        set width [expr {-$gap}]
        foreach type $row {
            lassign $part($type) kind group nf
            lassign [extent [mos $kind $group $nf]] x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1 + $gap}]
        }
        lappend widths $width
    }
    set half [expr {[tcl::mathfunc::max {*}$widths] / 2}]
    set left [expr {-$half - 1.0}]
    set y 1.5
    set count 0
    set ladder {}
    set tie_vias {}

    # Place each row, its right half mirrored, and route its channel
    foreach row $rows width $widths {
        set kind [lindex $part([lindex $row 0]) 0]
        if {$kind eq "p"} {
            set well_bottom [expr {$y + 0.5}]
            set y [expr {$y + 2.0}]
        }
        set x [expr {-$width / 2}]
        set top $y
        set pins {}
        set index 0
        foreach type $row {
            lassign $part($type) kind group nf
            set cell [mos $kind $group $nf]
            lassign [extent $cell] x1 y1 x2 y2
            set name [expr {[string match D? $type] ? "${type}[incr count]" : $type}]
            set flip [expr {2 * [incr index] > [llength $row] + 1 ? "h" : 0}]
            put $cell $name $x $y $flip
            lappend pins {*}[pins_of $name $type]
            set x [expr {$x + $x2 - $x1 + $gap}]
            set top [expr {max($top, $y + $y2 - $y1)}]
        }

        # Bring the tie above the channel down to its track
        if {$kind eq "p"} {
            set well_left [expr {-$width / 2 - 2.0}]
            set well_right [expr {$width / 2 + 2.0}]
            set stub [expr {$well_left + 0.8}]
            lappend pins [list vdd $stub tie]
        } else {
            set stub [expr {$left + 0.5}]
            lappend pins [list vss $stub tie]
        }
        set y [expr {[channel $pins [expr {$top + 0.3}] m2] + 0.2}]
        lappend tie_vias $stub [expr {$y + 0.61}]
        if {$kind eq "p"} {
            tie n [expr {$well_left + 0.5}] $y [expr {$well_right - 0.5}] [expr {$y + 0.36}]
            set y [expr {$y + 0.36 + 0.5}]
            rect nwell $well_left $well_bottom $well_right $y
        } else {
            lappend ladder $y
        }
        set y [expr {$y + 1.0}]
    }

    # Join the channels on spines, and run the ports down to the lower edge
    set placed [spines 0.0 {inp inm out ib vdd vss} -1.0 m3 1]
    set right [expr {$half + 1.0}]
    foreach {net where} $placed {
        set right [expr {max($right, [lindex $where 0] + 1.0)}]
    }
    foreach port {inp inm out ib vdd vss} {
        pin $port [lindex [dict get $placed $port] 0] -1.0 m4
    }

    # Tie the substrate in a ring and a ladder of rungs between the rows
    set outer [expr {$left - 1.0}]
    foreach rung [list 0 {*}$ladder $y] {
        tie p $outer $rung $right [expr {$rung + 0.36}]
    }
    tie p $outer 0 [expr {$outer + 0.36}] [expr {$y + 0.36}]
    tie p [expr {$right - 0.36}] 0 $right [expr {$y + 0.36}]

    # Put the ties' vias on tabs, after the ties: a tie's contact painted
    # over a via replaces it on Metal1
    foreach {x y_via} $tie_vias {
        rect m1 [expr {$x - 0.15}] [expr {$y_via - 0.3}] [expr {$x + 0.15}] [expr {$y_via + 0.15}]
        square via1 $x $y_via 0.1
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "ota: [dict size $placed] spines, [expr {$x2 - $x1}] by [expr {$y2 - $y1}] um"
    return $placed
}

# Place a cell centred on a point
proc put_centre {cell name x y {orient 0}} {
    lassign [extent $cell] x1 y1 x2 y2
    put $cell $name [expr {$x - ($x2 - $x1) / 2}] [expr {$y - ($y2 - $y1) / 2}] $orient
}

# Draw a hold switch with its well and tie, and bring its pins out on Metal2
# to a row of stacks towards the channel (up for a sign of 1, down for -1)
proc hold {name x y sign nets} {
    # Shorten the gate contact, whose metal would come too close to the
    # narrow drain and source contacts
    set cell [mos p hold 1 80]
    put_centre $cell $name $x $y [expr {$sign > 0 ? 0 : 180}]
    lassign [inst_box $name] x1 y1 x2 y2
    set near [expr {$sign > 0 ? $y2 : $y1}]
    set far [expr {$sign > 0 ? $y1 : $y2}]
    set tie_y [expr {$far - $sign * 1.0}]
    tie n [expr {$x1 + 0.2}] [expr {min($tie_y, $tie_y - $sign * 0.36)}] [expr {$x2 - 0.2}] [expr {max($tie_y, $tie_y - $sign * 0.36)}]
    rect nwell [expr {$x1 - 0.6}] [expr {$tie_y - $sign * 0.7}] [expr {$x2 + 0.6}] [expr {$near + $sign * 0.6}]
    set exit [expr {$near + $sign * 1.2}]
    set found {}
    foreach terminal {D G S} net $nets {
        lassign [label_at $name/$terminal] px py
        if {$terminal eq "G"} {
            square m1 $px $py 0.15
            square via1 $px $py 0.1
        } else {
            set reach [expr {$terminal eq "S" ? $tie_y - $sign * 0.2 : $py - $sign * 0.35}]
            rect m1 [expr {$px - 0.13}] $reach [expr {$px + 0.13}] $py
            rect m2 [expr {$px - 0.15}] [expr {$py - $sign * 0.35}] [expr {$px + 0.15}] [expr {$py + $sign * 0.15}]
        }
        rect m2 [expr {$px - 0.15}] [expr {$py - $sign * 0.15}] [expr {$px + 0.15}] $exit
        stack $px $exit 2 4
        lappend found [list $net $px $exit]
    }
    return $found
}

# Join a resistor's plate end to its capacitor's top plate on TopMetal1
proc plate {x y cap_x cap_y} {
    stack $x $y 2 5
    square m5 $x $y 0.5
    square m6 $x $y 1.0
    square via5 $x $y 0.31
    set side [expr {$cap_x > $x ? 1 : -1}]
    if {abs($cap_x - $x) < 1} {
        rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $cap_y
    } else {
        set level [expr {$y + ($cap_y > $y ? 4.5 : -4.5)}]
        rect m6 [expr {$x - 1.0}] $y [expr {$x + 1.0}] $level
        rect m6 [expr {$x - $side * 1.0}] [expr {$level - 1.5}] [expr {$x + $side * 15}] [expr {$level + 1.5}]
    }
}

# Core: the OTAs and their connections, one instance name and one set of
# nets (inp inm out ib) each, in the upper row from left to right; each
# lower OTA is the upper one turned about the centre
set upper_row {
    XT1 {vin v1 v1 ib_t1}
    X12 {vcm v2 v1 ib_12}
    X21 {v1 vcm v2 ib_21}
    X23 {vcm v3 v2 ib_23}
    X32 {v2 vcm v3 ib_32}
}
set lower_row {
    XT5 {vcm v5 v5 ib_t5}
    X54 {v4 vcm v5 ib_54}
    X45 {vcm v5 v4 ib_45}
    X43 {v3 vcm v4 ib_43}
    X34 {vcm v4 v3 ib_34}
}

# Node capacitors and their resistors: centre of the capacitor, and the side
# of the resistor (left -1, right 1, above 0)
set node_pitch {45 80}
set nodes {
    1 {-1 1 -1}
    2 {1 1 1}
    3 {0 0 0}
    4 {-1 -1 -1}
    5 {1 -1 1}
}

proc draw_core {} {
    global upper_row lower_row nodes node_pitch
    set ota_pins [draw_ota]
    edit_cell core
    lassign [extent ota] ox1 oy1 ox2 oy2
    set width [expr {$ox2 - $ox1}]
    set height [expr {$oy2 - $oy1}]
    set gap 3.0
    lassign $node_pitch cx cy
    set cap [device cap_cmim w [lindex $::size(cnode) 0] l [lindex $::size(cnode) 1]]
    set res [device rppd w [lindex $::size(rzero) 0] l [lindex $::size(rzero) 1] guard 0 bar 0]
    lassign [extent $cap] cap_x1 cap_y1 cap_x2 cap_y2
    set cap_half [expr {($cap_x2 - $cap_x1) / 2}]

    # Place the capacitors and resistors, each lower one turned about the centre
    foreach {node where} $nodes {
        lassign $where column row side
        set x [expr {$column * $cx}]
        set y [expr {$row * $cy}]
        set turn [expr {$row < 0 ? 180 : 0}]
        put_centre $cap C$node $x $y $turn
        set rx [expr {$side == 0 ? $x : $x + $side * ($cap_half + 3.0)}]
        set ry [expr {$side == 0 ? $y + $cy : $y}]
        put_centre $res R$node $rx $ry $turn
        lassign [label_at R$node/R1] nx ny
        lassign [label_at R$node/R2] px py
        plate $px $py $x $y
        stack $nx $ny 2 4
        set node_pin($node) [list $nx $ny]
    }

    # Join the bottom plates to each other on Metal5
    set joined [expr {$cx - $cap_half + 0.6}]
    foreach sign {1 -1} {
        rect m5 [expr {-$joined}] [expr {$sign * ($cy - 1.0)}] $joined [expr {$sign * ($cy + 1.0)}]
        rect m5 [expr {$sign * 19}] [expr {$sign * ($cap_half - 1.0)}] [expr {$sign * 21}] [expr {$sign * ($cy - $cap_half + 1.0)}]
    }

    # Place the hold switches beside the resistors' node ends, whose pins
    # enter the channels from the inner side
    set hold_y [expr {$cy + $cap_half + 4.0}]
    set inner(1) {}
    set inner(-1) {}
    foreach {node shift} {1 10 2 -10 3 10 4 -10 5 10} {
        lassign $node_pin($node) nx ny
        set sign [expr {$ny > 0 ? 1 : -1}]
        lappend inner($sign) [list v$node $nx $ny]
        lappend inner($sign) {*}[hold XH$node [expr {$nx + $sign * $shift}] [expr {$sign * $hold_y}] $sign [list v$node en vdd]]
    }
    set channel_base [expr {$hold_y + 3.0}]

    # Place the OTAs above the channel, the lower row turned about the centre
    set count 0
    foreach sign {1 -1} row [list $upper_row $lower_row] {
        set nets [list vdd vss {*}[lmap pin $inner($sign) {lindex $pin 0}]]
        foreach {name ports} $row {
            lappend nets {*}$ports
        }
        set count [expr {max($count, [llength [lsort -unique $nets]])}]
    }
    set base [expr {$channel_base + 0.6 + $::pitch * $count + 1.0}]
    set row_width [expr {5 * $width + 4 * $gap}]
    set outer(1) {}
    set outer(-1) {}
    set index 0
    foreach {name nets} $upper_row {other other_nets} $lower_row {
        set x [expr {-$row_width / 2 + $index * ($width + $gap)}]
        put ota $name $x $base
        put ota $other [expr {-$x - $width}] [expr {-$base - $height}] 180
        foreach port {inp inm out ib vdd vss} net [list {*}$nets vdd vss] other_net [list {*}$other_nets vdd vss] {
            set px [expr {$x + [lindex [dict get $ota_pins $port] 0] - $ox1}]
            lappend outer(1) [list $net $px [expr {$base + 0.15}]]
            lappend outer(-1) [list $other_net [expr {-$px}] [expr {-$base - 0.15}]]
        }
        incr index
    }

    # Move an inner pin that faces an OTA pin aside on Metal3
    foreach sign {1 -1} {
        set moved {}
        foreach pin $inner($sign) {
            lassign $pin net x y
            set shifted $x
            while {[llength [lmap other $outer($sign) {expr {abs([lindex $other 1] - $shifted) < 0.75 ? 1 : [continue]}}]]} {
                set shifted [expr {$shifted + 0.8}]
            }
            if {$shifted != $x} {
                rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$shifted + 0.2}] [expr {$y + 0.2}]
                stack $shifted $y 3 4
            }
            lappend moved [list $net $shifted $y]
        }
        set inner($sign) $moved
    }

    # Route the two channels and join them by spines at the right
    channel [concat $inner(1) $outer(1)] $channel_base m4
    channel [concat $inner(-1) $outer(-1)] [expr {-$base + 1.0}] m4
    set ports {vin v5 vcm ib_t1 ib_12 ib_21 ib_23 ib_32 ib_34 ib_43 ib_45 ib_54 ib_t5 en vdd vss}
    set spine_x [expr {$row_width / 2 + 5.0}]
    set placed [spines $spine_x $ports "" m5]

    # Tie the bottom plates to the ground spine
    set ground [lindex [dict get $placed vss] 0]
    foreach sign {1 -1} {
        rect m5 $joined [expr {$sign * $cy - 1.0}] [expr {$ground + 0.2}] [expr {$sign * $cy + 1.0}]
        square via4 $ground [expr {$sign * $cy}] 0.1
    }

    # Label the ports at the top of their spines
    foreach port $ports {
        lassign [dict get $placed $port] x low high
        pin $port $x $high m4
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "core: [expr {$x2 - $x1}] by [expr {$y2 - $y1}] um"
}

# Draw the core and write its GDS in the working folder
draw_core
gds write core
quit -noprompt
