# =============================================================================
# core.tcl -- drawn mbaquad core: two CTAs and one quadrant array
# =============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
#       layout/core.tcl   (OUT = output folder, default build/layout)
#
# The core is a stack of rows, each with a wiring channel below it:
#   unit array   11 rows of 4x4 um MIM units, dummy ring, met3 channels
#   pair row 1   the CTA PMOS and the switches on the drains and group tops;
#                NMOS face down, PMOS up, onto one met1 channel
#   cap row      gate hold and auto-zero capacitors, met3 channel
#   pair rows    2 to 5: drivers, PMOS above and NMOS below
# Each net has one track in each channel it touches; a net in more than one
# channel, or a port, gets a met2 riser left or right of the stack. Every
# terminal is strapped straight onto its track. The group tops and the CTA
# gates instead drop on met4 straight into the CTA channel. Coordinates are
# in um.

# ---------------------------------------------------------------- sizes
# Every W/L of the core. MOS: model w l nf; MIM: w l. The AMP's w is per
# finger (16 um in two fingers); big MIMs are one device each.
array set size {
    min     {0.42 0.15 1}
    hold    {1.0  0.15 1}
    diode   {0.42 2    1}
    amp     {8    0.5  2}
    bot4p   {0.5  0.15 1}
    avgn    {1.0  0.15 1}
    avgp    {1.0  0.35 1}
    unit    {4 4}
    kickn   {0.42 1    1}
    ch      {18.53 27.47}
    caz     {16.56 24.55}
}
set N  sky130_fd_pr__nfet_01v8
set P  sky130_fd_pr__pfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set PL sky130_fd_pr__pfet_01v8_lvt

