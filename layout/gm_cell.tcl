# gm_cell layout: ota_cm with its cmfb_dda, drawn with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_cell.tcl

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# device sizes as in xschem/ota_cm.py and xschem/cmfb_dda.py: model, W, L and nf; for a resistor,
# nf is the number of segments in series
array set size {
    unit         {nfet_01v8        5    2    1}
    pair         {nfet_01v8_lvt    10.5 2.25 1}
    sense        {nfet_01v8_lvt    3    2.25 1}
    mirror       {pfet_01v8_lvt    10   0.5  1}
    cascode      {pfet_01v8_lvt    24   0.7  1}
    pswitch      {pfet_01v8_lvt    1.7  0.35 1}
    nswitch      {nfet_01v8_lvt    1.7  0.35 1}
    sink         {nfet_01v8        5    0.5  1}
    sinkcascode  {nfet_01v8        6    0.5  1}
    degeneration {res_high_po_0p69 0.69 1    1}
    sinkswitch   {nfet_01v8_lvt    5.04 0.15 1}
    sinkoff      {nfet_01v8_lvt    0.84 0.15 1}
    vcpdiode     {pfet_01v8_lvt    1    3    1}
    vrpdiode     {pfet_01v8_lvt    2    1    1}
    vcndiode     {nfet_01v8        1    4    1}
    vcnresistor  {res_high_po_0p69 0.69 8.45 1}
    load         {pfet_01v8_lvt    4    1    1}
}

# devices: kind, left net, gate net, right net (the body is vss or vdd by model);
# resistors: kind and their two ends
proc device {name kind left gate right} {
    global device
    set device($name) [list $kind $left $gate $right]
}
proc resistor {name kind end0 end1} {
    global device
    set device($name) [list $kind $end0 $end1]
}

# bias units, named by the net that they drive
for {set k 0} {$k < 4} {incr k} {device MB$k unit ib ib vss}
for {set k 0} {$k < 32} {incr k} {device MT$k unit tail ib vss}
for {set k 0} {$k < 2} {incr k} {
    device MBC$k unit vcp ib vss
    device MBR$k unit vrp ib vss
}
for {set k 0} {$k < 8} {incr k} {
    device cmfb_MTa$k unit sa ib vss
    device cmfb_MTb$k unit sb ib vss
}

# input pair, mirrors and their range switches
foreach half {a b} {
    device M1$half pair dp inp tail
    device M2$half pair dn inn tail
}
foreach side {p n} {
    device MD$side mirror a$side d$side vdd
    device MDC$side cascode a$side vcp d$side
}
foreach {side diode out} {n dp outn p dn outp} {
    for {set k 1} {$k <= 4} {incr k} {
        device MU$side$k mirror c$side$k [expr {$k == 1 ? $diode : "g$side$k"}] vdd
        device MK$side$k cascode c$side$k [expr {$k == 1 ? "vcp" : "vcq"}] $out
        if {$k > 1} {
            device MS$side$k pswitch g$side$k rng_b $diode
            device MSX$side$k nswitch g$side$k rng $diode
            device MO$side$k pswitch g$side$k rng vdd
        }
    }
}
device MCS pswitch vcq rng_b vcp
device MCSX nswitch vcq rng vcp
device MCO pswitch vcq rng vdd

# degenerated sinks, their shared gate switches, cmc diode and cascode bias
foreach {side out} {n outn p outp} {
    for {set k 1} {$k <= 4} {incr k} {
        foreach half {a b} {
            device MQ$side$k$half sink e$side$k$half [expr {$k == 1 ? "cmc" : "h$k"}] r$side$k$half
            resistor RQ$side$k$half degeneration r$side$k$half vss
            device MR$side$k$half sinkcascode e$side$k$half vcn $out
        }
    }
}
# The schematic's MT2 to MT4 share their names with tail units, so they are MH here.
for {set k 2} {$k <= 4} {incr k} {
    device MH$k sinkswitch h$k rng cmc
    device MF$k sinkoff h$k rng_b vss
}
device MND sink nb cmc nr
resistor RND degeneration nr vss
device MNDC sinkcascode nb vcn cmc
device MBP vcpdiode vcp vcp vdd
device MBQ vrpdiode vrp vrp vdd
device MBS vrpdiode vcn vrp vdd
device MBN vcndiode vcn vcn vnr
resistor RBN vcnresistor vnr vss

