# INPUT SIZES, as in xschem/talvik_bias.sch and xschem/talvik_v2i.sch
# Each unit is {type W L} per finger.
set bias_unit {pfetlvt 2.4 5}         ;# bias M1, v2i M1, M7, M12
set bias_cascode {pfetlvt 2.4 0.5}    ;# bias M2, nf 12
set pair_unit {pfetlvt 4 2}           ;# M2, M3, nf 4 each
set mirror_unit {pfetlvt 15 2}        ;# M9 (10 units), M10 (14 units)
set cascode_unit {pfetlvt 10 0.5}     ;# M11, nf 4
set sense_length 18.06                ;# R2, eight segments in series
set reference_length 17.86            ;# bias R1, four segments
set zero_length 14.405                ;# v2i R1, two segments
set drop_length 20                    ;# bias R2
set mims {
    gate zero 22.6 22.6
    drain vssa 22 22
    cascode vdda 10 10
    vbpc vdda 10 10
}

# TOOL CHECKS
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "talvik_input.tcl: PDK_ROOT is not set"
    exit 1
}
set techfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
if {![file readable $techfile] || [tech name] ne "sky130A"} {
    puts stderr "talvik_input.tcl: sky130A tech not loaded (expected $techfile, run magic with its sky130A.magicrc)"
    exit 1
}

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force talvik_input.mag talvik_input.gds
load talvik_input -silent
snap internal

# GEOMETRY HELPERS
# Coordinates are in um and snapped to the 5 nm grid.
proc g {v} { return [expr {round($v / 0.005) * 0.005}] }