# ---------------------------------------------------------------- devices
# name model size gate source drain row slot. Row k is pair row k, a slot
# 3.6 um; an NMOS sits half a slot right of the PMOS of its slot. One CTA
# is written once, % standing for its side; CTA B is CTA A mirrored (PMOS
# slot 22 - s, NMOS 21 - s, row 2 -> 3; row 5 holds both). Row 1 keeps
# slots 5, 9, 13 and 17 of its PMOS free for the group-top drops, and NMOS
# slots 6 and 15 free under the CTA PMOS.
set cta {
    MAZ1P   P  min    AZ               VDD                      az_b_%                   2  0
    MAZ1N   N  min    AZ               VSS                      az_b_%                   2  0
    MAZ2P   P  min    az_b_%           VDD                      az_delayed_%             2  1
    MAZ2N   N  min    az_b_%           VSS                      az_delayed_%             2  1
    MAZ3P   P  min    az_delayed_%     VDD                      hold_b_%                 2  2
    MAZ3N   N  min    az_delayed_%     VSS                      hold_b_%                 2  2
    MCL1P   P  min    CLAMP            VDD                      clamp_b_%                2  3
    MCL1N   N  min    CLAMP            VSS                      clamp_b_%                2  3
    MCL2P   P  min    clamp_b_%        VDD                      clamp_delayed_%          2  4
    MCL2N   N  min    clamp_b_%        VSS                      clamp_delayed_%          2  4
    MCL3P   P  min    clamp_delayed_%  VDD                      clamp_late_b_%           2  5
    MCL3N   N  min    clamp_delayed_%  VSS                      clamp_late_b_%           2  5
    MSELPA  P  min    SELR0            VDD                      select_pull_up_%         2  8
    MSELPB  P  min    SELR1            select_pull_up_%         select_none_%            2  9
    MSELNA  N  min    SELR0            VSS                      select_none_%            2  8
    MSELNB  N  min    SELR1            VSS                      select_none_%            2  9
    MKCKPA  P  min    clamp_delayed_%  VDD                      kick_pull_up_%           2  10
    MKCKPB  P  min    select_none_%    kick_pull_up_%           kick_on_%                2  11
    MKCKNA  N  min    clamp_delayed_%  VSS                      kick_on_%                2  10
    MKCKNB  N  min    select_none_%    VSS                      kick_on_%                2  11
    MKCKBP  P  min    kick_on_%        VDD                      kick_b_%                 2  12
    MKCKBN  N  min    kick_on_%        VSS                      kick_b_%                 2  12
    MCLAMP  N  min    clamp_delayed_%  VSS                      COL%                     2  13
    MKICKN  N  kickn  kick_b_%         VSS                      kick_%                   2  14
    MKICKP  P  min    kick_b_%         VREFH                    kick_%                   2  14
    MAZRST  N  min    clamp_delayed_%  VSS                      az_capacitor_%           2  15
    MAMP    P  amp    gate_%           source_%                 OUT%                     1  6.5
    MHOLD   P  hold   hold_b_%         VREFH                    source_%                 2  13
    MDIODE  N  diode  az_delayed_%     OUT%                     gate_%                   1  5
    MORST   N  min    drain_reset_%    VSS                      OUT%                     1  3
    MAZ     N  min    az_delayed_%     az_join_%                OUT%                     1  7
    MAZCL   N  min    clamp_b_%        az_capacitor_%           az_join_%                2  16
    MTRQPA  P  min    az_delayed_%     VDD                      transferred_pull_up_%    5  0
    MTRQPB  P  min    transferred_b_%  transferred_pull_up_%    transferred_%            5  1
    MTRQNA  N  min    az_delayed_%     VSS                      transferred_%            5  0
    MTRQNB  N  min    transferred_b_%  VSS                      transferred_%            5  1
    MTRBPA  P  min    kick_on_%        VDD                      transferred_b_pull_up_%  5  2
    MTRBPB  P  min    transferred_%    transferred_b_pull_up_%  transferred_b_%          5  3
    MTRBNA  N  min    kick_on_%        VSS                      transferred_b_%          5  2
    MTRBNB  N  min    transferred_%    VSS                      transferred_b_%          5  3
    MORSPA  P  min    az_delayed_%     VDD                      reset_pull_up_1_%        5  4
    MORSPB  P  min    kick_on_%        reset_pull_up_1_%        reset_pull_up_2_%        5  5
    MORSPC  P  min    transferred_b_%  reset_pull_up_2_%        drain_reset_%            5  6
    MORSPD  P  min    clamp_late_b_%   reset_pull_up_2_%        drain_reset_%            5  7
    MORSNA  N  min    az_delayed_%     VSS                      drain_reset_%            5  4
    MORSNB  N  min    kick_on_%        VSS                      drain_reset_%            5  5
    MORSNC  N  min    transferred_b_%  reset_pull_down_%        drain_reset_%            5  6
    MORSND  N  min    clamp_late_b_%   VSS                      reset_pull_down_%        5  7
}
set qarray {
    MSELT0P P  min  S0B     OUTA    T0      1  4
    MSELT0N N  min  S0D     OUTA    T0      1  4
    MRSTT0  N  min  TRD     VSS     T0      1  1
    MAVGT0P PL avgp AVB     T0      VTOP    1  3
    MAVGT0N NL avgn AVD     T0      VTOP    1  2
    MSELT2P P  min  S1B     OUTA    T2      1  8
    MSELT2N N  min  S1D     OUTA    T2      1  8
    MRSTT2  N  min  TRD     VSS     T2      1  9
    MAVGT2P PL avgp AVB     T2      VTOP    1  10
    MAVGT2N NL avgn AVD     T2      VTOP    1  10
    MAVGT3P PL avgp AVB     T3      VTOP    1  12
    MAVGT3N NL avgn AVD     T3      VTOP    1  11
    MRSTT3  N  min  TRD     VSS     T3      1  12
    MSELT3P P  min  S1B     OUTB    T3      1  14
    MSELT3N N  min  S1D     OUTB    T3      1  13
    MAVGT1P PL avgp AVB     T1      VTOP    1  19
    MAVGT1N NL avgn AVD     T1      VTOP    1  19
    MRSTT1  N  min  TRD     VSS     T1      1  20
    MSELT1P P  min  S0B     OUTB    T1      1  18
    MSELT1N N  min  S0D     OUTB    T1      1  17
    MRSTVT  N  min  TRD     VSS     VTOP    3  4
    MS0BP   P  min  SELR0   VDD     S0B     2  17
    MS0BN   N  min  SELR0   VSS     S0B     2  17
    MS0DP   P  min  S0B     VDD     S0D     2  18
    MS0DN   N  min  S0B     VSS     S0D     2  18
    MTRBP   P  min  TRST    VDD     TRB     2  19
    MTRBN   N  min  TRST    VSS     TRB     2  19
    MTRDP   P  min  TRB     VDD     TRD     2  20
    MTRDN   N  min  TRB     VSS     TRD     2  20
    MS1BP   P  min  SELR1   VDD     S1B     3  3
    MS1BN   N  min  SELR1   VSS     S1B     3  3
    MS1DP   P  min  S1B     VDD     S1D     3  2
    MS1DN   N  min  S1B     VSS     S1D     3  2
    MAVBP   P  min  AVG     VDD     AVB     3  1
    MAVBN   N  min  AVG     VSS     AVB     3  1
    MAVDP   P  min  AVB     VDD     AVD     3  0
    MAVDN   N  min  AVB     VSS     AVD     3  0
    MN4R0PA P  min  B4      VDD     M4R0    4  0
    MN4R0PB P  min  OFFSET4_ROW0 M4R0 N4R0  4  1
    MN4R0NA N  min  B4      VSS     N4R0    4  0
    MN4R0NB N  min  OFFSET4_ROW0 VSS N4R0   4  1
    MBOT4R0P P bot4p N4R0   VREFH   BOT4R0  4  2
    MBOT4R0N N min  N4R0    VREFL   BOT4R0  4  2
    MN3R0PA P  min  B3      VDD     M3R0    4  3
    MN3R0PB P  min  OFFSET3_ROW0 M3R0 N3R0  4  4
    MN3R0NA N  min  B3      VSS     N3R0    4  3
    MN3R0NB N  min  OFFSET3_ROW0 VSS N3R0   4  4
    MBOT3R0P P min  N3R0    VREFH   BOT3R0  4  5
    MBOT3R0N N min  N3R0    VREFL   BOT3R0  4  5
    MB2NP   P  min  B2      VDD     B2N     4  6
    MB2NN   N  min  B2      VSS     B2N     4  6
    MBOT2P  P  min  B2N     VREFH   BOT2    4  7
    MBOT2N  N  min  B2N     VREFL   BOT2    4  7
    MBOTF   N  min  VDD     VREFL   BOTF    4  8
    MB0NP   P  min  B0      VDD     B0N     4  10
    MB0NN   N  min  B0      VSS     B0N     4  10
    MBOT0P  P  min  B0N     VREFH   BOT0    4  11
    MBOT0N  N  min  B0N     VREFL   BOT0    4  11
    MB1NP   P  min  B1      VDD     B1N     4  12
    MB1NN   N  min  B1      VSS     B1N     4  12
    MBOT1P  P  min  B1N     VREFH   BOT1    4  13
    MBOT1N  N  min  B1N     VREFL   BOT1    4  13
    MN3R1PA P  min  B3      VDD     M3R1    4  16
    MN3R1PB P  min  OFFSET3_ROW1 M3R1 N3R1  4  15
    MN3R1NA N  min  B3      VSS     N3R1    4  16
    MN3R1NB N  min  OFFSET3_ROW1 VSS N3R1   4  15
    MBOT3R1P P min  N3R1    VREFH   BOT3R1  4  14
    MBOT3R1N N min  N3R1    VREFL   BOT3R1  4  14
    MN4R1PA P  min  B4      VDD     M4R1    4  19
    MN4R1PB P  min  OFFSET4_ROW1 M4R1 N4R1  4  18
    MN4R1NA N  min  B4      VSS     N4R1    4  19
    MN4R1NB N  min  OFFSET4_ROW1 VSS N4R1   4  18
    MBOT4R1P P bot4p N4R1   VREFH   BOT4R1  4  17
    MBOT4R1N N min  N4R1    VREFL   BOT4R1  4  17
}