# common-mode sense
device cmfb_MA1 sense cmp outp sa
device cmfb_MA2 sense cmq vcm sa
device cmfb_MB1 sense cmp outn sb
device cmfb_MB2 sense cmq vcm sb
device cmfb_MPD load cmp cmp vdd
device cmfb_MPM load cmfb cmp vdd
device cmfb_MPQ load cmq cmq vdd

# bias row: mirrored about its centre, with every group spread over the row
set half {ib tail tail sa sb tail tail tail tail sa sb vcp tail tail tail tail ib sa sb tail tail tail tail vrp sa sb tail tail}
array set group {ib MB tail MT vcp MBC vrp MBR sa cmfb_MTa sb cmfb_MTb}
array set taken {}
set biasrow {}
foreach net [concat [lreverse $half] $half] {
    set index [expr {[info exists taken($net)] ? $taken($net) : 0}]
    set taken($net) [expr {$index + 1}]
    lappend biasrow $group($net)$index
}

# mirror columns: each diode among its units, the cascodes above them
set mirrorrow {MUn4 MUp3 MUn2 MUp1 MDp MDn MUn1 MUp2 MUn3 MUp4}
set cascoderow {}
foreach name $mirrorrow {lappend cascoderow [string map {MU MK MD MDC} $name]}

# sink columns: each sink beside its resistor, its cascode above it. The four sinks of a unit
# stand n p p n, so that both sides share one centroid and the unit's gate node stays short; the
# first unit stands around the cmc diode. A unit's gate switches stand in the gaps between its
# cascodes.
set sinkrow {}
set sinkcascoderow {}
foreach {k members} {4 {n4a p4a p4b n4b} 2 {n2a p2a p2b n2b} 1 {n1a p1a diode p1b n1b} 3 {n3a p3a p3b n3b}} {
    set switches [expr {$k > 1 ? [list gap MH$k MF$k gap] : {gap gap gap gap gap}}]
    foreach member $members slot $switches {
        if {$member eq "diode"} {
            lappend sinkrow MND RND
            lappend sinkcascoderow MNDC $slot
        } else {
            lappend sinkrow MQ$member RQ$member
            lappend sinkcascoderow MR$member $slot
        }
    }
}

set rangeswitches {}
foreach side {n p} {
    foreach k {2 3 4} {lappend rangeswitches MS$side$k MO$side$k}
}
set rangeswitches [linsert $rangeswitches 6 MCS MCO]

# rows, bottom to top: gate side, then sections of {x pitch items}; pitch 0 packs the devices,
# and a gap leaves one place of a fixed pitch empty
set rows {
    bias up {
        {1.0 0 {dummy:unit $biasrow dummy:unit}}
    }
    lower down {
        {1.0 1.5 {dummy:sink $sinkrow dummy:sink}}
        {56.5 0 {dummy:pair M1a M2a M2b M1b dummy:pair}}
        {86.5 0 {dummy:sense cmfb_MA1 cmfb_MA2 cmfb_MB2 cmfb_MB1 dummy:sense}}
        {109.0 0 {cmfb_MPQ cmfb_MPD cmfb_MPM}}
        {115.5 0 {$rangeswitches}}
        {133.5 1.56 {dummy:mirror $mirrorrow dummy:mirror}}
        {153.0 0 {MBP MBQ MBS}}
    }
    upper up {
        {1.0 1.5 {dummy:sinkcascode $sinkcascoderow dummy:sinkcascode}}
        {76.0 0 {MBN RBN}}
        {86.5 0 {MCSX MSXn2 MSXn3 MSXn4 MSXp2 MSXp3 MSXp4}}
        {133.5 1.56 {dummy:cascode $cascoderow dummy:cascode}}
    }
}

