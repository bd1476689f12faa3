# RING SIZES, as in xschem/talvik_ring.sch
# Each device is {type W L nf} with W the total, so a change here is one edit.
set ring_diode {nfetlvt 6.72 0.42 16}      ;# MND
set ring_copy {nfetlvt 3.36 0.42 8}       ;# MNC
set ring_pdiode {pfet 1.68 0.42 2}        ;# MPD
set ring_pstarver {pfet 3.36 0.42 4}      ;# MPSk
set ring_nstarver {nfetlvt 6.72 0.42 16}   ;# MNSk
set ring_pswitch {pfetlvt 2 0.35 1}       ;# MPWk
set ring_nswitch {nfetlvt 2 0.15 2}       ;# MNWk
set ring_pdummy {pfet 0.84 0.5 1}         ;# MDPk, copies of the buffer input on n1 to n4
set ring_ndummy {nfet 0.42 0.5 1}         ;# MDNk
set ring_mim {1.0 1.0}                    ;# Ck, W and L

# TOOL CHECKS
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "talvik_core.tcl: PDK_ROOT is not set"
    exit 1
}
set techfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
if {![file readable $techfile] || [tech name] ne "sky130A"} {
    puts stderr "talvik_core.tcl: sky130A tech not loaded (expected $techfile, run magic with its sky130A.magicrc)"
    exit 1
}

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir
file delete -force talvik_core.mag talvik_core.gds
load talvik_core -silent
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
# so the PMOS row is the NMOS row mirrored about the channel.
array set edge {}
array set sense {n 1 p -1 rn 1 rp -1}
array set railnet {n vssa p vdda rn vssa rp vdda}
array set rail {}
proc y {row u} { return [expr {$::edge($row) + $::sense($row) * $u}] }
proc ru {layer row x1 u1 x2 u2} { r $layer $x1 [y $row $u1] $x2 [y $row $u2] }

# Pins sit on one grid. The ring's rows share their x range, so an NMOS and a PMOS pin can
# meet in one column; the check at the channel refuses two nets whose m2 would touch.
array set step {n 0.55 p 0.55 rn 0.55 rp 0.55}
array set offset {n 0.15 p 0.15 rn 0.15 rp 0.15}
array set lane {n dac p dac rn rn rp rp}
array set cursor {dac 0.0}
array set joins {}
set local_nets {ps0 ps1 ps2 ps3 ps4 ns0 ns1 ns2 ns3 ns4}
set pins {}
proc pin {net row x u} { lappend ::pins [list $net $row $x $u] }

# MOS STACK
# gates: {net L net L ...}, sds: the diffusion nets between and beside them, W per finger.
proc stack {row type w gates sds {spread 0}} {
    set key $::lane($row)
    set start $::cursor($key)
    set pitch $::step($row)
    set diff [expr {$row in {n rn} ? "ndiff" : "pdiff"}]
    set cont [expr {$row in {n rn} ? "ndc" : "pdc"}]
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
    set local {}
    set others {}
    foreach net $levels { if {$net in $::local_nets} { lappend local $net } else { lappend others $net } }
    set levels [concat $others $local]
    if {$local ne "" && [llength $others] > 1} { error "a local net needs its own bus level" }
    set base [expr {[info exists ::busw($row)] ? $::busw($row) : $w}]
    set npins [expr {[llength $groups] + [llength $others]}]
    set width [expr {max($span, $pitch * $npins + 0.3, $spread)}]
    set x0 [expr {$start + ($width - $span) / 2.0}]
    set free {}
    set first [expr {int(ceil(($start + 0.15 - $::offset($row)) / $pitch - 1e-6))}]
    for {set i $first} {$::offset($row) + $pitch * $i <= $start + $width - 0.15 + 1e-6} {incr i} {
        lappend free [expr {$::offset($row) + $pitch * $i}]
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
        if {$spread} { set px [lindex $fits 0] }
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
            set uc [expr {-$base - 0.45 - 0.5 * [bus_level $net $others $local]}]
            ru li $row $cx [expr {$uc - 0.085}] [expr {$cx + 0.17}] 0.02
            ru mcon $row $cx [expr {$uc - 0.085}] [expr {$cx + 0.17}] [expr {$uc + 0.085}]
        }
    }
    foreach net [expr {$spread ? [lreverse $levels] : $levels}] {
        set uc [expr {-$base - 0.45 - 0.5 * [bus_level $net $others $local]}]
        if {$net in $local} {
            set left 1e9; set right -1e9
        } else {
            set px [lindex $free [expr {$spread ? "end" : 0}]]
            set free [lsearch -all -inline -not -exact $free $px]
            set left [expr {$px - 0.16}]; set right [expr {$px + 0.16}]
        }
        foreach column $columns {
            lassign $column cnet cx
            if {$cnet eq $net} {
                set left [expr {min($left, $cx - 0.03)}]
                set right [expr {max($right, $cx + 0.2)}]
            }
        }
        ru m1 $row $left [expr {$uc - 0.145}] $right [expr {$uc + 0.145}]
        if {$net in $local} {
            lappend ::joins($row,$net) [list $left $right $uc]
        } else {
            pin $net $row $px [expr {$uc - 0.13}]
        }
    }
    set ::cursor($key) [expr {$start + $width + 0.8}]
    return [list $start [expr {$start + $width}]]
}

