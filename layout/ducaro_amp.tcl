# Ducaro sustaining amplifier

drc off
cellname rename (UNNAMED) ducaro_amp
load ducaro_amp -force
box 0 0 0 0

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Stack vias at one point from one metal up to another
set metals {metal1 metal2 metal3 metal4 metal5 metal6}
set cuts {via1 via2 via3 via4 via5}
proc stack {x y from to {size 0.3}} {
    global metals cuts
    set i [lsearch $metals $from]
    set j [lsearch $metals $to]
    if {$i > $j} {lassign [list $j $i] i j}
    for {set k $i} {$k < $j} {incr k} {
        set s [expr {$k == 4 ? 0.9 : $size}]
        set h [expr {$s / 2.0}]
        set m [expr {$h + 0.1}]
        rect [lindex $metals $k] [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect [lindex $metals [expr {$k + 1}]] [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
        rect [lindex $cuts $k] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Place a kit device with its lower left at x y
proc place {name gen x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$gen $name {*}$args
}

# Read a child's labels in parent coordinates
proc where {name labels} {
    select cell $name
    set ibox [box values]
    set def [instance list celldef $name]
    load $def
    select top cell
    set cbox [box values]
    set out {}
    foreach lab $labels {
        findlabel $lab
        set b [box values]
        lappend out [expr {[lindex $b 0] - [lindex $cbox 0] + [lindex $ibox 0]}]
        lappend out [expr {[lindex $b 1] - [lindex $cbox 1] + [lindex $ibox 1]}]
    }
    load ducaro_amp
    return $out
}

# Stripe x positions, stripe centre y and gate y of a MOS
proc stripes {name nf} {
    set labels [expr {$nf == 1 ? {D S G} : {D0 S1 G}}]
    lassign [where $name $labels] x0 yc x1 y1 xg yg
    set p [expr {$x1 - $x0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x0 + $k * $p}]}
    return [list $xs $yc $yg]
}

# Net tracks in the channel
set channel 150.0
set tracky [dict create]
set trackw [dict create]
proc track {net w} {
    global channel tracky trackw
    dict set tracky $net [expr {$channel + $w / 2.0}]
    dict set trackw $net $w
    set channel [expr {$channel + $w + 0.8}]
}
foreach {net w} {VSS 3 VDDI 3 XO 2 XI 1.5 GP 1 GN 1 XF 1 GB 1 GB_FOOT 0.6 VBP_HEAD 0.6 \
        VBP 0.6 EN_N 0.6 EN 0.6 SDEG 0.6 SEN 0.6 VCTRL 0.6 PD 1 VDD 3} {
    track $net $w
}
set channel_top $channel
set span [dict create]

# Tie a point on a metal to its net's track through a metal3 riser
proc tap {net x y from {w 0.5}} {
    global tracky trackw span
    if {$from ne "metal3"} {stack $x $y $from metal3}
    set ty [dict get $tracky $net]
    set tw [expr {[dict get $trackw $net] / 2.0}]
    set h [expr {$w / 2.0}]
    set ya [expr {min($y, $ty - 0.35)}]
    set yb [expr {max($y, $ty + 0.35)}]
    rect metal3 [expr {$x - $h}] $ya [expr {$x + $h}] $yb
    for {set xv [expr {$x - $h + 0.25}]} {$xv <= $x + $h - 0.25 + 1e-6} {set xv [expr {$xv + 0.7}]} {
        stack $xv $ty metal3 metal4
    }
    rect metal4 [expr {$x - $h}] [expr {$ty - $tw}] [expr {$x + $h}] [expr {$ty + $tw}]
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] a b
        dict set span $net [list [expr {min($a, $x - $h)}] [expr {max($b, $x + $h)}]]
    } else {
        dict set span $net [list [expr {$x - $h}] [expr {$x + $h}]]
    }
}

# Strap chosen stripes with a metal2 bar at height y
proc bar {xs pick y hw {ext 1.5}} {
    set n 0
    set sel {}
    foreach x $xs {
        if {$pick eq "all" || ($n % 2) == $pick} {lappend sel $x}
        incr n
    }
    foreach x $sel {
        rect via1 [expr {$x - 0.1}] [expr {$y - $hw + 0.2}] [expr {$x + 0.1}] [expr {$y + $hw - 0.2}]
        rect metal1 [expr {$x - 0.15}] [expr {$y - $hw + 0.1}] [expr {$x + 0.15}] [expr {$y + $hw - 0.1}]
    }
    set xa [expr {[lindex $xs 0] - $ext}]
    set xb [expr {[lindex $xs end] + $ext}]
    rect metal2 $xa [expr {$y - $hw}] $xb [expr {$y + $hw}]
    return [list $xa $xb]
}

# Widen the gate strap of a MOS and return a point above it
proc gatebar {xs yg {ext 0}} {
    set xa [expr {[lindex $xs 0] - $ext}]
    set xb [expr {[lindex $xs end] + $ext}]
    rect metal1 $xa [expr {$yg - 0.105}] $xb [expr {$yg + 0.6}]
    rect metal2 $xa [expr {$yg - 0.105}] $xb [expr {$yg + 0.6}]
    return [expr {$yg + 0.3}]
}

# Tie a one finger MOS: drain left and low, source right and lower, gate above
proc small {name d g s} {
    lassign [stripes $name 1] xs yc yg
    lassign $xs x0 x1
    select cell $name
    set b [box values]
    set yb [lindex $b 1]
    set yd [expr {$yb - 0.7}]
    set ys [expr {$yb - 1.9}]
    rect metal1 [expr {$x0 - 0.15}] $yd [expr {$x0 + 0.15}] $yc
    rect metal1 [expr {$x0 - 1.6}] [expr {$yd - 0.25}] [expr {$x0 + 0.15}] [expr {$yd + 0.25}]
    rect metal1 [expr {$x1 - 0.15}] $ys [expr {$x1 + 0.15}] $yc
    rect metal1 [expr {$x1 - 0.15}] [expr {$ys - 0.25}] [expr {$x1 + 1.6}] [expr {$ys + 0.25}]
    tap $d [expr {$x0 - 1.4}] $yd metal1
    tap $s [expr {$x1 + 1.4}] $ys metal1
    set xg [expr {($x0 + $x1) / 2.0}]
    rect metal1 [expr {$xg - 0.3}] [expr {$yg - 0.105}] [expr {$xg + 0.3}] [expr {$yg + 0.9}]
    rect metal2 [expr {$xg - 0.3}] [expr {$yg - 0.105}] [expr {$xg + 0.3}] [expr {$yg + 0.9}]
    tap $g $xg [expr {$yg + 0.6}] metal1
}

# Substrate tie strip on VSS
proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# N-well tie strip
proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

puts "ducaro_amp: placing the bypass"

# Bypass in ten rows of 54 fingers
set mbx 118.0
set mbvss 304.0
set mbvddi 112.0
for {set r 0} {$r < 10} {incr r} {
    set y [expr {$r * 13.5}]
    place mb$r sg13_lv_nmos $mbx $y w 10 l 3 nf 54 conn_gates 1 botc 0 viasrc 0 viadrn 0
    lassign [stripes mb$r 54] xs yc yg
    bar $xs all $yc 1.5 [expr {$mbvss - [lindex $xs end]}]
    rect metal1 $mbvddi [expr {$yg - 0.105}] [lindex $xs end] [expr {$yg + 0.6}]
    rect metal2 $mbvddi [expr {$yg - 0.105}] [lindex $xs end] [expr {$yg + 0.6}]
    stack [expr {$mbvddi + 1.5}] [expr {$yg + 0.25}] metal2 metal3 0.3
    stack [expr {$mbvss - 1.0}] $yc metal2 metal3 0.3
    stack [expr {$mbvss - 1.0}] [expr {$yc + 0.9}] metal2 metal3 0.3
    stack [expr {$mbvss - 1.0}] [expr {$yc - 0.9}] metal2 metal3 0.3
    ptap [expr {$mbx + 1}] [expr {$y + 11.4}] [expr {$mbvss - 0.5}] [expr {$y + 12.4}]
    stack [expr {$mbvss - 1.0}] [expr {$y + 11.9}] metal1 metal3 0.3
}
ptap 2 -2.0 [expr {$mbvss - 0.5}] -1.0
stack [expr {$mbvss - 1.0}] -1.5 metal1 metal3 0.3
rect metal3 [expr {$mbvss - 2.0}] -3.0 $mbvss [dict get $tracky VSS]
rect metal3 $mbvddi 0 [expr {$mbvddi + 3.0}] [dict get $tracky VDDI]
tap VSS [expr {$mbvss - 1.0}] 130 metal3 2
tap VDDI [expr {$mbvddi + 1.5}] 130 metal3 3

puts "ducaro_amp: placing the inverter and bias devices"

# Lower row of n devices above the bypass
set ny 137.5
place mn sg13_lv_nmos 124 $ny w 6 l 0.5 nf 28 conn_gates 1 botc 0 viasrc 0 viadrn 0
lassign [stripes mn 28] xs yc yg
lassign [bar $xs 0 [expr {$yc + 1.3}] 0.6] a b
tap XO [expr {$a + 0.3}] [expr {$yc + 1.3}] metal2 1
lassign [bar $xs 1 [expr {$yc - 1.3}] 0.6 3.5] a b
tap VSS [expr {$b - 0.3}] [expr {$yc - 1.3}] metal2 1
set gy [gatebar $xs $yg]
tap GN [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}] $gy metal2 1