# bands of horizontal tracks between the rows, bottom to top. Nets in braces share a track, and a
# dash is a track kept free for a tap bar. Where two rows face one band, the lower row's nets take
# the lower tracks, and a quiet track lies between the two sides of each differential pair of nets.
set locals {}
foreach side {n p} {
    for {set k 1} {$k <= 4} {incr k} {
        lappend locals c$side$k
        foreach half {a b} {lappend locals e$side$k$half r$side$k$half}
    }
}
lappend locals nb nr an ap
set bands [subst {
    below {vss ib tail vcp vrp sa sb}
    gates {ib {cmc vdd} {inp outp dp} {vcm gn2} {inn outn dn} vss {h2 h3 h4 gn3} gn4 gp2 gp3 gp4 {rng cmp} {vcp vrp} {rng_b cmq}}
    middle {{tail sa sb} cmp {$locals} cmq vss vdd dp {h2 h3 h4 vnr} dn gn2 gn3 gn4 gp2 gp3 gp4 cmc vcq vcp vcn outn {vrp cmfb} - outp}
    above {{vss vdd} vcn rng rng_b vcp vcq}
}]

# risers on metal3: net, x, the bands that they join
set risers {
    ib    {[left MB0]}        {below gates}
    tail  {[right M1a]}       {below middle}
    sa    {[right cmfb_MA2]}  {below middle}
    sb    {[right cmfb_MB1]}  {below middle}
    vcp   {[left MBP]}        {below gates middle above}
    vrp   {[left MBQ]}        {below gates middle}
    vcn   {[left MBS]}        {middle above}
    cmc   {[gate MND]}        {gates middle}
    h2    {[left MH2]}        {gates middle}
    h3    {[left MH3]}        {gates middle}
    h4    {[left MH4]}        {gates middle}
    dp    {[gate MUn1]}       {gates middle}
    dn    {[gate MUp1]}       {gates middle}
    gn2   {[gate MUn2]}       {gates middle}
    gn3   {[gate MUn3]}       {gates middle}
    gn4   {[gate MUn4]}       {gates middle}
    gp2   {[gate MUp2]}       {gates middle}
    gp3   {[gate MUp3]}       {gates middle}
    gp4   {[gate MUp4]}       {gates middle}
    vcq   {[left MCS]}        {middle above}
    cmp   {[left cmfb_MPD]}   {gates middle}
    cmq   {[left cmfb_MPQ]}   {gates middle}
    outp  {[right cmfb_MB2]}  {gates middle}
    outn  {[gate cmfb_MB1]}   {gates middle}
    rng   {[gate MOn2]}       {gates above}
    rng_b {[gate MSn2]}       {gates above}
}

# port labels: net and band of the track that carries the label
set ports {inp gates inn gates outp middle outn middle dp middle dn middle vcm gates cmc middle cmfb middle
           ib gates rng above rng_b above vdd middle vss middle}

# ---- drawing

set pitch 0.46
set margin 0.45
set ringwidth 0.6

