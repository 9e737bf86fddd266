# gm_cell layout: ota_cm with its cmfb_dda, drawn with the kit's device generators.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gm_cell.tcl

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

# device sizes: model, W, L and nf as in xschem/ota_cm.py and xschem/cmfb_dda.py
array set size {
    unit        {nfet_01v8     5    2    1}
    pair        {nfet_01v8_lvt 9    2.25 2}
    sense       {nfet_01v8_lvt 3    2.25 1}
    mirror      {pfet_01v8_lvt 5    0.5  1}
    cascode     {pfet_01v8_lvt 12   0.7  1}
    pswitch     {pfet_01v8_lvt 0.84 0.35 1}
    nswitch     {nfet_01v8_lvt 0.84 0.35 1}
    sink        {nfet_01v8     2.5  0.5  1}
    sinkcascode {nfet_01v8     3    0.5  1}
    sinkswitch  {nfet_01v8_lvt 0.84 0.15 1}
    vcpdiode    {pfet_01v8_lvt 1    2    1}
    vrpdiode    {pfet_01v8_lvt 2    1    1}
    vcndiode    {nfet_01v8     0.5  4    1}
    load        {pfet_01v8_lvt 4    1    1}
}

# devices: kind, left net, gate net, right net (the body is vss or vdd by model)
proc device {name kind left gate right} {
    global device
    set device($name) [list $kind $left $gate $right]
}

# bias units, named by the net that they drive
for {set k 0} {$k < 4} {incr k} {device MB$k unit ib ib vss}
for {set k 0} {$k < 16} {incr k} {device MT$k unit tail ib vss}
for {set k 0} {$k < 2} {incr k} {
    device MBC$k unit vcp ib vss
    device MBR$k unit vrp ib vss
}
for {set k 0} {$k < 8} {incr k} {
    device cmfb_MTa$k unit sa ib vss
    device cmfb_MTb$k unit sb ib vss
}

# input pair, mirrors and their range switches
device M1 pair dp inp tail
device M2 pair dn inn tail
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

# sinks, cmc diode and cascode bias
foreach {side out} {n outn p outp} {
    for {set k 1} {$k <= 4} {incr k} {
        foreach half {a b} {
            device MQ$side$k$half sink e$side$k [expr {$k == 1 ? "cmc" : "h$side$k"}] vss
            device MR$side$k$half sinkcascode e$side$k vcn $out
        }
        if {$k > 1} {
            device MT$side$k sinkswitch h$side$k rng cmc
            device MF$side$k sinkswitch h$side$k rng_b vss
        }
    }
}
foreach half {a b} {
    device MND$half sink nb cmc vss
    device MNDC$half sinkcascode nb vcn cmc
}
device MBP vcpdiode vcp vcp vdd
device MBQ vrpdiode vrp vrp vdd
device MBS vrpdiode vcn vrp vdd
device MBN vcndiode vcn vcn vss

# common-mode sense
device cmfb_MA1 sense cmp outp sa
device cmfb_MA2 sense cmq vcm sa
device cmfb_MB1 sense cmp outn sb
device cmfb_MB2 sense cmq vcm sb
device cmfb_MPD load cmp cmp vdd
device cmfb_MPM load cmfb cmp vdd
device cmfb_MPQ load cmq cmq vdd

# bias row: mirrored about its centre, with every group spread over the row
set half {ib tail tail sa sb tail tail ib tail tail sa sb vcp sa sb tail tail vrp sa sb}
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

set sinkrow {}
set sinkcascoderow {}
foreach k {4 3 2 1} {
    foreach half {a b} {lappend sinkrow MQn$k$half; lappend sinkcascoderow MRn$k$half}
}
lappend sinkrow MNDa MNDb
lappend sinkcascoderow MNDCa MNDCb
foreach k {1 2 3 4} {
    foreach half {a b} {lappend sinkrow MQp$k$half; lappend sinkcascoderow MRp$k$half}
}

set sinkswitches {}
set rangeswitches {}
foreach side {n p} {
    foreach k {2 3 4} {
        lappend sinkswitches MT$side$k MF$side$k
        lappend rangeswitches MS$side$k MO$side$k
    }
}
set rangeswitches [linsert $rangeswitches 6 MCS MCO]