# Nets kept on one row join on their own bus level, so they need no track
proc bus_level {net others local} {
    if {$net in $local} { return [expr {1 + [lsearch $local $net]}] }
    return [lsearch $others $net]
}

proc nearer {centre a b} {
    return [expr {abs($a - $centre) < abs($b - $centre) ? -1 : (abs($a - $centre) > abs($b - $centre) ? 1 : 0)}]
}

proc mos {row spec fingers gate drain source {spread 0}} {
    lassign $spec type w l
    set gates {}
    set sds [list $source]
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates $gate $l
        lappend sds [expr {$i % 2 ? $source : $drain}]
    }
    stack $row $type $w $gates $sds $spread
}

# A ring device as the schematic gives it, {type W L nf}
proc device {row spec gate drain source {spread 0}} {
    lassign $spec type w l fingers
    mos $row [list $type [finger $spec] $l] $fingers $gate $drain $source $spread
}
proc finger {spec} { return [g [expr {[lindex $spec 1] / [lindex $spec 3]}]] }

# A rail brought up to its channel track
proc tie {row} {
    set key $::lane($row)
    set px [expr {$::offset($row) + $::step($row) * ceil(($::cursor($key) + 0.15 - $::offset($row)) / $::step($row))}]
    pin $::railnet($row) $row $px [expr {$::rail($row) - 0.43}]
    set ::cursor($key) [expr {$px + 1.0}]
}

# Aligns the ring's two rows for the next pair of devices
proc column {} {
    set x [expr {max($::cursor(rn), $::cursor(rp))}]
    set x [expr {$::step(rn) * ceil($x / $::step(rn))}]
    set ::cursor(rn) $x
    set ::cursor(rp) $x
    return $x
}

# FLOORPLAN
# Both NMOS rows end their diffusion at y = 0. The channel above holds one m3 track per
# net, and nets whose spans lie apart share a track. The DAC's PMOS row sits above all
# its tracks, and the ring's PMOS row lower, above the ring's fewer tracks.
# The ring's tracks are packed at the bottom of the channel, because every ring node climbs
# from both rows and its load grows with the channel's height. Neighbouring ring tracks carry
# nodes two stages apart. Those swing nearly in phase, so their coupling loads a node far
# less than that of adjacent stages, which swing nearly opposite.
set tracks {
    vssa 0 vdda 1 iin 2
    vbp 3 vbpc 4 base 5 steer0 6 steer1 7 steer2 8 steer3 9 steer4 10
    node0 11 node1 12 node2 13 node3 14 node4 15
    trim0 16 trim1 17 trim2 18 trim3 19 trim4 20
    trim0_b 21 trim1_b 22 trim2_b 23 trim3_b 24 trim4_b 25 dump 26
    x1 0 out 1 n1 0 n3 1 ring_out 3 n2 4 n4 5 vpb 6 x2 6
}
set dac_tracks 27
set ring_tracks 7
set track_pitch 0.8
set wmax 2.4
set channel 1.3
foreach row {n rn} { set edge($row) 0.0 }
set edge(p) [expr {$channel + $track_pitch * ($dac_tracks - 1) + 1.4}]
set edge(rp) [expr {$channel + $track_pitch * ($ring_tracks - 1) + 1.4}]
foreach row {n p rn rp} { set rail($row) [expr {-($wmax + 1.5)}] }

# The ring rows put every bus at the level of their widest device, so a starver and its
# switch meet on one m1 line.
set busw(rn) [expr {max([finger $ring_nswitch], [finger $ring_nstarver], [finger $ring_ndummy], 0.84)}]
set busw(rp) [expr {max([finger $ring_pswitch], [finger $ring_pstarver], [finger $ring_pdummy], 1.68)}]
proc track_y {net} { return [expr {$::channel + $::track_pitch * [dict get $::tracks $net]}] }

