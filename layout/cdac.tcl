# GEOMETRY (um)
set pitch 2.61            ;# 2.35 um plate + 0.26 um wide-line space (Mn.e 0.24)
set mim 1.15
set rim 0.60              ;# Metal5 beyond the MIM (MIM.c)
set cells 34
set guard 0.3             ;# vss Metal5 between core and dummies, wide enough for Via4
set shift [expr {$guard + 0.26}]   ;# dummy MIMs and band moved out to make room for it
set x0 [expr {2.5 + $shift}]
set y0 [expr {16.0 + $shift}]
set lane 0.2
set tracks {0.28 0.69 1.10 1.51 1.92 2.33}
set bus_top 14.3
set bus_pitch 0.6
set bus_width 0.3

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# PLACEMENT
# One character a unit, group 0 to 19 as 0-9 and a-j, top row first. Every unit
# of a half group has its point image about the centre in the same group, except
# the four single units round the centre. The edge units are shared in
# proportion to the groups' sizes.
set placement {
    32324534545670176983254323322102
    10120130101234566543210103102100
    10120130101234566543210103102100
    10120130101234566543210103102100
    10120130101234566543210103102100
    10120130101234566543210103102100
    10120130101234577543210103102100
    10120130101234577543210103102100
    10120130101234577543210103102100
    10120130101234577543210103102100
    10120130101234577543210103102100
    101201301232389aa983210103102100
    101201301452389aa983254103102100
    101201301452389bb983254103102100
    1012013014567cdbb987654103102100
    1012013014567efihdc7654103102100
    0012013014567cdgjfe7654103102101
    001201301456789bbdc7654103102101
    001201301452389bb983254103102101
    001201301452389aa983254103102101
    001201301012389aa983232103102101
    00120130101234577543210103102101
    00120130101234577543210103102101
    00120130101234577543210103102101
    00120130101234577543210103102101
    00120130101234577543210103102101
    00120130101234566543210103102101
    00120130101234566543210103102101
    00120130101234566543210103102101
    00120130101234566543210103102101
    00120130101234566543210103102101
    20122332345238967107654543542323
}
set rows [split [string trim $placement] "\n"]

proc group_of {row column} {
    global rows
    set line [string trim [lindex $rows [expr {31 - $row}]]]
    return [string first [string index $line $column] "0123456789abcdefghij"]
}

load cdac -silent

# UNITS AND DUMMIES
# A dummy's MIM moves away from the core by the guard's room, so that its
# Metal5 rim ends where it did before the guard was added.
set lo [expr {($pitch - $mim) / 2.0 - $rim}]
set hi [expr {$lo + $mim + 2 * $rim}]
set m [expr {($pitch - $mim) / 2.0}]
set last [expr {$cells - 1}]
for {set i 0} {$i < $cells} {incr i} {
    for {set j 0} {$j < $cells} {incr j} {
        set x [expr {$x0 + $i * $pitch + ($i == 0 ? -$shift : 0) + ($i == $last ? $shift : 0)}]
        set y [expr {$y0 + $j * $pitch + ($j == 0 ? -$shift : 0) + ($j == $last ? $shift : 0)}]
        rect m5 [expr {$x + $lo}] [expr {$y + $lo}] [expr {$x + $hi}] [expr {$y + $hi}]
        rect mimcap [expr {$x + $m}] [expr {$y + $m}] [expr {$x + $m + $mim}] [expr {$y + $m + $mim}]
        rect mimcc [expr {$x + $m}] [expr {$y + $m}] [expr {$x + $m + $mim}] [expr {$y + $m + $mim}]
    }
}