set x 250
foreach {name w l d g s} {mc 4 1 PD VCTRL SDEG  men 10 0.5 SEN EN VSS  mf 4 2 VDD XF GB \
        menf 1 0.13 GB_FOOT EN VSS  mni 0.15 0.13 EN_N EN VSS} {
    place $name sg13_lv_nmos $x $ny w $w l $l nf 1 botc 0 viasrc 0 viadrn 0
    small $name $d $g $s
    set x [expr {$x + 12}]
}

puts "ducaro_amp: placing the mirror"

# Upper row of p devices above the channel
set py [expr {$channel_top + 4.0}]
set mx 120.0
set order {s0 15 d0 1 s1 15 d1 1 s2 15 d2 1 s3 15}
set all {}
foreach {name nf} $order {
    place mp$name sg13_lv_pmos $mx $py w 10 l 0.5 nf $nf conn_gates 1 botc 0 viasrc 0 viadrn 0
    select cell mp$name
    set mx [expr {[lindex [box values] 2] + 0.3}]
}
foreach {name nf} $order {
    lassign [stripes mp$name $nf] xs yc yg
    set vdd {}
    set other {}
    set n 0
    foreach xv $xs {
        if {$n % 2 == 0} {lappend vdd $xv} else {lappend other $xv}
        incr n
    }
    foreach xv $vdd {
        rect via1 [expr {$xv - 0.1}] [expr {$yc + 2.4}] [expr {$xv + 0.1}] [expr {$yc + 3.6}]
    }
    set yo [expr {[string index $name 0] eq "s" ? $yc : $yc - 3.0}]
    foreach xv $other {
        rect via1 [expr {$xv - 0.1}] [expr {$yo - 0.6}] [expr {$xv + 0.1}] [expr {$yo + 0.6}]
    }
    lappend all {*}$xs
    set mirror_yc $yc
    set mirror_yg $yg
}
set xa [expr {[lindex $all 0] - 2.0}]
set xb [expr {[lindex $all end] + 2.0}]
set yc $mirror_yc
rect metal2 $xa [expr {$yc + 2.2}] $xb [expr {$yc + 3.8}]
rect metal2 $xa [expr {$yc - 0.8}] $xb [expr {$yc + 0.8}]
rect metal2 $xa [expr {$yc - 3.8}] $xb [expr {$yc - 2.2}]
set gy [gatebar $all $mirror_yg]
rect metal1 [lindex $all end] [expr {$mirror_yg - 0.105}] [expr {$xb + 1.3}] [expr {$mirror_yg + 0.6}]
rect metal2 [lindex $all end] [expr {$mirror_yg - 0.105}] [expr {$xb + 1.3}] [expr {$mirror_yg + 0.6}]
rect metal2 [expr {$xb + 0.5}] [expr {$yc - 3.8}] [expr {$xb + 1.3}] [expr {$mirror_yg + 0.6}]
rect metal2 $xb [expr {$yc - 3.8}] [expr {$xb + 1.3}] [expr {$yc - 2.2}]
tap VDD [expr {$xa + 0.5}] [expr {$yc + 3.0}] metal2 1
tap PD [expr {$xb - 0.5}] [expr {$yc - 3.0}] metal2 1
foreach f {0.2 0.4 0.6 0.8} {
    tap VDDI [expr {$xa + 3.0 + $f * ($xb - $xa - 6.0)}] $yc metal2 1.5
}