# TRIM DAC ARRAY
# Units in one row, symmetric about the bit-0 unit, with a dummy at each end.
set half {4 B 3 4 B 4 2 B 4 3 B 4 1 B 4 3 B B 2 4 B 3 B 4 B}
set order [concat D $half 0 [lreverse $half] D]
foreach unit $order {
    switch -- $unit {
        D { stack p pfetlvt 2.4 {vdda 5 vdda 0.5} {vdda vdda vdda} }
        B { stack p pfetlvt 2.4 {vbp 5 vbpc 0.5} {vdda base iin} }
        default { stack p pfetlvt 2.4 {vbp 5 vbpc 0.5} [list vdda node$unit steer$unit] }
    }
}

# TRIM SWITCHES
# W per finger and fingers of each bit's two steering switches, as in the schematic
set steer_switch {{0.42 1} {0.84 1} {1.68 1} {1.68 1} {1.68 2}}
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [lindex $steer_switch $bit] w fingers
    mos p {pfet 0.84 0.15} 1 trim$bit trim${bit}_b vdda
    mos n {nfet 0.42 0.15} 1 trim$bit trim${bit}_b vssa
    mos n [list nfetlvt $w 0.15] $fingers trim$bit steer$bit iin
    mos n [list nfetlvt $w 0.15] $fingers trim${bit}_b steer$bit dump
}
mos n {nfetlvt 0.42 0.42} 8 dump dump vssa
tie p
tie n
set dac_end $cursor(dac)

# RING BIAS
set ring_start [expr {$dac_end + 1.0}]
set cursor(rn) $ring_start
set cursor(rp) $ring_start
tie rp
column
device rn $ring_diode iin iin vssa
device rn $ring_copy iin vpb vssa
device rp $ring_pdiode vpb vpb vdda

# RING STAGES
# Every stage is the same set of devices, so their geometry differs only by a shift. They
# are placed in the order 2 1 3 0 4, so no node spans more than two stages, and every
# node's track is then drawn to the length of the longest.
# The switch puts its input and output m2 at the two ends of a wide slot to keep the
# stage's Miller capacitance down.
set switch_spread 3.0
set nodes {ring_out n1 n2 n3 n4 ring_out}
set mim_x {}
foreach k {2 1 3 0 4} {
    set input [lindex $nodes $k]
    set output [lindex $nodes [expr {$k + 1}]]
    lappend mim_x [list [column] $output]
    device rp $ring_pstarver vpb ps$k vdda
    device rn $ring_nstarver iin ns$k vssa
    column
    device rp $ring_pswitch $input $output ps$k $switch_spread
    device rn $ring_nswitch $input $output ns$k $switch_spread
    column
    if {$k < 4} {
        lassign [device rp $ring_pdummy $output vdda vdda] a b
        set pdummy_width [expr {$b - $a + 0.8}]
        lassign [device rn $ring_ndummy $output vssa vssa] a b
        set ndummy_width [expr {$b - $a + 0.8}]
    } else {
        set cursor(rp) [expr {$cursor(rp) + $pdummy_width}]
        set cursor(rn) [expr {$cursor(rn) + $ndummy_width}]
    }
}

# BUFFER
set buffer_start [column]
mos rp {pfet 0.84 0.5} 1 ring_out x1 vdda
mos rn {nfet 0.42 0.5} 1 ring_out x1 vssa
column
mos rp {pfet 0.84 0.15} 1 x1 x2 vdda
mos rn {nfet 0.42 0.15} 1 x1 x2 vssa
column
mos rp {pfet 1.68 0.15} 1 x2 out vdda
mos rn {nfet 0.84 0.15} 1 x2 out vssa
set core_end [column]

# LOCAL BUSES
foreach key [array names joins] {
    lassign [split $key ,] row net
    set left 1e9; set right -1e9
    foreach piece $joins($key) {
        lassign $piece a b uc
        set left [expr {min($left, $a)}]; set right [expr {max($right, $b)}]
    }
    ru m1 $row $left [expr {$uc - 0.145}] $right [expr {$uc + 0.145}]
}

# RAILS AND TAPS
set left -1.0
set right [expr {$core_end + 0.2}]
foreach row {n p rp} tap {psd nsd nsd} contact {psc nsc nsc} \
        x1 [list $left $left [expr {$dac_end + 0.8}]] x2 [list $right $dac_end $right] {
    set ur $rail($row)
    ru $tap $row $x1 [expr {$ur - 0.6}] $x2 $ur
    ru $contact $row [expr {$x1 + 0.2}] [expr {$ur - 0.385}] [expr {$x2 - 0.2}] [expr {$ur - 0.215}]
    ru li $row $x1 [expr {$ur - 0.5}] $x2 $ur
    ru mcon $row [expr {$x1 + 0.2}] [expr {$ur - 0.385}] [expr {$x2 - 0.2}] [expr {$ur - 0.215}]
    ru m1 $row $x1 [expr {$ur - 0.55}] $x2 [expr {$ur - 0.05}]
}
ru nwell p [expr {$left - 0.4}] [expr {$rail(p) - 0.9}] [expr {$dac_end + 0.4}] 0.8
ru nwell rp [expr {$dac_end + 0.4}] [expr {$rail(rp) - 0.9}] [expr {$right + 0.4}] 0.8