# DUMMY RING ON THE TOP NET
# The dummies' plates merge into one Metal5 band, tied to the TopMetal1 sheet by
# TopVia1 outside it, so every dummy is a shorted capacitor on the top net.
set left [expr {$x0 - 0.62 - $shift}]
set right [expr {$x0 + $cells * $pitch + 0.62 + $shift}]
set bottom [expr {$y0 - 0.62 - $shift}]
set top [expr {$y0 + $cells * $pitch + 0.62 + $shift}]
set inner [expr {$hi - $shift}]
rect m5 $left $bottom $right [expr {$y0 + $inner}]
rect m5 $left [expr {$y0 + $last * $pitch + $pitch - $inner}] $right $top
rect m5 $left $bottom [expr {$x0 + $inner}] $top
rect m5 [expr {$x0 + $last * $pitch + $pitch - $inner}] $bottom $right $top
for {set k 0} {$k < $cells} {incr k} {
    set c [expr {$k * $pitch + $pitch / 2.0}]
    foreach {x y} [list [expr {$x0 + $c}] [expr {$bottom + 0.31}] [expr {$x0 + $c}] [expr {$top - 0.31}] \
                       [expr {$left + 0.31}] [expr {$y0 + $c}] [expr {$right - 0.31}] [expr {$y0 + $c}]] {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# GUARD RING
# A vss line in Metal5 between the core and the dummy band. Without it every
# edge unit couples about 0.4 fF to the band, which is on the top net, and the
# groups with no edge unit (b10 to b19) fall short of the others' weight.
set g1 [expr {$x0 + $inner + 0.26}]
set g2 [expr {$x0 + $cells * $pitch - $inner - 0.26}]
set h1 [expr {$y0 + $inner + 0.26}]
set h2 [expr {$y0 + $cells * $pitch - $inner - 0.26}]
rect m5 $g1 $h1 $g2 [expr {$h1 + $guard}]
rect m5 $g1 [expr {$h2 - $guard}] $g2 $h2
rect m5 $g1 $h1 [expr {$g1 + $guard}] $h2
rect m5 [expr {$g2 - $guard}] $h1 $g2 $h2
for {set x [expr {$g1 + 0.5}]} {$x < $g2 - 0.5} {set x [expr {$x + 2.0}]} {
    rect via4 $x [expr {$h1 + 0.05}] [expr {$x + 0.2}] [expr {$h1 + 0.25}]
}

# TOP PLATE
set sheet_left [expr {$left - 0.5}]
set sheet_right [expr {$right + 0.5}]
set sheet_top [expr {$top + 0.5}]
rect m6 $sheet_left [expr {$bottom - 0.5}] $sheet_right $sheet_top
set middle [expr {$x0 + $cells * $pitch / 2.0}]
set height [expr {$sheet_top + 2.5}]
rect m6 [expr {$middle - 2.0}] $sheet_top [expr {$middle + 2.0}] $height
pin top m6 [expr {$middle - 2.0}] [expr {$height - 1.0}] [expr {$middle + 2.0}] $height

# BOTTOM-PLATE LANES
# Each core column carries one Metal3 lane for every group in it, under the
# plates, and each unit drops onto its lane through a Metal4 pad. Below the core
# the lanes pass under a vss shield, so that they never meet the dummies' Metal5
# on the top net except through the trim plates.
proc bus_y {group} {
    global bus_top bus_pitch
    return [expr {$bus_top - $group * $bus_pitch}]
}

# TRIM PLATES
# Every unit plate couples the same 0.227 fF to the top net, but the lanes and
# buses do not, so a group's lanes can leave it up to 2.4 fF short of its share.
# A trim plate on one lane of that group, in Metal4 under the dummy band at the
# top of its column, makes up the difference. Column, group, width and height
# (um) of each plate, written by layout/trim.py from the extracted array.
set trim {
    0 {1 2.250 2.634}
    1 {0 2.250 2.369}
    2 {1 2.250 2.634}
    3 {2 2.250 0.178}
    4 {0 2.250 2.369}
    5 {5 2.250 0.970}
    6 {3 2.250 1.313}
    7 {4 2.250 0.836}
    12 {7 2.250 0.064}
    13 {0 2.250 2.369}
    14 {1 2.250 2.634}
    17 {9 1.172 0.000}
    18 {8 1.263 0.000}
    19 {3 2.250 1.313}
    29 {1 2.250 2.634}
    30 {0 2.250 2.369}
}
set stub_columns {}
for {set column 0} {$column < 32} {incr column} {
    set groups {}
    for {set row 0} {$row < 32} {incr row} {
        set g [group_of $row $column]
        if {[lsearch $groups $g] < 0} { lappend groups $g }
        set highest($g) $row
    }
    set groups [lsort -integer $groups]
    if {[llength $groups] < 6} { lappend stub_columns $column }
    set x [expr {$x0 + ($column + 1) * $pitch}]
    set first [expr {[llength $groups] == 1 ? 2 : 0}]
    foreach g $groups {
        set t [expr {$x + [lindex $tracks $first]}]
        incr first
        set b [bus_y $g]
        set u [expr {$y0 + ($highest($g) + 1) * $pitch + $pitch / 2.0}]
        rect m3 [expr {$t - $lane / 2}] [expr {$b - 0.15}] [expr {$t + $lane / 2}] [expr {$u - 0.05}]
        rect via2 [expr {$t - 0.1}] [expr {$b - 0.1}] [expr {$t + 0.1}] [expr {$b + 0.1}]
        if {[dict exists $trim $column] && [lindex [dict get $trim $column] 0] == $g} {
            lassign [dict get $trim $column] - trim_width trim_height
            set trim_base [expr {$y0 + $last * $pitch + 0.2}]
            set trim_left [expr {max($x + 0.18, min($t - $trim_width / 2, $x + $pitch - 0.18 - $trim_width))}]
            rect m3 [expr {$t - $lane / 2}] [expr {$u - 0.05}] [expr {$t + $lane / 2}] [expr {$trim_base + 0.5}]
            rect via3 [expr {$t - 0.1}] [expr {$trim_base + 0.25}] [expr {$t + 0.1}] [expr {$trim_base + 0.45}]
            rect m4 $trim_left $trim_base [expr {$trim_left + $trim_width}] [expr {$trim_base + 0.5 + $trim_height}]
        }
        for {set row 0} {$row < 32} {incr row} {
            if {[group_of $row $column] != $g} continue
            set v [expr {$y0 + ($row + 1) * $pitch + $pitch / 2.0}]
            rect m4 [expr {$t - 0.1}] [expr {$v - 0.36}] [expr {$t + 0.1}] [expr {$v + 0.36}]
            rect via3 [expr {$t - 0.1}] [expr {$v - 0.3}] [expr {$t + 0.1}] [expr {$v - 0.1}]
            rect via4 [expr {$t - 0.1}] [expr {$v + 0.1}] [expr {$t + 0.1}] [expr {$v + 0.3}]
        }
    }
}

# BUSES AND PINS
# One Metal2 bus a group; each pin is a Metal4 stub on the free last track of a
# column, so the stubs cross the buses and lanes below them.
set span_left [expr {$x0 + $pitch}]
set span_right [expr {$x0 + 33 * $pitch}]
set count [llength $stub_columns]
for {set g 0} {$g < 20} {incr g} {
    set b [bus_y $g]
    rect m2 $span_left [expr {$b - $bus_width / 2}] $span_right [expr {$b + $bus_width / 2}]
    set column [lindex $stub_columns [expr {round($g * ($count - 1) / 19.0)}]]
    set s [expr {$x0 + ($column + 1) * $pitch + [lindex $tracks 5]}]
    rect m3 [expr {$s - 0.1}] [expr {$b - 0.36}] [expr {$s + 0.1}] [expr {$b + 0.36}]
    rect via2 [expr {$s - 0.1}] [expr {$b - 0.1}] [expr {$s + 0.1}] [expr {$b + 0.1}]
    rect via3 [expr {$s - 0.1}] [expr {$b - 0.1}] [expr {$s + 0.1}] [expr {$b + 0.1}]
    rect m4 [expr {$s - 0.15}] 0 [expr {$s + 0.15}] [expr {$b + 0.36}]
    pin b$g m4 [expr {$s - 0.15}] 0 [expr {$s + 0.15}] 0.3
}

# SUBSTRATE TIE
# A ring of substrate contacts round the array takes the plates' substrate
# capacitance to vss. Its Metal1 stays 0.26 um wide.
set width [expr {$sheet_right + 1.5}]
foreach {x1 y1 x2 y2} [list 0.5 0.5 [expr {$width - 0.5}] 0.8 0.5 [expr {$height - 0.8}] [expr {$width - 0.5}] [expr {$height - 0.5}] \
                            0.5 0.5 0.8 [expr {$height - 0.5}] [expr {$width - 0.8}] 0.5 [expr {$width - 0.5}] [expr {$height - 0.5}]] {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}
pin vss m1 0.52 0.52 1.0 0.78

# LANE SHIELD
# Metal4 on vss between the Metal3 lanes and the bottom of the dummy band, tied
# to the tie ring at both ends.
set shield_top [expr {$y0 + 2.55}]
set shield_bottom [expr {$bus_top + 0.6}]
rect m4 0.52 $shield_bottom [expr {$width - 0.52}] $shield_top
foreach x [list 0.5 [expr {$width - 0.8}]] {
    rect m2 $x $shield_bottom [expr {$x + 0.3}] $shield_top
    rect m3 $x $shield_bottom [expr {$x + 0.3}] $shield_top
    for {set y [expr {$shield_bottom + 0.2}]} {$y < $shield_top - 0.4} {set y [expr {$y + 0.6}]} {
        foreach via {via1 via2 via3} {
            rect $via [expr {$x + 0.05}] $y [expr {$x + 0.25}] [expr {$y + 0.2}]
        }
    }
}

select top cell
gds write build/layout/cdac.gds
quit -noprompt