# rows, bottom to top: gate side, then sections of {x pitch items}; pitch 0 packs the devices
set rows {
    bias up {
        {1.0 0 {dummy:unit $biasrow dummy:unit}}
    }
    lower down {
        {1.0 0 {dummy:sink $sinkrow dummy:sink}}
        {31.5 0 {dummy:pair M1 M2 M2 M1 dummy:pair}}
        {50.5 0 {dummy:sense cmfb_MA1 cmfb_MA2 cmfb_MB2 cmfb_MB1 dummy:sense}}
        {72.6 0 {$rangeswitches}}
        {90.2 1.56 {dummy:mirror $mirrorrow dummy:mirror}}
        {109.5 0 {MBP MBQ MBS}}
        {117.5 0 {cmfb_MPQ cmfb_MPD cmfb_MPM}}
    }
    upper up {
        {1.0 0 {dummy:sinkcascode $sinkcascoderow dummy:sinkcascode}}
        {29.0 0 {MBN}}
        {50.5 0 {$sinkswitches MCSX MSXn2 MSXn3 MSXn4 MSXp2 MSXp3 MSXp4}}
        {90.2 1.56 {dummy:cascode $cascoderow dummy:cascode}}
    }
}

# bands of horizontal tracks between the rows, bottom to top; nets in braces share a track.
# Where two rows face one band, the lower row's nets take the lower tracks. A quiet track lies
# between the two sides of each differential pair of nets.
set bands {
    below {vss ib tail vcp vrp sa sb}
    gates {ib {cmc vdd} {inp outp dp} {vcm gn2} {inn outn dn} vss {hn2 gn3} {hn3 gn4} {hn4 gp2} {hp2 gp3} {hp3 gp4} {hp4 rng cmp} {rng_b cmq} {vcp vrp}}
    middle {{tail sa sb} cmp cmq {en1 en2 en3 en4 ep1 ep2 ep3 ep4 nb cn1 cn2 cn3 cn4 cp1 cp2 cp3 cp4 an ap} vss vdd dp {hn2 hn3 hn4 hp2 hp3 hp4} dn gn2 gn3 gn4 gp2 gp3 gp4 cmc vcq vcp vcn outn {vrp cmfb} outp}
    above {{vss vdd} vcn rng rng_b vcp vcq}
}

# risers on metal3: net, x, the bands that they join
set risers {
    ib    {[left MB0]}        {below gates}
    tail  {[right M1]}        {below middle}
    sa    {[right cmfb_MA2]}  {below middle}
    sb    {[right cmfb_MB1]}  {below middle}
    vcp   {[left MBP]}        {below gates middle above}
    vrp   {[left MBQ]}        {below gates middle}
    vcn   {[left MBS]}        {middle above}
    cmc   {[gate MNDa]}       {gates middle}
    hn2   {[left MTn2]}       {gates middle}
    hn3   {[left MTn3]}       {gates middle}
    hn4   {[left MTn4]}       {gates middle}
    hp2   {[left MTp2]}       {gates middle}
    hp3   {[left MTp3]}       {gates middle}
    hp4   {[left MTp4]}       {gates middle}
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
# the input pair can then share one centroid.
proc device_cell {kind side} {
    global size cellinfo
    set name ${kind}_$side
    if {[info exists cellinfo($name)]} {return $name}
    lassign $size($kind) model width length fingers
    set generator sky130::sky130_fd_pr__$model
    set parameters [dict merge [${generator}_defaults] [list w [expr {double($width) / $fingers}] l $length nf 1 m 1 \
        guard 0 topc [expr {$side eq "up"}] botc [expr {$side eq "down"}]]]
    cellname create $name
    load $name
    ${generator}_draw $parameters
    set gate [dict get {nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8_lvt pfetlvt} $model]
    select top cell
    select clear
    select area $gate
    set bounds {}
    foreach value [select bbox] {lappend bounds [expr {$value * 0.005}]}
    select clear
    set reach [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set cellinfo($name) [list $model [expr {double($width) / $fingers}] $length $reach {*}$bounds]
    return $name
}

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
        foreach item [lindex $section 2] {device_cell [kind_of $item] $side}
    }
}
cellname create gm_cell
load gm_cell

# every device must be placed once for each finger
array set placed {}
foreach {row side sections} $rows {
    foreach section $sections {
        foreach item [lindex $section 2] {
            if {![string match dummy:* $item]} {incr placed($item)}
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
            lassign $::cellinfo([kind_of $item]_$side) model width length reach
            set depth [expr {max($depth, $reach + $width + 0.13)}]
        }
    }
    return $depth
}