proc r {layer x1 y1 x2 y2} {
    set x1 [g $x1]; set x2 [g $x2]; set y1 [g $y1]; set y2 [g $y2]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Rows are drawn in a frame u that grows away from the diffusion towards the gate straps,
# so the PMOS row is the NMOS row mirrored about the channel. Row c is the cascode M11,
# in the PMOS row but in its own well on copy.
array set edge {}
array set sense {n 1 p -1 c -1}
array set railnet {n vssa p vdda c copy}
array set lane {n n p p c p}
array set cursor {n 0.0 p 0.0}
array set rail {}
proc y {row u} { return [expr {$::edge($row) + $::sense($row) * $u}] }
proc ru {layer row x1 u1 x2 u2} { r $layer $x1 [y $row $u1] $x2 [y $row $u2] }

# NMOS and PMOS pins sit on two grids half a pitch apart, so an m2 climbing from one row
# never meets one from the other.
set pitch 1.0
array set offset {n 0.15 p 0.65 c 0.65}
set pins {}
proc pin {net row x u} { lappend ::pins [list $net $row $x $u] }
proc grid_after {row x} {
    return [expr {$::offset($row) + $::pitch * ceil(($x - $::offset($row)) / $::pitch - 1e-6)}]
}

# MOS STACK
# gates: {net L net L ...}, sds: the diffusion nets between and beside them, W per finger.
proc stack {row type w gates sds} {
    set key $::lane($row)
    set start $::cursor($key)
    set diff [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$row eq "n" ? "ndc" : "pdc"}]
    set rnet $::railnet($row)
    set lengths {}
    set gnets {}
    foreach {net l} $gates { lappend gnets $net; lappend lengths $l }
    set span 0.29
    foreach l $lengths { set span [expr {$span + $l + 0.29}] }

    # sd buses, one level per net
    set levels {}
    foreach net $sds {
        if {$net ne $rnet && [lsearch $levels $net] < 0} { lappend levels $net }
    }
    set groups {}
    set previous ""
    foreach net $gnets {
        if {$net ne $previous} { lappend groups $net }
        set previous $net
    }
    set npins [expr {[llength $groups] + [llength $levels]}]
    set width [expr {max($span, $::pitch * $npins + 0.3)}]
    set x0 [expr {$start + ($width - $span) / 2.0}]
    set free {}
    for {set x [grid_after $row [expr {$start + 0.15}]]} {$x <= $start + $width - 0.15 + 1e-6} {set x [expr {$x + $::pitch}]} {
        lappend free $x
    }

    # diffusion and gates
    ru $diff $row $x0 [expr {-$w}] [expr {$x0 + $span}] 0
    set x [expr {$x0 + 0.29}]
    set gx {}
    foreach l $lengths {
        lappend gx $x
        ru $type $row $x [expr {-$w}] [expr {$x + $l}] 0
        ru poly $row $x [expr {-$w - 0.13}] [expr {$x + $l}] -$w
        ru poly $row $x 0 [expr {$x + $l}] 0.15
        set x [expr {$x + $l + 0.29}]
    }

    # gate straps: poly bar, contacts, li, m1
    set straps {}
    set reach -1e9
    set i 0
    while {$i < [llength $gnets]} {
        set net [lindex $gnets $i]
        set j $i
        while {$j + 1 < [llength $gnets] && [lindex $gnets [expr {$j + 1}]] eq $net} { incr j }
        set left [lindex $gx $i]
        set right [expr {[lindex $gx $j] + [lindex $lengths $j]}]
        if {$right - $left < 0.33} {
            set centre [expr {($left + $right) / 2.0}]
            set left [expr {$centre - 0.165}]; set right [expr {$centre + 0.165}]
        }
        ru poly $row $left 0.15 $right 0.62
        ru pc $row [expr {$left + 0.08}] 0.37 [expr {$right - 0.08}] 0.54
        ru li $row $left 0.37 $right 0.54
        ru mcon $row [expr {$left + 0.08}] 0.37 [expr {$right - 0.08}] 0.54
        set centre [expr {($left + $right) / 2.0}]
        set limit 1e9
        if {$j + 1 < [llength $gnets]} { set limit [expr {[lindex $gx [expr {$j + 1}]] - 0.39}] }
        set fits {}
        foreach candidate $free {
            if {$candidate - 0.16 >= $reach + 0.14 && $candidate + 0.16 <= $limit} { lappend fits $candidate }
        }
        if {$fits eq ""} { error "no pin for gate $net at x=$left" }
        set px [lindex [lsort -command [list nearer $centre] $fits] 0]
        set free [lsearch -all -inline -not -exact $free $px]
        set left [expr {min($left, $px - 0.16)}]
        set right [expr {max($right, $px + 0.16)}]
        lappend straps [list $left $right $net $px]
        set reach $right
        set i [expr {$j + 1}]
    }
    set previous -1e9
    foreach strap [lsort -real -index 0 $straps] {
        lassign $strap left right net px
        if {$left - $previous < 0.14} { error "gate straps too close at x=$left" }
        set previous $right
        ru m1 $row $left 0.31 $right 0.60
        pin $net $row $px 0.325
    }

    # contact columns and their li down to a bus or the rail
    set x $x0
    set columns {}
    foreach net $sds l [concat $lengths 0] {
        set cx [expr {$x + 0.06}]
        ru $cont $row $cx [expr {-$w + 0.06}] [expr {$cx + 0.17}] -0.06
        lappend columns [list $net $cx]
        set x [expr {$x + 0.29 + $l}]
    }
    foreach column $columns {
        lassign $column net cx
        if {$net eq $rnet} {
            ru li $row $cx $::rail($row) [expr {$cx + 0.17}] 0.02
        } else {
            set uc [expr {-$w - 0.45 - 0.5 * [lsearch $levels $net]}]
            ru li $row $cx [expr {$uc - 0.085}] [expr {$cx + 0.17}] 0.02
            ru mcon $row $cx [expr {$uc - 0.085}] [expr {$cx + 0.17}] [expr {$uc + 0.085}]
        }
    }
    foreach net $levels {
        set uc [expr {-$w - 0.45 - 0.5 * [lsearch $levels $net]}]
        set px [lindex $free 0]
        set free [lrange $free 1 end]
        set left [expr {$px - 0.16}]; set right [expr {$px + 0.16}]
        foreach column $columns {
            lassign $column cnet cx
            if {$cnet eq $net} {
                set left [expr {min($left, $cx - 0.03)}]
                set right [expr {max($right, $cx + 0.2)}]
            }
        }
        ru m1 $row $left [expr {$uc - 0.145}] $right [expr {$uc + 0.145}]
        pin $net $row $px [expr {$uc - 0.13}]
    }
    set ::cursor($key) [expr {$start + $width + 0.8}]
    return [list $start [expr {$start + $width}]]
}