proc grid {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

proc fail {message} {
    puts stderr "gm_cell: $message"
    exit 1
}

# one cell for each kind of device and gate side, drawn by the kit's generator. A device of nf
# fingers is placed as nf one-finger cells: the extracted fingers are the same, and the fingers of
# a pair can then share one centroid. Resistors are drawn upright, their heads toward the bands.
proc device_cell {kind side} {
    global size cellinfo
    set name ${kind}_$side
    if {[info exists cellinfo($name)]} {return $name}
    lassign $size($kind) model width length count
    set generator sky130::sky130_fd_pr__$model
    if {[string match res_* $model]} {
        set parameters [list w $width l [expr {double($length) / $count}] nx 1 m 1 guard 0]
        set layers {xhrpoly xpc}
    } else {
        set parameters [list w [expr {double($width) / $count}] l $length nf 1 m 1 guard 0 \
            topc [expr {$side eq "up"}] botc [expr {$side eq "down"}]]
        set layers [list [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8_lvt pfetlvt} $model]]
    }
    cellname create $name
    load $name
    ${generator}_draw [dict merge [${generator}_defaults] $parameters]
    set bounds {}
    foreach layer $layers {
        select top cell
        select clear
        select area $layer
        foreach value [select bbox] {lappend bounds [expr {$value * 0.005}]}
    }
    select clear
    set reach [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set cellinfo($name) [list $model [expr {double($width) / $count}] $length $reach {*}$bounds]
    return $name
}

proc resistive {kind} {string match res_* [lindex $::size($kind) 0]}

proc kind_of {item} {
    global device
    if {[string match dummy:* $item]} {return [string range $item 6 end]}
    if {![info exists device($item)]} {fail "$item is placed but not in the device table"}
    return [lindex $device($item) 0]
}

proc nets_of {item} {
    global device size
    if {[string match dummy:* $item]} {
        set rail [expr {[string match pfet* [lindex $size([kind_of $item]) 0]] ? "vdd" : "vss"}]
        return [list $rail $rail $rail]
    }
    return [lrange $device($item) 1 3]
}

# device cells first: the generators draw into the cell being edited
set rows [subst $rows]
foreach {row side sections} $rows {
    set rowside($row) $side
    set rowsections($row) $sections
    foreach section $sections {
        foreach item [lindex $section 2] {
            if {$item ne "gap"} {device_cell [kind_of $item] $side}
        }
    }
}
cellname create gm_cell
load gm_cell

# every device must be placed once for each finger
array set placed {}
foreach {row side sections} $rows {
    foreach section $sections {
        foreach item [lindex $section 2] {
            if {$item ne "gap" && ![string match dummy:* $item]} {incr placed($item)}
        }
    }
}
foreach name [array names device] {
    set fingers [lindex $size([lindex $device($name) 0]) 3]
    if {![info exists placed($name)] || $placed($name) != $fingers} {
        fail "$name is placed [expr {[info exists placed($name)] ? $placed($name) : 0}] times for $fingers fingers"
    }
}

# vertical stack
proc row_depth {row side sections} {
    set depth 0
    foreach section $sections {
        foreach item [lindex $section 2] {
            if {$item eq "gap"} continue
            set kind [kind_of $item]
            lassign $::cellinfo(${kind}_$side) model width length reach x0 y0 x1 y1 hx0 hy0 hx1 hy1
            set depth [expr {max($depth, [resistive $kind] ? $hy1 - $hy0 + 0.13 : $reach + $width + 0.13)}]
        }
    }
    return $depth
}

set rowbands {bias {ds below gate gates} lower {ds middle gate gates} upper {ds middle gate above}}
set stack {band below row bias band gates row lower band middle row upper band above}
set y [expr {$ringwidth + 0.4}]
foreach {what name} $stack {
    if {$what eq "band"} {
        set count [llength [dict get $bands $name]]
        set index 0
        foreach tracknets [dict get $bands $name] {
            foreach net $tracknets {
                if {$net eq "-"} {set tapy($name) [grid [expr {$y + $margin + $index * $pitch}]]; continue}
                if {[info exists tracky($name,$net)]} {fail "$net has two tracks in band $name"}
                set tracky($name,$net) [grid [expr {$y + $margin + $index * $pitch}]]
            }
            incr index
        }
        set y [expr {$y + 2 * $margin + ($count - 1) * $pitch}]
    } else {
        set side $rowside($name)
        set depth [row_depth $name $side $rowsections($name)]
        set rowinfo($name) [grid [expr {$side eq "up" ? $y + 0.13 : $y + 0.25 + $depth - 0.13}]]
        set y [expr {$y + $depth + 0.25}]
        set rowtop($name) $y
    }
}
set top $y

# placement: gate centres along each row, the diffusion edges that face the shared band on one line,
# so that the drain and source stubs stay short
array set terminal {}
proc place_row {row} {
    global rowside rowsections rowinfo cellinfo terminal placements device
    set side $rowside($row)
    set line $rowinfo($row)
    foreach section $rowsections($row) {
        lassign $section x0 step items
        set index 0
        set lastedge $x0
        foreach item $items {
            if {$item eq "gap"} {incr index; continue}
            set kind [kind_of $item]
            set name [device_cell $kind $side]
            lassign $cellinfo($name) model width length reach gx0 gy0 gx1 gy1 hx0 hy0 hx1 hy1
            set half [expr {[resistive $kind] ? $width / 2.0 + 0.6 : $length / 2.0 + 0.29}]
            if {$step > 0} {
                set x [grid [expr {$x0 + $step / 2.0 + $index * $step}]]
            } else {
                set x [grid [expr {$lastedge + ($index ? 0.28 : 0) + $half}]]
            }
            set lastedge [expr {$x + $half}]
            set originx [grid [expr {$x - ($gx0 + $gx1) / 2.0}]]
            if {[resistive $kind]} {
                # ends of this segment: the even node of the chain faces the shared band
                set segment [expr {[info exists terminal($item)] ? [llength $terminal($item)] / 3 : 0}]
                lassign $device($item) kind end0 end1
                set count [lindex $::size($kind) 3]
                set nodes [list $end0]
                for {set k 1} {$k < $count} {incr k} {lappend nodes ${item}_$k}
                lappend nodes $end1
                set near [lindex $nodes [expr {$segment + $segment % 2}]]
                set far [lindex $nodes [expr {$segment + 1 - $segment % 2}]]
                set originy [grid [expr {$side eq "up" ? $line - $hy0 : $line - $hy1}]]
                set nearhead [expr {$side eq "up" ? ($hy0 + $gy0) / 2.0 : ($hy1 + $gy1) / 2.0}]
                set farhead [expr {$side eq "up" ? ($hy1 + $gy1) / 2.0 : ($hy0 + $gy0) / 2.0}]
                set ends [list [list $x [expr {$originy + $nearhead}] $near ds] [list $x [expr {$originy + $farhead}] $far gate]]
                set xs [list $x $x $x]
            } else {
                set originy [grid [expr {$side eq "up" ? $line + $width - $gy1 : $line - $width - $gy0}]]
                set gatey [grid [expr {$side eq "up" ? $originy + $gy1 + $reach : $originy + $gy0 - $reach}]]
                set centre [expr {$originy + ($gy0 + $gy1) / 2.0}]
                set reachx [expr {$length / 2.0 + 0.145}]
                lassign [nets_of $item] left gate right
                set ends [list [list [expr {$x - $reachx}] $centre $left ds] [list $x $gatey $gate gate] \
                               [list [expr {$x + $reachx}] $centre $right ds]]
                set xs [list [expr {$x - $reachx}] $x [expr {$x + $reachx}]]
            }
            box values ${originx}um ${originy}um ${originx}um ${originy}um
            getcell $name child 0 0
            lappend placements [list $row $item $model $x $half $ends]
            lappend terminal($item) {*}$xs
            incr index
        }
    }
}

proc left {item} {lindex $::terminal($item) 0}
proc gate {item {offset 0}} {expr {[lindex $::terminal($item) 1] + $offset}}
proc right {item} {lindex $::terminal($item) 2}

set placements {}
set stubs {}
set connections {}
foreach row {bias lower upper} {place_row $row}

# stubs on metal1 from each terminal to its track, with a via1 on the track
proc track_of {band net} {
    global tracky
    if {![info exists tracky($band,$net)]} {fail "band $band has no track for $net"}
    return $tracky($band,$net)
}

proc connect {band net x} {
    global connections
    dict lappend connections "$band $net" $x
}

proc clash {net x low high} {
    foreach other $::stubs {
        lassign $other othernet otherx otherlow otherhigh otherowner
        if {$othernet ne $net && abs($otherx - $x) < 0.395 && $low < $otherhigh + 0.135 && $otherlow < $high + 0.135} {
            return $otherowner
        }
    }
    return ""
}

proc stub {net x y0 y1 owner} {
    global stubs
    set low [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    if {[set other [clash $net $x $low $high]] ne ""} {
        fail [format "a stub of %s (%s) meets %s at x %.3f, y %.3f to %.3f" $net $owner $other $x $low $high]
    }
    lappend stubs [list $net $x $low $high $owner]
    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

foreach placement $placements {
    lassign $placement row item model centre half ends
    foreach end $ends {
        lassign $end x y net facing
        set band [dict get $rowbands $row $facing]
        set track [track_of $band $net]
        set beyond [expr {$track > $y ? 0.16 : -0.16}]
        stub $net $x $y [expr {$track + $beyond}] $item
        rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
        connect $band $net $x
    }
}

# risers on metal3, with a via2 on each track that they join
set riserlist {}
foreach {net position joined} $risers {
    set x [grid [subst $position]]
    set ys {}
    foreach band $joined {
        set track [track_of $band $net]
        lappend ys $track
        rect via2 [expr {$x - 0.14}] [expr {$track - 0.14}] [expr {$x + 0.14}] [expr {$track + 0.14}]
        connect $band $net $x
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach other $riserlist {
        lassign $other othernet otherx otherlow otherhigh
        if {abs($otherx - $x) < 0.635 && $low < $otherhigh + 0.295 && $otherlow < $high + 0.295} {
            fail [format "risers of %s and %s meet at x %.3f" $net $othernet $x]
        }
    }
    lappend riserlist [list $net $x $low $high]
    rect metal3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
}

# guard rings and tap bars: tap diffusion and local interconnect only, so that metal1 stubs may cross them
proc tapbar {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    set inset [expr {(min($x1 - $x0, $y1 - $y0) - 0.17) / 2.0}]
    rect $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect locali [expr {$x0 + $inset - 0.1}] [expr {$y0 + $inset - 0.1}] [expr {$x1 - $inset + 0.1}] [expr {$y1 - $inset + 0.1}]
}

proc ring {diffusion contact x0 y0 x1 y1} {
    set w $::ringwidth
    tapbar $diffusion $contact $x0 $y0 $x1 [expr {$y0 + $w}]
    tapbar $diffusion $contact $x0 [expr {$y1 - $w}] $x1 $y1
    tapbar $diffusion $contact $x0 $y0 [expr {$x0 + $w}] $y1
    tapbar $diffusion $contact [expr {$x1 - $w}] $y0 $x1 $y1
}

# a power track meets its ring through mcon, metal1 and via1, on the first side with room
proc tie {band net sides} {
    set y [track_of $band $net]
    foreach x $sides {
        if {[clash $net $x [expr {$y - 0.17}] [expr {$y + 0.17}]] eq ""} {
            lappend ::stubs [list $net $x [expr {$y - 0.17}] [expr {$y + 0.17}] tie]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
            rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            connect $band $net $x
            return
        }
    }
    fail "no room to tie $net to its ring in band $band"
}

# extents of the nmos devices beside the n-well and of the pmos devices in it
set nmax 0
set nright 0
set pmin 1e9
set pmax 0
foreach placement $placements {
    lassign $placement row item model centre half
    set right [expr {$centre + $half}]
    if {[string match pfet* $model]} {
        set pmin [expr {min($pmin, $centre - $half)}]
        set pmax [expr {max($pmax, $right)}]
    } else {
        set nright [expr {max($nright, $right)}]
        if {$row ne "bias"} {set nmax [expr {max($nmax, $right)}]}
    }
}
set px0 [grid [expr {$pmin - 0.6 - $ringwidth}]]
set px1 [grid [expr {$pmax + 0.6 + $ringwidth}]]
# The n-well reaches down over the gate band, so that its vdd track meets the ring there.
set py0 [grid [expr {$rowtop(bias) + 0.2}]]
set py1 [grid [expr {[track_of above vdd] + 0.5 + $ringwidth}]]
set width [grid [expr {max($nright + 1.0, $px1 + 1.2) + $ringwidth}]]
set height [grid [expr {max($top + 0.4, $py1 + 1.2) + $ringwidth}]]
if {$px0 - 0.2 < $nmax + 0.34} {fail "the n-well at x $px0 meets the nmos devices that end at x $nmax"}

ring psubdiff psubdiffcont 0 0 $width $height

# Tap bars in the gate band and on the middle band's free track keep every device within 15 um of
# a tap (LU.2, LU.3): substrate taps beside the n-well, well taps in it.
set ys [lmap key [array names tracky gates,*] {set tracky($key)}]
set tapy(gates) [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
foreach band {gates middle} {
    set y0 [grid [expr {$tapy($band) - $ringwidth / 2.0}]]
    set y1 [grid [expr {$tapy($band) + $ringwidth / 2.0}]]
    tapbar psubdiff psubdiffcont 0 $y0 [expr {$px0 - 0.8}] $y1
    if {$band eq "middle"} {tapbar nsubdiff nsubdiffcont $px0 $y0 $px1 $y1}
}
ring nsubdiff nsubdiffcont $px0 $py0 $px1 $py1
rect nwell [expr {$px0 - 0.2}] [expr {$py0 - 0.2}] [expr {$px1 + 0.2}] [expr {$py1 + 0.2}]

foreach key [dict keys $connections] {
    lassign $key band net
    if {$net eq "vss"} {tie $band vss [list [expr {$ringwidth / 2.0}] [expr {$width - $ringwidth / 2.0}]]}
    if {$net eq "vdd"} {tie $band vdd [list [expr {$px0 + $ringwidth / 2.0}] [expr {$px1 - $ringwidth / 2.0}]]}
}

# tracks on metal2; nets that share a track must not meet
set tracks {}
dict for {key xs} $connections {
    lassign $key band net
    set y [track_of $band $net]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    foreach other $tracks {
        lassign $other otherband othernet othery otherx0 otherx1
        if {$othery == $y && $x0 < $otherx1 + 0.135 && $otherx0 < $x1 + 0.135} {
            fail [format "tracks of %s and %s meet in band %s at x %.3f to %.3f" $net $othernet $band $x0 $x1]
        }
    }
    lappend tracks [list $band $net $y $x0 $x1]
    rect metal2 $x0 [expr {$y - 0.14}] $x1 [expr {$y + 0.14}]
}

# every net other than the rails must be one piece: its tracks joined by risers
array set part {}
proc part_of {key} {
    global part
    while {[info exists part($key)]} {set key $part($key)}
    return $key
}
foreach {net position joined} $risers {
    foreach band [lrange $joined 1 end] {
        set a [part_of "[lindex $joined 0] $net"]
        set b [part_of "$band $net"]
        if {$a ne $b} {set part($b) $a}
    }
}
array set pieces {}
foreach key [dict keys $connections] {
    lassign $key band net
    if {$net in {vss vdd}} continue
    dict set pieces($net) [part_of $key] 1
    if {[llength [dict get $connections $key]] < 2 && !($net in [dict keys $ports])} {
        fail "the track of $net in band $band has one connection"
    }
}
foreach net [array names pieces] {
    if {[dict size $pieces($net)] > 1} {fail "$net is in [dict size $pieces($net)] pieces: [dict keys $pieces($net)]"}
}

# port labels on their own metal
foreach {net band} $ports {
    set y [track_of $band $net]
    if {![dict exists $connections "$band $net"]} {fail "port $net has no track in band $band"}
    set x [expr {[tcl::mathfunc::min {*}[dict get $connections "$band $net"]]}]
    box values [grid $x]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.1}]]um
    label $net c metal2
}

puts [format "gm_cell: %.2f x %.2f um, %d devices placed" $width $height [llength $placements]]
file mkdir $output
gds write $output/gm_cell.gds
quit -noprompt