# ---------------------------------------------------------------- unit array
# Columns 0 and 9, rows 0 and 10 are dummies (both plates on VSS). Rows 1-4
# hold the groups, two columns each (T0 T0 T2 T2 T3 T3 T1 T1); in a group
# B4 takes the corners and B3 the centre diagonal, so B4 and B3 share the
# group's centre. Rows 5-9 hold C_S, with the kick units in row 7.
set group  {{} {T0 a} {T0 b} {T2 a} {T2 b} {T3 b} {T3 a} {T1 b} {T1 a} {}}
set single {T0 BOT1 T1 BOT0 T2 BOTF T3 BOT1}
proc unit_nets {r c} {
    global group single
    if {$r == 0 || $r == 10 || $c == 0 || $c == 9} { return {VSS VSS} }
    if {$r >= 5} {
        set s [expr {$c <= 4 ? "A" : "B"}]
        return [list source_$s [expr {$r == 7 ? "kick_$s" : "COL$s"}]]
    }
    lassign [lindex $group $c] top side
    set line [expr {$top in {T0 T1} ? "R0" : "R1"}]
    set bit [lindex [expr {$side eq "a" ? {B4 B3 B2 B4} : {B4 X B3 B4}}] [expr {$r - 1}]]
    switch $bit {
        B4 { return [list $top BOT4$line] }
        B3 { return [list $top BOT3$line] }
        B2 { return [list $top BOT2] }
        X  { return [list $top [dict get $single $top]] }
    }
}

# ---------------------------------------------------------------- ports
set ports {COLA COLB CLAMP AZ SELR0 SELR1 TRST AVG OFFSET4_ROW0 OFFSET4_ROW1
           OFFSET3_ROW0 OFFSET3_ROW1 B4 B3 B2 B1 B0 VTOP VREFH VREFL VDD VSS}