proc nearer {centre a b} {
    return [expr {abs($a - $centre) < abs($b - $centre) ? -1 : (abs($a - $centre) > abs($b - $centre) ? 1 : 0)}]
}

# Units that share a source, two fingers on each drain column, with a dummy finger at
# each end on the shared source.
# columns: the drain net of each column, gate: the gate net of each drain net.
proc units {row unit source columns gate dummy} {
    lassign $unit type w l
    set gates [list $dummy $l]
    set sds [list $source $source]
    foreach net $columns {
        lappend gates [dict get $gate $net] $l [dict get $gate $net] $l
        lappend sds $net $source
    }
    lappend gates $dummy $l
    lappend sds $source
    stack $row $type $w $gates $sds
}

proc mos {row unit fingers gate drain source} {
    lassign $unit type w l
    set gates {}
    set sds [list $source]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates $gate $l
        lappend sds [expr {$i % 2 ? $source : $drain}]
    }
    stack $row $type $w $gates $sds
}

# A rail brought up to its channel track
proc tie {row} {
    set key $::lane($row)
    set px [grid_after $row [expr {$::cursor($key) + 0.15}]]
    pin $::railnet($row) $row $px [expr {$::rail($row) - 0.43}]
    set ::cursor($key) [expr {$px + 1.0}]
}

# HIGH-PO SEGMENTS
# Straight segments 1 um wide hang from the channel side of the NMOS row, two grid pitches
# apart so every segment has a pin column of its own. Magic reports the body as 0.16 um
# longer than drawn, as the kit's device generator does, so each is drawn that much shorter.
set segment_pitch [expr {2 * $pitch}]
proc segment {x length} {
    set body [expr {$length - 0.16}]
    set ends {}
    foreach {u1 u2} [list -2.16 0 [expr {-4.32 - $body}] [expr {-2.16 - $body}]] {
        ru xpc n [expr {$x - 0.5}] $u1 [expr {$x + 0.5}] $u2
        ru mcon n [expr {$x - 0.3}] [expr {$u1 + 0.25}] [expr {$x + 0.3}] [expr {$u2 - 0.25}]
        ru m1 n [expr {$x - 0.5}] $u1 [expr {$x + 0.5}] $u2
        lappend ends [list $u1 $u2]
    }
    ru xhrpoly n [expr {$x - 0.5}] [expr {-2.16 - $body}] [expr {$x + 0.5}] -2.16
    return $ends
}

# count segments in series from a to b, both ends pinned; an odd count ends at the far end
# and pins b one column aside.
proc chain {a b length count {dummies 0}} {
    set x [grid_after n [expr {$::cursor(n) + 0.65}]]
    set xs {}
    for {set i 0} {$i < $count + 2 * $dummies} {incr i} { lappend xs [expr {$x + $i * $::segment_pitch}] }
    set outer [expr {$dummies ? [list [lindex $xs 0] [lindex $xs end]] : {}}]
    foreach xd $outer {
        segment $xd $length
        ru m1 n [expr {$xd - 0.5}] [expr {$::rail(n) - 0.3}] [expr {$xd + 0.5}] 0
    }
    set active [lrange $xs $dummies end-$dummies]
    for {set i 0} {$i < $count} {incr i} {
        set xi [lindex $active $i]
        set ends [segment $xi $length]
        if {$i + 1 < $count} {
            lassign [lindex $ends [expr {$i % 2 ? 0 : 1}]] u1 u2
            ru m1 n $xi $u1 [lindex $active [expr {$i + 1}]] $u2
        }
    }
    pin $a n [lindex $active 0] -1.0
    set last [lindex $active end]
    if {$count % 2} {
        lassign [lindex [segment_ends $length] 1] u1 u2
        set xb [expr {$last + $::pitch}]
        ru m1 n $last $u1 [expr {$xb + 0.16}] $u2
        pin $b n $xb [expr {$u1 + 0.3}]
        set right [expr {$xb + 0.16}]
    } else {
        pin $b n $last -1.0
        set right [expr {$last + 0.5}]
    }
    set right [expr {max($right, [lindex $xs end] + 0.5)}]
    set ::cursor(n) [expr {$right + 0.8}]
}
proc segment_ends {length} {
    set body [expr {$length - 0.16}]
    return [list {-2.16 0} [list [expr {-4.32 - $body}] [expr {-2.16 - $body}]]]
}