set rowbands {bias {below gates} lower {middle gates} upper {middle above}}
set stack {band below row bias band gates row lower band middle row upper band above}
set y [expr {$ringwidth + 0.4}]
foreach {what name} $stack {
    if {$what eq "band"} {
        set count [llength [dict get $bands $name]]
        set index 0
        foreach tracknets [dict get $bands $name] {
            foreach net $tracknets {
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
    global rowside rowsections rowinfo cellinfo terminal placements
    set side $rowside($row)
    set line $rowinfo($row)
    foreach section $rowsections($row) {
        lassign $section x0 step items
        set index 0
        set lastedge $x0
        foreach item $items {
            set name [device_cell [kind_of $item] $side]
            lassign $cellinfo($name) model width length reach gx0 gy0 gx1 gy1
            set half [expr {$length / 2.0 + 0.29}]
            if {$step > 0} {
                set x [grid [expr {$x0 + $step / 2.0 + $index * $step}]]
            } else {
                set x [grid [expr {$lastedge + ($index ? 0.28 : 0) + $half}]]
            }
            set lastedge [expr {$x + $half}]
            set originx [grid [expr {$x - ($gx0 + $gx1) / 2.0}]]
            set originy [grid [expr {$side eq "up" ? $line + $width - $gy1 : $line - $width - $gy0}]]
            set gatey [grid [expr {$side eq "up" ? $originy + $gy1 + $reach : $originy + $gy0 - $reach}]]
            box values ${originx}um ${originy}um ${originx}um ${originy}um
            getcell $name child 0 0
            set centre [expr {$originy + ($gy0 + $gy1) / 2.0}]
            set reachx [expr {$length / 2.0 + 0.145}]
            lassign [nets_of $item] left gate right
            lappend placements [list $row $item $model \
                [list [expr {$x - $reachx}] $centre $left] [list $x $gatey $gate] [list [expr {$x + $reachx}] $centre $right]]
            if {![info exists terminal($item)]} {set terminal($item) [list [expr {$x - $reachx}] $x [expr {$x + $reachx}]]}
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

proc stub {net x y0 y1 owner} {
    global stubs
    set low [expr {min($y0, $y1)}]
    set high [expr {max($y0, $y1)}]
    foreach other $stubs {
        lassign $other othernet otherx otherlow otherhigh otherowner
        if {$othernet ne $net && abs($otherx - $x) < 0.395 && $low < $otherhigh + 0.135 && $otherlow < $high + 0.135} {
            fail [format "stubs of %s (%s) and %s (%s) meet at x %.3f, y %.3f to %.3f" $net $owner $othernet $otherowner $x $low $high]
        }
    }
    lappend stubs [list $net $x $low $high $owner]
    rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
}

foreach placement $placements {
    lassign $placement row item model leftend gateend rightend
    lassign [dict get $rowbands $row] dsband gateband
    foreach end [list $leftend $rightend] band [list $dsband $dsband] {
        lassign $end x y net
        set track [track_of $band $net]
        set beyond [expr {$track > $y ? 0.16 : -0.16}]
        stub $net $x $y [expr {$track + $beyond}] $item
        rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
        connect $band $net $x
    }
    lassign $gateend x y net
    set track [track_of $gateband $net]
    set beyond [expr {$track > $y ? 0.16 : -0.16}]
    stub $net $x $y [expr {$track + $beyond}] $item
    rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
    connect $gateband $net $x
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

# a power track meets its ring through mcon, metal1 and via1
proc tie {band net x} {
    set y [track_of $band $net]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    connect $band $net $x
}

# extents of the nmos devices beside the n-well and of the pmos devices in it
set nmax 0
set nright 0
set pmin 1e9
set pmax 0
foreach placement $placements {
    lassign $placement row item model leftend gateend rightend
    set half [expr {[lindex $rightend 0] - [lindex $gateend 0] + 0.145}]
    set right [expr {[lindex $gateend 0] + $half}]
    if {[string match pfet* $model]} {
        set pmin [expr {min($pmin, [lindex $gateend 0] - $half)}]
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

# Substrate tap bars across the gate band and over the upper row keep every nmos device within
# 15 um of a tap (LU.2).
set upper 0
foreach placement $placements {
    lassign $placement row item model leftend gateend
    if {$row eq "upper" && [string match nfet* $model]} {set upper [expr {max($upper, [lindex $gateend 1])}]}
}
tapbar psubdiff psubdiffcont 0 [grid [expr {$upper + 0.6}]] [expr {$px0 - 0.8}] [grid [expr {$upper + 0.6 + $ringwidth}]]
set bary [expr {([tcl::mathfunc::min {*}[lmap key [array names tracky gates,*] {set tracky($key)}]] + \
                 [tcl::mathfunc::max {*}[lmap key [array names tracky gates,*] {set tracky($key)}]]) / 2.0}]
tapbar psubdiff psubdiffcont 0 [grid [expr {$bary - $ringwidth / 2.0}]] [expr {$px0 - 0.8}] [grid [expr {$bary + $ringwidth / 2.0}]]
ring nsubdiff nsubdiffcont $px0 $py0 $px1 $py1
rect nwell [expr {$px0 - 0.2}] [expr {$py0 - 0.2}] [expr {$px1 + 0.2}] [expr {$py1 + 0.2}]

foreach key [dict keys $connections] {
    lassign $key band net
    if {$net eq "vss"} {tie $band vss [expr {$ringwidth / 2.0}]}
    if {$net eq "vdd"} {tie $band vdd [expr {$px0 + $ringwidth / 2.0}]}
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