# RING CAPACITORS
# The MIMs sit below the NMOS row on one vssa plate, and each top plate climbs in m4 to its node.
lassign $ring_mim mim_w mim_l
set mim_top [expr {$rail(n) - 0.55 - 1.2}]
set mim_bottom [expr {$mim_top - $mim_l}]
set plate_left [expr {$ring_start - 0.2}]
set plate_right [expr {[lindex $mim_x end 0] + $mim_w + 0.14}]
r m3 $plate_left [expr {$mim_bottom - 0.14}] $plate_right [expr {$mim_top + 0.14}]
foreach entry $mim_x {
    lassign $entry x net
    r mimcap $x $mim_bottom [expr {$x + $mim_w}] $mim_top
    r mimcc [expr {$x + 0.3}] [expr {$mim_bottom + 0.3}] [expr {$x + $mim_w - 0.3}] [expr {$mim_top - 0.3}]
    r m4 [expr {$x + 0.235}] [expr {$mim_bottom + 0.235}] [expr {$x + $mim_w - 0.235}] [expr {$mim_top - 0.235}]
    set ty [track_y $net]
    r m4 [expr {$x + 0.235}] [expr {$mim_bottom + 0.235}] [expr {$x + 0.635}] [expr {$ty + 0.2}]
    r via3 [expr {$x + 0.275}] [expr {$ty - 0.16}] [expr {$x + 0.595}] [expr {$ty + 0.16}]
    lappend pins [list $net none [expr {$x + 0.435}] 0]
}

# plate to the vssa rail through a stack beside the bias devices
set px [expr {$ring_start - 0.7}]
r m2 [expr {$px - 0.15}] [expr {$mim_top - 0.3}] [expr {$px + 0.15}] [expr {[y n $rail(n)] - 0.14}]
r via2 [expr {$px - 0.14}] [expr {$mim_top - 0.24}] [expr {$px + 0.14}] [expr {$mim_top + 0.04}]
r m3 [expr {$px - 0.165}] [expr {$mim_top - 0.265}] $plate_left [expr {$mim_top + 0.065}]
r via1 [expr {$px - 0.13}] [expr {[y n $rail(n)] - 0.43}] [expr {$px + 0.13}] [expr {[y n $rail(n)] - 0.17}]

# CHANNEL
# Each pin climbs in m2 to its net's m3 track. Ring nodes all span the same length.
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
set longest 0
foreach net {n1 n2 n3 n4 ring_out} {
    lassign $span($net) lo hi
    set longest [expr {max($longest, $hi - $lo)}]
}
foreach net {n1 n2 n3 n4 ring_out} {
    set lo [lindex $span($net) 0]
    set span($net) [list $lo [expr {$lo + $longest}]]
}
set span(iin) [list $left [expr {max($right, [lindex $span(iin) 1])}]]
foreach net {vssa vdda} { set span($net) [list $left [lindex $span($net) 1]] }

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

set used {}
foreach net [array names span] {
    lassign $span($net) lo hi
    set index [dict get $tracks $net]
    foreach other $used {
        lassign $other oindex olo ohi onet
        if {$oindex == $index && $lo < $ohi + 0.3 && $olo < $hi + 0.3} {
            error "tracks of $net and $onet overlap"
        }
    }
    lappend used [list $index $lo $hi $net]
    set ty [track_y $net]
    r m3 $lo [expr {$ty - 0.2}] $hi [expr {$ty + 0.2}]
}

# PORTS
set number 0
foreach net {vdda vssa vbp vbpc trim0 trim1 trim2 trim3 trim4 iin out} {
    incr number
    if {$net in {vdda vssa}} {
        set row [expr {$net eq "vdda" ? "p" : "n"}]
        set yy [y $row [expr {$rail($row) - 0.3}]]
        box values [g $left]um [g [expr {$yy - 0.2}]]um [g [expr {$left + 1.0}]]um [g [expr {$yy + 0.2}]]um
        label $net FreeSans 0.3 0 0 0 c metal1
    } else {
        set ty [track_y $net]
        set lo [lindex $span($net) 0]
        box values [g $lo]um [g [expr {$ty - 0.2}]]um [g [expr {$lo + 0.4}]]um [g [expr {$ty + 0.2}]]um
        label $net FreeSans 0.3 0 0 0 c metal3
    }
    port make $number
}

# OUTPUT
select top cell
puts "talvik_core: [box values] internal units"
save talvik_core
gds write talvik_core.gds
quit -noprompt