# FLOORPLAN
# Both rows face one channel of m3 tracks, one a net. The NMOS row, the resistors and the
# capacitors share the lower lane, and every PMOS device the upper.
set tracks {
    vssa 0 src 1 zero 2 ibias 3 atail 4 sense 5 apush 6 apull 7 asink 8 nbias 9
    cascode 10 drain 11 gate 12 first 13 stage1 14 vbpc 15 vbp 16 tail 17 fb 18 vin 19
    top 20 copy 21 iout 22 vdda 23
}
set track_pitch 0.8
set channel 1.3
set edge(n) 0.0
set edge(p) [expr {$channel + $track_pitch * 23 + 1.4}]
set edge(c) $edge(p)
set rail(n) -25.5
set rail(p) -16.5
set rail(c) -11.5
proc track_y {net} { return [expr {$::channel + $::track_pitch * [dict get $::tracks $net]}] }

# CASCODE AMPLIFIER
stack n nfetlvt 1 {nbias 2 nbias 2 nbias 2} {nbias vssa atail vssa}   ;# M13, M14
stack n nfetlvt 1 {drain 4 sense 4} {apush atail apull}               ;# M15, M16
stack n nfetlvt 1 {asink 2 asink 2} {asink vssa cascode}              ;# M21, M22
stack p pfetlvt 1 {apush 2 apush 2} {cascode vdda apush}              ;# M19, M17
stack p pfetlvt 1 {apull 2 apull 2} {asink vdda apull}                ;# M20, M18

# OP-AMP
stack n nfetlvt 8 {first 2 first 2} {first vssa stage1}               ;# M4, M5
stack n nfetlvt 24 {stage1 2} {vssa gate}                              ;# M6
stack n nfetlvt 20 {gate 0.5} {src drain}                              ;# M8
tie n
set nmos_end [expr {$cursor(n) - 0.8}]

# The input pair is ABBA by drain column, so each side has two fingers at each end and
# two in the middle. Its end dummies have every terminal but the well on tail, since LVS
# drops a dummy only when it is shorted whole.
units p $pair_unit tail {first stage1 stage1 first} {first fb stage1 vin} tail

# BIAS UNITS
# Every 2.4/5 unit on vbp is one row: the reference diode's 12 (top), the tail's 8 and the
# second stage's 12, mirrored about the middle. M12 is a single finger, so it stands apart.
units p $bias_unit vdda {top gate tail top gate tail gate top top gate tail gate top tail gate top} \
    {top vbp tail vbp gate vbp} vdda
mos p $bias_unit 1 vbp nbias vdda                                   ;# M12
mos p $bias_cascode 12 vbpc vbp top                                            ;# bias M2
tie p

# OUTPUT MIRROR
# Diode M9 (A, drain) and output M10 (B, copy) in 12 drain columns, 5 A and 7 B, placed
# so their centroids lie within a fifth of a column of each other.
units p $mirror_unit vdda {copy drain copy drain copy copy drain copy drain copy drain copy} \
    {drain drain copy drain} vdda