puts "ducaro_amp: placing the inverter p device"

set px [expr {$xb + 4.0}]
place mp sg13_lv_pmos $px $py w 7 l 0.35 nf 30 conn_gates 1 botc 0 viasrc 0 viadrn 0
lassign [stripes mp 30] xs yc yg
lassign [bar $xs 0 [expr {$yc - 1.5}] 0.7] a b
tap XO [expr {$b - 0.3}] [expr {$yc - 1.5}] metal2 1
bar $xs 1 [expr {$yc + 1.5}] 0.7
foreach f {0.25 0.75} {
    tap VDDI [expr {[lindex $xs 0] + $f * ([lindex $xs end] - [lindex $xs 0])}] [expr {$yc + 1.5}] metal2 1.5
}
set gy [gatebar $xs $yg]
tap GP [expr {[lindex $xs 0] + 0.45 * ([lindex $xs end] - [lindex $xs 0])}] $gy metal2 1
select cell mp
set x [expr {[lindex [box values] 2] + 4.0}]
foreach {name w d g s} {menb 2 VBP_HEAD EN_N VDD  mpi 0.3 EN_N EN VDD  mpu 0.3 PD EN VDD} {
    place $name sg13_lv_pmos $x [expr {$py + 3.0}] w $w l 0.13 nf 1 botc 0 viasrc 0 viadrn 0
    small $name $d $g $s
    set x [expr {$x + 10}]
}
set ptop [expr {$py + 13.0}]
rect nwell 118 [expr {$py - 0.5}] [expr {$x + 2}] [expr {$ptop + 1.5}]
ntap 120 [expr {$ptop - 0.2}] [expr {$x}] [expr {$ptop + 0.8}]
tap VDD 121 [expr {$ptop + 0.3}] metal1 1
set cell_top [expr {$ptop + 4.0}]