set probes {T0 T1 T2 T3 OUTA OUTB}
# riser side of nets that are not decided by their suffix
set left  {VSS VREFH COLA AZ CLAMP SELR0 SELR1 BOT4R0 BOT3R0 BOT2 BOTF B4 B3 B2
           OFFSET4_ROW0 OFFSET3_ROW0 TRST TRD VTOP AVB AVD S0B S0D VDD}

# ---------------------------------------------------------------- tracks
# Track rows of the CTA channel, from the upper half (NMOS) down; nets in
# one row do not overlap. NMOS-only nets lie near the NMOS, PMOS-only nets
# near the PMOS. The gate lies next to the PMOS between two VSS tracks; the
# drains and the two group-top rows have an empty row on each side.
set nmos_above {1}   ;# pair rows with their NMOS above the channel
set trackrows(p1) {
    AVD TRD S1D S0D {drain_reset_A drain_reset_B} {az_join_A az_join_B}
    {az_delayed_A az_delayed_B} - {OUTA OUTB} - {T2 T3} {T0 T1} -
    VTOP AVB S1B S0B VSS {gate_A gate_B} VSS {source_A source_B}
}

# ---------------------------------------------------------------- geometry
set PX     7.2        ;# unit column pitch: 1.34 um from a MIM to other met3
set SLOT   3.6        ;# MOS slot pitch
set ARM    0.6        ;# source and drain strap offset, at least
set RPITCH 0.8        ;# riser pitch
set X0     0.0        ;# slot 0
set XMID   [expr {$X0 + 11 * $SLOT}]        ;# centre of the stack
set XEND   [expr {$X0 + 22 * $SLOT + 2.9}]  ;# right edge of the pair rows