set well_end $cursor(p)

# CASCODE AND SENSE LINK
# M11 has its well on copy, so it sits in a well of its own past the mirror. R3 is a square
# of rmetal1 between the copy rail and a sense pad, which keeps copy and sense apart in
# the extraction.
set cursor(p) [expr {$well_end + 2.0}]
set copy_start $cursor(p)
mos c $cascode_unit 4 cascode iout copy
tie c
set copy_end [expr {$cursor(p) - 0.8}]
set ur $rail(c)
set link_x [expr {$copy_end + 0.2}]
ru m1 c [expr {$link_x - 0.6}] [expr {$ur - 0.8}] $link_x [expr {$ur + 0.2}]
ru rmetal1 c $link_x [expr {$ur - 0.8}] [expr {$link_x + 1.0}] [expr {$ur + 0.2}]
set sense_x [grid_after c [expr {$link_x + 1.2}]]
ru m1 c [expr {$link_x + 1.0}] [expr {$ur - 0.8}] [expr {$sense_x + 0.3}] [expr {$ur + 0.2}]
pin sense c $sense_x [expr {$ur - 0.43}]
set upper_end [expr {$sense_x + 0.3}]

# RESISTORS
# R2 is eight matched segments with a dummy at each end, and the other resistors follow
# as their own segments.
set resistor_start $cursor(n)
chain src vssa $sense_length 8 1                                      ;# v2i R2
chain ibias vbp $reference_length 4                                   ;# bias R1
chain stage1 zero $zero_length 2                                      ;# v2i R1
chain vbpc ibias $drop_length 1                                       ;# bias R2
set lower_end [expr {$cursor(n) - 0.8}]

# RAILS AND TAPS
set left -1.0
foreach {row x1 x2 tap contact} [list n $left $lower_end psd psc p $left [expr {$well_end - 0.8}] nsd nsc \
        c $copy_start $copy_end nsd nsc] {
    set ur $rail($row)
    ru $tap $row $x1 [expr {$ur - 0.6}] $x2 $ur
    ru $contact $row [expr {$x1 + 0.2}] [expr {$ur - 0.385}] [expr {$x2 - 0.2}] [expr {$ur - 0.215}]
    ru li $row $x1 [expr {$ur - 0.5}] $x2 $ur
    ru mcon $row [expr {$x1 + 0.2}] [expr {$ur - 0.385}] [expr {$x2 - 0.2}] [expr {$ur - 0.215}]
    ru m1 $row $x1 [expr {$ur - 0.55}] $x2 [expr {$ur - 0.05}]
}

# The 24 um NMOS and 15 um PMOS fingers reach further than 15 um from their rail, so each
# row gets a second tap on the channel side, pinned to its track left of the devices.
foreach {row x2 tap contact} [list n $nmos_end psd psc p [expr {$well_end - 0.8}] nsd nsc] {
    ru $tap $row $left 0.9 $x2 1.5
    ru $contact $row [expr {$left + 0.2}] 1.115 [expr {$x2 - 0.2}] 1.285
    ru li $row $left 1.0 $x2 1.4
    ru mcon $row [expr {$left + 0.2}] 1.115 [expr {$x2 - 0.2}] 1.285
    ru m1 $row [expr {$left - 0.05}] 0.95 $x2 1.45
    set px [grid_after $row [expr {$left - 0.05}]]
    pin $railnet($row) $row $px 1.07
}
ru nwell p [expr {$left - 0.4}] [expr {$rail(p) - 0.9}] [expr {$well_end - 0.4}] 1.7
ru nwell c [expr {$copy_start - 0.4}] [expr {$rail(c) - 0.9}] [expr {$copy_end + 0.4}] 0.8