puts "ducaro_amp: placing the capacitors"

# Coupling capacitors with the gates on the top plates
foreach {name x net} {ccn 2 GN ccp 56 GP} {
    place $name cap_cmim $x 80 w 50 l 50 wmax 60 lmax 60
    select cell $name
    lassign [box values] x1 y1 x2 y2
    rect metal6 [expr {$x2 - 8}] [expr {$y2 - 2}] [expr {$x2 - 4}] [expr {$y2 + 4}]
    rect metal5 [expr {$x2 - 8}] [expr {$y2 + 2}] [expr {$x2 - 4}] [expr {$y2 + 4}]
    stack [expr {$x2 - 6}] [expr {$y2 + 3}] metal5 metal6
    tap $net [expr {$x2 - 6}] [expr {$y2 + 3}] metal5 1
    rect metal5 [expr {$x1 + 10}] [expr {$y2 - 1}] [expr {$x1 + 14}] [expr {$y2 + 4}]
    tap XI [expr {$x1 + 12}] [expr {$y2 + 3}] metal5 1.5
}
rect metal5 0 100 3 110
rect metal5 50 100 60 110

puts "ducaro_amp: placing the resistors"

# Long rhigh resistors as straight pieces in series
set rx 2.0
set pitch 2.0
proc chain {name net1 net2 n l} {
    global rx pitch
    set ends {}
    for {set i 0} {$i < $n} {incr i} {
        place ${name}_$i rhigh $rx 0 w 0.5 l $l bar 0 guard 0
        lappend ends [where ${name}_$i {R1 R2}]
        set rx [expr {$rx + $pitch}]
    }

    # Join tops after even pieces and bottoms after odd ones
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lindex $ends $i] xa ya xb yb
        lassign [lindex $ends [expr {$i + 1}]] xc yc xd yd
        if {$i % 2 == 0} {
            rect metal2 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.2}]
        } else {
            rect metal2 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xd + 0.2}] [expr {$yd + 0.2}]
        }
    }

    # Bring both free ends to the channel
    lassign [lindex $ends 0] xa ya xb yb
    rect metal2 [expr {$xb - 0.2}] [expr {$yb - 1.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    tap $net1 $xb [expr {$yb - 1.0}] metal2 0.5
    lassign [lindex $ends end] xa ya xb yb
    if {$n % 2 == 0} {
        rect metal2 [expr {$xb - 0.2}] [expr {$yb - 1.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
        tap $net2 $xb [expr {$yb - 1.0}] metal2 0.5
    } else {
        rect metal2 [expr {$xa - 0.2}] [expr {$ya - 0.2}] [expr {$xa + 1.2}] [expr {$ya + 1.2}]
        tap $net2 [expr {$xa + 1.0}] [expr {$ya + 1.0}] metal2 0.5
    }
    set rx [expr {$rx + $pitch}]
}
chain rfb XO XI 2 36.75
chain rlp XO XF 8 46.25
chain rpd GB GB_FOOT 2 37.5
chain rbn GB GN 1 18.5
chain rbt VBP_HEAD VBP 14 45.5
chain rbb VBP VSS 7 49
chain rbp VBP GP 1 18.5

# Degeneration resistor
place rdeg rppd $rx 20 w 1 l 15.4 bar 0 guard 0
lassign [where rdeg {R1 R2}] xa ya xb yb
rect metal2 [expr {$xa - 0.3}] [expr {$ya - 0.2}] [expr {$xa + 0.3}] [expr {$ya + 1.2}]
tap SDEG $xa [expr {$ya + 1.0}] metal2 0.5
rect metal2 [expr {$xb - 0.3}] [expr {$yb - 1.6}] [expr {$xb + 1.5}] [expr {$yb + 0.2}]
tap SEN [expr {$xb + 1.2}] [expr {$yb - 1.2}] metal2 0.5

puts "ducaro_amp: placing the filter capacitor"

place cf cap_cmim 90 54 w 18 l 18
select cell cf
lassign [box values] x1 y1 x2 y2
rect metal6 [expr {$x2 - 5}] [expr {$y2 - 2}] [expr {$x2 - 2}] [expr {$y2 + 4}]
rect metal5 [expr {$x2 - 5}] [expr {$y2 + 2}] [expr {$x2 - 2}] [expr {$y2 + 4}]
stack [expr {$x2 - 3.5}] [expr {$y2 + 3}] metal5 metal6
tap XF [expr {$x2 - 3.5}] [expr {$y2 + 3}] metal5 1
rect metal5 [expr {$x1 + 1}] [expr {$y2 - 1}] [expr {$x1 + 4}] [expr {$y2 + 4}]
tap VSS [expr {$x1 + 2.5}] [expr {$y2 + 3}] metal5 1

# Control inputs from the top edge
foreach {net x} {VCTRL 100 EN 96} {
    set ty [dict get $tracky $net]
    tap $net $x $ty metal3 0.6
    rect metal3 [expr {$x - 0.3}] $ty [expr {$x + 0.3}] $cell_top
}

puts "ducaro_amp: drawing the channel"

# Net tracks on metal4
dict for {net s} $span {
    lassign $s a b
    set ty [dict get $tracky $net]
    set tw [expr {[dict get $trackw $net] / 2.0}]
    rect metal4 $a [expr {$ty - $tw}] $b [expr {$ty + $tw}]
}

puts "ducaro_amp: labelling the ports"

# Ports at the cell edges
set right [expr {$mbvss + 4.0}]
lassign [dict get $span XO] a b
set ty [dict get $tracky XO]
rect metal4 $b [expr {$ty - 1.0}] $right [expr {$ty + 1.0}]
box [expr {$right - 1.0}]um [expr {$ty - 1.0}]um ${right}um [expr {$ty + 1.0}]um
label XO FreeSans 0.5 0 0 0 center metal4
port make

foreach {net x} {VCTRL 100 EN 96} {
    box [expr {$x - 0.3}]um [expr {$cell_top - 1.0}]um [expr {$x + 0.3}]um ${cell_top}um
    label $net FreeSans 0.5 0 0 0 center metal3
    port make
}

box 0um 100um 3um 110um
label XI FreeSans 0.5 0 0 0 center metal5
port make

rect metal3 120 [expr {$ptop + 0.3}] 122 $cell_top
box 120um [expr {$cell_top - 1.0}]um 122um ${cell_top}um
label VDD FreeSans 0.5 0 0 0 center metal3
port make

box [expr {$mbvss - 2.0}]um -3.0um ${mbvss}um -2.0um
label VSS FreeSans 0.5 0 0 0 center metal3
port make

select top cell
puts "ducaro_amp: size [box values]"
save ducaro_amp
gds write ducaro_amp
quit -noprompt