proc u {x} { return [expr {round($x * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] \
        [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc via {kind x y} {
    switch $kind {
        1 { sq metal1 $x $y 0.32; sq metal2 $x $y 0.32; sq via1 $x $y 0.26 }
        2 { sq metal2 $x $y 0.40; sq metal3 $x $y 0.50; sq via2 $x $y 0.28 }
        3 { sq metal3 $x $y 0.50; sq metal4 $x $y 0.50; sq via3 $x $y 0.32 }
    }
}
proc tap {kind x1 y x2} {
    set d [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    rect $d $x1 [expr {$y-0.25}] $x2 [expr {$y+0.25}]
    rect ${d}cont [expr {$x1+0.13}] [expr {$y-0.085}] [expr {$x2-0.13}] [expr {$y+0.085}]
    rect locali [expr {$x1+0.05}] [expr {$y-0.085}] [expr {$x2-0.05}] [expr {$y+0.085}]
    rect viali [expr {$x1+0.13}] [expr {$y-0.085}] [expr {$x2-0.13}] [expr {$y+0.085}]
    rect metal1 [expr {$x1+0.07}] [expr {$y-0.145}] [expr {$x2-0.07}] [expr {$y+0.145}]
}

# One generated master for each model and size, placed by getcell.
set masters {}
proc master {model args} {
    global masters top
    set key "$model $args"
    if {![dict exists $masters $key]} {
        load $top
        box 0 0 0 0
        set before [cellname list children $top]
        set gen g[dict size $masters]
        eval magic::gencell sky130::$model $gen $args
        load $top
        foreach c [cellname list children $top] {
            if {$c ni $before} { dict set masters $key $c }
        }
        select cell $gen
        delete
    }
    return [dict get $masters $key]
}
proc place {master name x y} {
    select clear
    box [u $x] [u $y] [u $x] [u $y]
    getcell $master child 0 0 parent [u $x] [u $y]
    identify $name
    select clear
}

# ---------------------------------------------------------------- netlist
# devs: name model w l nf g s d row x
set devs {}
proc add_dev {name model key g s d row slot} {
    global devs size SLOT X0 N P NL PL
    lassign $size($key) w l nf
    set model [set $model]
    set x [expr {$X0 + $SLOT * $slot}]
    if {[string match *nfet* $model]} { set x [expr {$x + $SLOT / 2}] }
    lappend devs [list $name $model $w $l $nf $g $s $d $row $x]
}
foreach {name m key g s d row slot} $cta {
    foreach side {A B} {
        set map [list % $side]
        set r $row
        set sl $slot
        if {$side eq "B"} {
            if {$row == 2} { set r 3 }
            set sl [expr {($m eq "N" ? 21 : 22) - $slot}]
        }
        add_dev ${name}_$side $m $key [string map $map $g] [string map $map $s] \
            [string map $map $d] $r $sl
    }
}
foreach {name m key g s d row slot} $qarray { add_dev $name $m $key $g $s $d $row $slot }

# Terminals of a MOS: net x y. A device faces its channel with the gate
# (f = -1: channel below, f = 1: channel above); yedge is its channel-side
# edge. The right half is the mirror image of the left: source and drain,
# and the AMP's gate bar, swap.
proc mirror {x} { global XMID; return [expr {$x > $XMID ? -1 : 1}] }
proc arm {l} { global ARM; return [expr {max($ARM, $l / 2.0 + 0.145)}] }
proc mos_terms {dev yedge f} {
    lassign $dev name model w l nf g s d row x
    set m [mirror $x]
    if {$nf > 1} {
        # AMP: stripes at a pitch l + 0.29, sources outside, gate bar outside
        set p [expr {$l + 0.29}]
        set ys [expr {$yedge - $f * 0.3}]
        set terms {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend terms [list [expr {$i % 2 ? $d : $s}] [expr {$x + ($i - $nf / 2) * $p}] $ys]
        }
        set xg [expr {$x - $m * ($nf / 2 * $p + 0.61)}]
        return [lappend terms [list $g $xg [expr {$yedge + $f * 0.32}]]]
    }
    set yc [expr {$yedge - $f * $w / 2.0}]
    set yg [expr {$yedge + $f * 0.56}]
    set a [arm $l]
    return [list [list $s [expr {$x-$m*$a}] $yc] [list $d [expr {$x+$m*$a}] $yc] \
                 [list $g $x $yg]]
}

# ---------------------------------------------------------------- channels
# chan(id): nets of a channel. The array channel below row r is a$r, the
# pair row k is p$k, the cap row c. Group tops and gates reach the CTA
# channel by met4 drops over the rows between (column gaps, free slots);
# any other net in two channels, and every port, gets a riser.
array set chan {}
proc chan_add {id net} {
    global chan
    if {![info exists chan($id)] || $net ni $chan($id)} { lappend chan($id) $net }
}
proc dummy_column {c} { return [expr {$c == 0 || $c == 9}] }
for {set r 0} {$r <= 10} {incr r} {
    for {set c 0} {$c <= 9} {incr c} {
        if {[dummy_column $c]} continue
        chan_add a$r [lindex [unit_nets $r $c] 1]
    }
}
foreach t {T0 T1 T2 T3} { chan_add a1 $t }
foreach t {source_A source_B} { chan_add a5 $t }
foreach dev $devs {
    lassign $dev name model w l nf g s d row
    foreach n [list $g $s $d] { chan_add p$row $n }
}
foreach n {VSS az_capacitor_A az_capacitor_B} { chan_add c $n }

# drops: net x; group tops from a1, gates from their hold capacitor up
# through the diode switch's drain
proc diode_drain {side} {
    global devs
    foreach dev $devs {
        lassign $dev name model w l nf g s d row x
        if {$name eq "MDIODE_$side"} { return [expr {$x + [mirror $x] * [arm $l]}] }
    }
}
set drops [list T0 [expr {$XMID - 3 * $PX}] T2 [expr {$XMID - $PX}] \
                T3 [expr {$XMID + $PX}]     T1 [expr {$XMID + 3 * $PX}] \
                gate_A [diode_drain A] gate_B [diode_drain B]]

set risers {}
foreach id [array names chan] {
    foreach n $chan($id) { dict lappend seen $n $id }
}
dict for {n ids} $seen {
    if {[dict exists $drops $n]} continue
    if {[llength $ids] > 1 || $n in $ports} { lappend risers $n }
}

# ---------------------------------------------------------------- drawing
set top core
set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
drc off
snap internal
cellname rename (UNNAMED) $top
load $top

array set ty {}   ;# track y of a net in a channel: ty(id,net)
array set tl {}   ;# track layer of a channel, 1 or 3
set stubs {}      ;# id net x y kind width
set tapmet {}     ;# net y x1 x2: met1 tap strips joined to a riser
proc stub {id net x y kind {width 0.14}} {
    global stubs
    lappend stubs [list $id $net $x $y $kind $width]
}
# one track row for each net, or the rows given for the channel: "-" is an
# empty row, a second VSS a shield across the channel
set shields {}
proc tracks {id ystart pitch layer} {
    global chan ty tl trackrows shields
    set tl($id) $layer
    set rows [expr {[info exists trackrows($id)] ? $trackrows($id) : {}}]
    foreach n $chan($id) {
        if {$n ni [concat {*}$rows]} { lappend rows $n }
    }
    set i 0
    foreach row $rows {
        foreach n $row {
            set y [expr {$ystart - $pitch * $i}]
            if {$n eq "VSS" && [info exists ty($id,VSS)]} {
                lappend shields $id $y
            } elseif {$n in $chan($id)} {
                set ty($id,$n) $y
            }
        }
        incr i
    }
    return [expr {$ystart - $pitch * ($i - 1)}]
}

# ---- unit array: rows 10 down to 0
lassign $size(unit) uw ul
set unit [master sky130_fd_pr__cap_mim_m3_1 w $uw l $ul]
set y -2.2
array set rowy {}
for {set r 10} {$r >= 0} {incr r -1} {
    set rowy($r) $y
    for {set c 0} {$c <= 9} {incr c} {
        set x [expr {$XMID + $PX * ($c - 4.5)}]
        place $unit U${r}_$c $x $y
        if {[dummy_column $c]} continue
        lassign [unit_nets $r $c] tnet bnet
        stub a$r $bnet [expr {$x + 2.67}] [expr {$y - 2.0}] 4 0.4
        if {$tnet eq "VSS"} { stub a$r VSS [expr {$x - 0.73}] [expr {$y - 1.6}] 4 0.4 }
    }
    set last [tracks a$r [expr {$y - 3.65}] 0.7 3]
    set y [expr {$last - 3.65}]
}
# column lanes: one met4 line down each active column, onto its top track;
# a dummy column has two, over its top plates and its bottom strips, down
# to the VSS track below the array, so no VSS track runs under the groups
foreach c {0 9} {
    set x [expr {$XMID + $PX * ($c - 4.5)}]
    stub a0 VSS [expr {$x - 0.73}] [expr {$rowy(10) + 1.7}] 4 0.6
    stub a0 VSS [expr {$x + 2.67}] [expr {$rowy(10) + 2.0}] 4 0.4
}
for {set c 1} {$c <= 8} {incr c} {
    set x [expr {$XMID + $PX * ($c - 4.5)}]
    foreach {rt rb} {4 1 9 5} {
        set net [lindex [unit_nets $rb $c] 0]
        stub a$rb $net [expr {$x - 0.73}] [expr {$rowy($rt) + 1.7}] 4 0.4
    }
}
set y [expr {$y + 3.65 - 0.5}]

# ---- one half of a pair row: its devices face the channel from yedge
# (f = -1 from above, f = 1 from below); wells and taps lie beyond them
proc half_row {k devs f yedge} {
    global tapmet
    set wmax 0
    foreach dev $devs { set wmax [expr {max($wmax, [lindex $dev 2])}] }
    set pmos [string match *pfet* [lindex $devs 0 1]]
    set segs {}
    foreach dev [lsort -real -index 9 $devs] {
        lassign $dev name model w l nf g s d row x
        set yc [expr {$yedge - $f * $w / 2.0}]
        set off [expr {($pmos ? 0.18 : 0.155) * ($f < 0 ? 1 : -1)}]
        set contacts [expr {$f < 0 ? "topc 0 botc 1" : "topc 1 botc 0"}]
        place [master $model w $w l $l nf $nf guard 0 {*}$contacts] $name $x [expr {$yc - $off}]
        if {$nf > 1} {
            # gate bar joins the fingers; sources run out to the well tap
            set m [mirror $x]
            set p [expr {$l + 0.29}]
            set e [expr {$nf / 2 * $p}]
            rect metal1 [expr {$x-$m*($e+0.77)}] [expr {$yedge+$f*0.205}] \
                        [expr {$x+$m*($e-$p/2+0.23)}] [expr {$yedge+$f*0.435}]
            for {set i 0} {$i <= $nf} {incr i 2} {
                set sx [expr {$x + ($i - $nf / 2) * $p}]
                rect metal1 [expr {$sx-0.115}] [expr {$yedge-$f*($w-0.1)}] \
                            [expr {$sx+0.115}] [expr {$yedge-$f*($wmax+0.55)}]
            }
        } else {
            set sd [expr {$l / 2.0 + 0.145}]
            set a [arm $l]
            rect metal1 [expr {$x-$a}] [expr {$yc-0.16}] [expr {$x-$sd}] [expr {$yc+0.16}]
            rect metal1 [expr {$x+$sd}] [expr {$yc-0.16}] [expr {$x+$a}] [expr {$yc+0.16}]
            rect metal1 [expr {$x-0.16}] [expr {$yedge+$f*0.2}] [expr {$x+0.16}] [expr {$yedge+$f*0.72}]
        }
        foreach t [mos_terms $dev $yedge $f] { stub p$k {*}$t 1 }
        # well segments: runs of PMOS on the same well net
        set well [expr {$nf > 1 ? $s : "VDD"}]
        set half [expr {$nf > 1 ? $nf / 2 * ($l + 0.29) + 0.91 : 1.0}]
        set x1 [expr {$x - $half}]; set x2 [expr {$x + $half}]
        if {[llength $segs] && [lindex $segs end 0] eq $well && $well eq "VDD"} {
            lset segs end 2 $x2
        } else {
            lappend segs [list $well $x1 $x2]
        }
    }
    if {$pmos} {
        # source well taps next to the devices, VDD taps beyond, so their
        # straps pass a source well
        set ysrc [expr {$yedge - $f * ($wmax + 0.55)}]
        set yvdd [expr {$ysrc - $f * 0.9}]
        foreach seg $segs {
            lassign $seg well x1 x2
            set yt [expr {$well eq "VDD" ? $yvdd : $ysrc}]
            rect nwell $x1 [expr {$yedge + $f * 0.6}] $x2 [expr {$yt - $f * 0.45}]
            tap n [expr {$x1 + 0.3}] $yt [expr {$x2 - 0.3}]
            if {$well eq "VDD"} { lappend tapmet [list VDD $yt [expr {$x1 + 0.37}] [expr {$x2 - 0.37}]] }
        }
        return [expr {$yvdd - $f * 0.7}]
    }
    set yvss [expr {$yedge - $f * ($wmax + 0.6)}]
    set xs [lsort -real [lmap dev $devs {lindex $dev 9}]]
    set x1 [expr {[lindex $xs 0] - 1.0}]; set x2 [expr {[lindex $xs end] + 1.0}]
    tap p $x1 $yvss $x2
    lappend tapmet [list VSS $yvss [expr {$x1 + 0.07}] [expr {$x2 - 0.07}]]
    return [expr {$yvss - $f * 0.5}]
}

# ---- pair row k from its top y down; returns its bottom. PMOS above and
# NMOS below, but NMOS above in the rows listed in nmos_above
proc pair_row {k y} {
    global devs nmos_above
    set upper {}; set lower {}
    set up [expr {$k in $nmos_above ? "*nfet*" : "*pfet*"}]
    foreach dev $devs {
        if {[lindex $dev 8] != $k} continue
        if {[string match $up [lindex $dev 1]]} { lappend upper $dev } else { lappend lower $dev }
    }
    set wu 0
    foreach dev $upper { set wu [expr {max($wu, [lindex $dev 2])}] }
    set edge [expr {$up eq "*pfet*" ? $y - 2.15 - $wu : $y - 1.1 - $wu}]
    half_row $k $upper -1 $edge
    set last [tracks p$k [expr {$edge - 1.05}] 0.4 1]
    set bottom [half_row $k $lower 1 [expr {$last - 1.05}]]
    puts [format "pair row %d: upper edge %.2f, lower edge %.2f" $k $edge [expr {$last - 1.05}]]
    return $bottom
}

# ---- cap row: gate hold and auto-zero capacitors, each under its CTA; the
# gate holds meet in the middle, under their PMOS, with the gate drops
proc cap_row {y} {
    global size XMID gatey
    lassign $size(ch) hw hl
    lassign $size(caz) zw zl
    set gap 1.8
    set h [expr {$XMID - $gap / 2 - 0.93 - $hw / 2.0}]
    set z [expr {$h - $hw / 2.0 - $gap - 1.86 - $zw / 2.0}]
    set ybot $y
    foreach {name net w l x} [list \
            XCAZ_A az_capacitor_A $zw $zl $z \
            XCH_A  gate_A         $hw $hl $h \
            XCH_B  gate_B         $hw $hl [expr {2 * $XMID - $h}] \
            XCAZ_B az_capacitor_B $zw $zl [expr {2 * $XMID - $z}]] {
        set yc [expr {$y - $l / 2.0 - 0.2}]
        place [master sky130_fd_pr__cap_mim_m3_1 w $w l $l] $name $x $yc
        if {[string match gate_* $net]} {
            set gatey($net) [expr {$yc + $l / 2.0 - 0.4}]
        } else {
            stub c $net [expr {$x - 0.73}] [expr {$yc - $l / 2.0 + 0.4}] 4 0.4
        }
        stub c VSS [expr {$x + $w / 2.0 + 0.67}] [expr {$yc - $l / 2.0}] 4 0.4
        set ybot [expr {min($ybot, $yc - $l / 2.0 - 0.2)}]
    }
    set last [tracks c [expr {$ybot - 1.45}] 0.8 3]
    return [expr {$last - 1.5}]
}

# pair row 1 tucks under the last array channel: its top metal is met1
set y [pair_row 1 $y]
set y [cap_row [expr {$y - 0.5}]]
for {set k 2} {$k <= 5} {incr k} { set y [pair_row $k [expr {$y - 0.5}]] }

# ---- risers: met2 columns left and right of the stack
set xl [expr {$X0 - 3.0}]
set xr [expr {$XEND + 1.0}]
set lefts {}; set rights {}
foreach n [lsort $risers] {
    if {$n in $left || [string match *A $n]} { lappend lefts $n } else { lappend rights $n }
}
array set rx {}
set i 0
foreach n $lefts  { set rx($n) [expr {$xl - $RPITCH * $i}]; incr i }
set i 0
foreach n $rights { set rx($n) [expr {$xr + $RPITCH * $i}]; incr i }

# ---- stubs, drops, tracks and risers
array set span {}
proc extend {key v} {
    global span
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a,$v)}] [expr {max($b,$v)}]]
    } else { set span($key) [list $v $v] }
}
foreach s $stubs {
    lassign $s id net x y kind width
    set yt $ty($id,$net)
    set h [expr {$width / 2.0}]
    if {[dict exists $drops $net] && abs([dict get $drops $net] - $x) < 0.01} {
        # a terminal on the drop's line takes the drop itself
        via 1 $x $y; via 2 $x $y; via 3 $x $y
        extend drop,$net $y
    } elseif {$kind == 1} {
        via 1 $x $y
        rect metal2 [expr {$x-$h}] $y [expr {$x+$h}] $yt
        via [expr {$tl($id) == 1 ? 1 : 2}] $x $yt
    } else {
        rect metal4 [expr {$x-$h}] $y [expr {$x+$h}] $yt
        via 3 $x $yt
    }
    extend $id,$net $x
}
foreach {net x} $drops {
    set yt $ty(p1,$net)
    set y0 [expr {[string match T* $net] ? $ty(a1,$net) : $gatey($net)}]
    if {[string match T* $net]} { via 3 $x $y0; extend a1,$net $x }
    extend drop,$net $y0
    extend drop,$net $yt
    lassign $span(drop,$net) y1 y2
    rect metal4 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
    via 3 $x $yt; via 2 $x $yt; via 1 $x $yt
    extend p1,$net $x
}
foreach key [array names ty] {
    lassign [split $key ,] id net
    if {[info exists rx($net)]} {
        extend $id,$net $rx($net)
        via [expr {$tl($id) == 1 ? 1 : 2}] $rx($net) $ty($key)
        extend riser,$net $ty($key)
    }
}
# shared track rows must not touch
foreach id [array names tl] {
    set used {}
    foreach key [array names ty $id,*] {
        set net [lindex [split $key ,] 1]
        lassign $span($key) x1 x2
        foreach {other y o1 o2} $used {
            if {$y == $ty($key) && $x1 < $o2 + 1.0 && $o1 < $x2 + 1.0} {
                error "channel $id: $net and $other share a track"
            }
        }
        lappend used $net $ty($key) $x1 $x2
    }
}
foreach key [array names ty] {
    lassign [split $key ,] id net
    lassign $span($key) x1 x2
    set yt $ty($key)
    if {$tl($id) == 1} {
        rect metal1 [expr {$x1-0.16}] [expr {$yt-0.07}] [expr {$x2+0.16}] [expr {$yt+0.07}]
    } else {
        rect metal3 [expr {$x1-0.25}] [expr {$yt-0.15}] [expr {$x2+0.25}] [expr {$yt+0.15}]
    }
}
foreach {id y} $shields {
    set x2 [lindex [lsort -real [lmap key [array names span $id,*] {lindex $span($key) 1}]] end]
    rect metal1 [expr {$rx(VSS) - 0.16}] [expr {$y-0.1}] [expr {$x2 + 0.16}] [expr {$y+0.1}]
    via 1 $rx(VSS) $y
    extend riser,VSS $y
}
foreach t $tapmet {
    lassign $t net yt x1 x2
    rect metal1 [expr {min($x1, $rx($net)) - 0.16}] [expr {$yt-0.145}] \
                [expr {max($x2, $rx($net)) + 0.16}] [expr {$yt+0.145}]
    via 1 $rx($net) $yt
    extend riser,$net $yt
}
foreach n [concat $lefts $rights] {
    lassign $span(riser,$n) y1 y2
    rect metal2 [expr {$rx($n)-0.15}] [expr {$y1-0.2}] [expr {$rx($n)+0.15}] [expr {$y2+0.8}]
}

# ---------------------------------------------------------------- labels
set i 0
foreach n $ports {
    lassign $span(riser,$n) y1 y2
    box [u $rx($n)] [u [expr {$y2+0.6}]] [u $rx($n)] [u [expr {$y2+0.6}]]
    label $n c metal2
    port make [incr i]
}
foreach n $probes {
    lassign $span(p1,$n) x1 x2
    set x [expr {($x1 + $x2) / 2.0 + 0.05}]
    box [u $x] [u $ty(p1,$n)] [u $x] [u $ty(p1,$n)]
    label $n c metal1
}

select top cell
file mkdir $out
gds write $out/core.gds
puts "core: [llength $devs] MOS, [llength $lefts] + [llength $rights] risers"
quit -noprompt