# CAPACITORS
# Each MIM hangs below the channel past the resistors. Its top plate climbs in m4 at its
# left and its bottom plate in m4 from a via3 on the plate's margin further left.
set x [expr {$lower_end + 2.5}]
set mim_top -1.0
foreach {top bottom w l} $mims {
    set plate_left [expr {$x - 1.3}]
    r m3 $plate_left [expr {$mim_top - $l - 0.14}] [expr {$x + $w + 0.14}] [expr {$mim_top + 0.14}]
    r mimcap $x [expr {$mim_top - $l}] [expr {$x + $w}] $mim_top
    r mimcc [expr {$x + 0.3}] [expr {$mim_top - $l + 0.3}] [expr {$x + $w - 0.3}] [expr {$mim_top - 0.3}]
    r m4 [expr {$x + 0.235}] [expr {$mim_top - $l + 0.235}] [expr {$x + $w - 0.235}] [expr {$mim_top - 0.235}]
    foreach net [list $top $bottom] riser [list [expr {$x + 0.235}] [expr {$x - 1.04}]] {
        set ty [track_y $net]
        r m4 $riser [expr {$mim_top - 1.2}] [expr {$riser + 0.4}] [expr {$ty + 0.2}]
        r via3 [expr {$riser + 0.04}] [expr {$ty - 0.16}] [expr {$riser + 0.36}] [expr {$ty + 0.16}]
        lappend pins [list $net none [expr {$riser + 0.2}] 0]
    }
    r via3 [expr {$x - 1.0}] [expr {$mim_top - 0.9}] [expr {$x - 0.68}] [expr {$mim_top - 0.58}]
    set x [expr {$x + $w + 3.0}]
}
set lower_end [expr {$x - 3.0 + 0.14}]

# CHANNEL
# Each pin climbs in m2 to its net's m3 track.
array set span {}
foreach p $pins {
    lassign $p net row x u
    if {![dict exists $tracks $net]} { error "no track for $net" }
    set lo [expr {$x - 0.4}]; set hi [expr {$x + 0.4}]
    if {[info exists span($net)]} {
        lassign $span($net) a b
        set lo [expr {min($a, $lo)}]; set hi [expr {max($b, $hi)}]
    }
    set span($net) [list $lo $hi]
    if {$row eq "none"} { continue }
    set py [y $row $u]
    set ty [track_y $net]
    set s $sense($row)
    r via1 [expr {$x - 0.13}] $py [expr {$x + 0.13}] [expr {$py + $s * 0.26}]
    r m2 [expr {$x - 0.15}] [expr {$py - $s * 0.05}] [expr {$x + 0.15}] [expr {$ty + $s * 0.2}]
    r via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
}

set stubs {}
foreach p $pins {
    lassign $p net row x u
    if {$row eq "none"} { continue }
    set py [y $row $u]
    set ty [track_y $net]
    lappend stubs [list $x [expr {min($py, $ty) - 0.2}] [expr {max($py, $ty) + 0.2}] $net]
}
set stubs [lsort -real -index 0 $stubs]
for {set i 0} {$i < [llength $stubs]} {incr i} {
    lassign [lindex $stubs $i] xa loa hia neta
    for {set j [expr {$i + 1}]} {$j < [llength $stubs]} {incr j} {
        lassign [lindex $stubs $j] xb lob hib netb
        if {$xb - $xa >= 0.44} { break }
        if {$neta ne $netb && $loa < $hib && $lob < $hia} {
            error "m2 of $neta and $netb meet at x=$xa"
        }
    }
}
foreach net [array names span] {
    lassign $span($net) lo hi
    set ty [track_y $net]
    r m3 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
}

# PORTS
set number 0
foreach net {vdda vssa vin fb src ibias iout vbp vbpc} {
    incr number
    set ty [track_y $net]
    set lo [lindex $span($net) 0]
    box values [g $lo]um [g [expr {$ty - 0.2}]]um [g [expr {$lo + 0.4}]]um [g [expr {$ty + 0.2}]]um
    label $net FreeSans 0.3 0 0 0 c metal3
    port make $number
}

# OUTPUT
select top cell
puts "talvik_input: [box values] internal units"
save talvik_input
gds write talvik_input.gds
quit -noprompt
