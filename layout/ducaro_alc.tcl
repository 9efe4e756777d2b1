# Ducaro amplitude loop layout

drc off
cellname rename (UNNAMED) ducaro_alc
load ducaro_alc -force
set top ducaro_alc
puts "ducaro_alc: placing devices"

# Rows from the bottom, each a list of {instance generator parameters terminal-nets}
# MOS terminals map D, G and S, and every finger of a terminal takes its net.
# The generator's w is the width of one finger.
# Followers and the transconductor pair are split into halves that the
# match merges again as parallel devices.
set nmos sg13g2::sg13_lv_nmos
set pmos sg13g2::sg13_lv_pmos
set rows {}

# Sinks and logic NMOS
lappend rows [list \
  [list MB $nmos {w 4 l 8 nf 4} {D IREF G IREF S VSS}] \
  [list MSD $nmos {w 4 l 8 nf 4} {D VPK G IREF S VSS}] \
  [list MSR $nmos {w 4 l 8 nf 4} {D VREP G IREF S VSS}] \
  [list MS9 $nmos {w 4 l 8 nf 4} {D VR9 G IREF S VSS}] \
  [list MSP $nmos {w 3.5 l 8 nf 4} {D PB G IREF S VSS}] \
  [list MIR $nmos {w 0.5 l 0.13} {D IREF G ENB S VSS}] \
  [list MI1N $nmos {w 2 l 0.5} {D CMPB G CMP S VSS}] \
  [list MI2N $nmos {w 0.5 l 0.13} {D AMP_OK G CMPB S VSS}] \
  [list MEN $nmos {w 0.3 l 0.13} {D ENB G EN S VSS}] \
  [list MOFF $nmos {w 0.3 l 0.13} {D VCTRL G ENB S VSS}] \
  [list MOFF2 $nmos {w 0.3 l 0.13} {D VF G GOFF S VSS}] \
  [list MCMP $nmos {w 0.5 l 0.13} {D CMP G ENB S VSS}] \
  [list MCL $nmos {w 0.3 l 1} {D CLD G VF S CLS}] \
  [list MGN1 $nmos {w 0.6 l 0.13} {D GOFF G CLD S GX}] \
  [list MGN2 $nmos {w 0.6 l 0.13} {D GX G EN S VSS}] \
]

# Followers between dummies, then mirrors
lappend rows [list \
  [list DUM1 $nmos {w 5 l 1} {D VSS G VSS S VSS}] \
  [list MD_A $nmos {w 5 l 1} {D VDD G DG S VPK}] \
  [list MR_A $nmos {w 5 l 1} {D VDD G VRG S VREP}] \
  [list MR9_A $nmos {w 5 l 1} {D VDD G VR9G S VR9}] \
  [list MR9_B $nmos {w 5 l 1} {D VDD G VR9G S VR9}] \
  [list MR_B $nmos {w 5 l 1} {D VDD G VRG S VREP}] \
  [list MD_B $nmos {w 5 l 1} {D VDD G DG S VPK}] \
  [list DUM2 $nmos {w 5 l 1} {D VSS G VSS S VSS}] \
  [list MN1 $nmos {w 8 l 16} {D N1 G N1 S VSS}] \
  [list MN2 $nmos {w 8 l 16} {D VCTRL G N1 S VSS}] \
  [list MN3 $nmos {w 8 l 4} {D N3 G N3 S VSS}] \
  [list MN4 $nmos {w 8 l 4} {D CMP G N3 S VSS}] \
]

# PMOS row, the pair as ABBA
lappend rows [list \
  [list MPB $pmos {w 4 l 4 nf 8} {D PB G PB S VDD}] \
  [list MPT $pmos {w 4 l 4} {D CS G PB S VDD}] \
  [list MP1_A $pmos {w 4 l 2} {D N1 G VREP S S1}] \
  [list MP2_A $pmos {w 4 l 2} {D VCTRL G VPK S S2}] \
  [list MP2_B $pmos {w 4 l 2} {D VCTRL G VPK S S2}] \
  [list MP1_B $pmos {w 4 l 2} {D N1 G VREP S S1}] \
  [list MPT2 $pmos {w 4 l 4 nf 4} {D CS2 G PB S VDD}] \
  [list MP3 $pmos {w 4 l 2} {D N3 G VPKF S CS2}] \
  [list MP4 $pmos {w 4 l 2} {D CMP G VR9 S CS2}] \
  [list MP4H $pmos {w 0.8 l 2} {D HYS G VR9 S CS2}] \
  [list MHS $pmos {w 0.5 l 0.13} {D CMP G CMPB S HYS}] \
  [list MI1P $pmos {w 0.5 l 2} {D CMPB G CMP S VDD}] \
  [list MI2P $pmos {w 1 l 0.13} {D AMP_OK G CMPB S VDD}] \
  [list MEP $pmos {w 0.5 l 0.13} {D ENB G EN S VDD}] \
  [list MLS $pmos {w 2 l 0.13} {D VLT G ENB S VDD}] \
  [list MPBU $pmos {w 0.5 l 0.13} {D PB G EN S VDD}] \
  [list MGP1 $pmos {w 0.3 l 0.13} {D GOFF G EN S VDD}] \
  [list MGP2 $pmos {w 0.15 l 0.13} {D GOFF G CLD S VDD}] \
]

# Resistor chains {name generator length pieces first-net last-net}
set chains {
  {RL rppd 615 4 VDD CLD}
  {RCL rppd 102.5 1 CLS VSS}
  {R1 rhigh 445 3 VLT VRG}
  {R2 rhigh 81.4 1 VRG VR9G}
  {R3 rhigh 118.6 1 VR9G VB}
  {R4 rhigh 355 2 VB VSS}
  {RD rhigh 36.8 1 VB DG}
  {RF rhigh 184 1 VPK VPKF}
  {RZ rhigh 1470 8 VCTRL VF}
}

# Capacitors {name width top-net bottom-net}, the XI coupling one first and
# nearest the DG column, since DG's wiring load divides the detector's input
set caps {
  {CD 20 XI DG} {CB 20 VB VSS} {CR 10 VREP VSS} {CR9 10 VR9 VSS} {CF 14 VPKF VSS}
  {CH 36 VPK VSS} {CZ1 58 VF VSS} {CZ2 58 VF VSS} {CZ3 58 VF VSS}
}

set ports {XI VCTRL AMP_OK IREF EN VDD VSS}
set gap 1.5
set respitch 2.5
set track 1.0

# Paint a box in um
proc paintbox {layer x1 y1 x2 y2} {
  box ${x1}um ${y1}um ${x2}um ${y2}um
  paint $layer
}

# Paint a square contact with its metal pads
proc via {type x y {half 0.15} {padx 0.05}} {
  set pad [expr {$half + 0.05}]
  set side [expr {$half + $padx}]
  foreach layer [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}} $type] {
    paintbox $layer [expr {$x - $side}] [expr {$y - $pad}] [expr {$x + $side}] [expr {$y + $pad}]
  }
  paintbox $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read label positions of a child cell, relative to its lower-left
array set labelcache {}
proc childlabels {inst} {
  global top labelcache
  select cell $inst
  set ibox [box values]
  set def [instance list celldef $inst]
  if {![info exists labelcache($def)]} {
    load $def
    select top cell
    set cbox [box values]
    select area labels
    set found {}
    foreach entry [lindex [what -list] 1] {
      set name [lindex $entry 0]
      findlabel $name
      set lbox [box values]
      lappend found $name [expr {[lindex $lbox 0] - [lindex $cbox 0]}] [expr {[lindex $lbox 1] - [lindex $cbox 1]}] \
        [expr {[lindex $cbox 3] - [lindex $cbox 1]}]
    }
    set labelcache($def) $found
    load $top
  }
  set out {}
  foreach {name x y height} $labelcache($def) {
    lappend out $name [expr {$x + [lindex $ibox 0]}] [expr {$y + [lindex $ibox 1]}] [expr {[lindex $ibox 1] + $height / 2.0}]
  }
  return $out
}

# Place one generator at a lower-left corner and return its box
proc place {inst gen x y params} {
  box ${x}um ${y}um ${x}um ${y}um
  magic::gencell $gen $inst {*}$params
  select cell $inst
  return [box values]
}

# Nets that rise from each row into the channel above it, and that fall into the one below
proc mosnets {row side} {
  set out {}
  foreach device $row {
    set nets [lindex $device 3]
    if {$side eq "up"} {
      lappend out [dict get $nets D] [dict get $nets S]
    } else {
      lappend out [dict get $nets G]
    }
  }
  return $out
}
set upnets {}
set downnets {}
foreach row $rows {
  set up [mosnets $row up]
  lappend up [expr {[string match *pmos* [lindex $row 0 1]] ? "VDD" : "VSS"}]
  lappend upnets [lsort -unique $up]
  lappend downnets [lsort -unique [mosnets $row down]]
}
set resup {CS}
set resdown {CS S1 S2}
foreach chain $chains {
  lassign $chain name gen length count first last
  lappend resdown $first
  if {$count % 2} {lappend resup $last} else {lappend resdown $last}
}
lappend upnets [lsort -unique $resup]
lappend downnets [lsort -unique $resdown]
set capdown {}
foreach cap $caps {lappend capdown [lindex $cap 2] [lindex $cap 3]}
lappend upnets {}
lappend downnets [lsort -unique $capdown]

# Track order in each channel, the row below first, and a net that comes from
# both sides gets two tracks so that no two drops overlap
set channels {}
for {set c 0} {$c < [llength $downnets]} {incr c} {
  set order {}
  if {$c > 0} {
    foreach net [lindex $upnets [expr {$c - 1}]] {lappend order "$net/up"}
  }
  foreach net [lindex $downnets $c] {lappend order "$net/down"}
  lappend channels $order
}
# Paint a substrate or well tie and add its pin
proc tie {ispmos x y row} {
  global pins
  if {$ispmos} {
    paintbox nsubdiffcont $x [expr {$y + 0.5}] [expr {$x + 1.0}] [expr {$y + 1.5}]
    lappend pins [list VDD [expr {$x + 0.5}] [expr {$y + 1.0}] up $row m1]
  } else {
    paintbox psubdiffcont $x [expr {$y + 0.5}] [expr {$x + 1.0}] [expr {$y + 1.5}]
    lappend pins [list VSS [expr {$x + 0.5}] [expr {$y + 1.0}] up $row m1]
  }
}

# Pins: {net x y dir row layer}
set pins {}
set rowtops {}
set rowbottoms {}
set rowy 0.0
set x0 0.0
set margin 2.0

# Place MOS rows
set rowindex 0
foreach row $rows {
  set x $x0
  set top_y $rowy
  set ispmos [string match *pmos* [lindex $row 0 1]]
  set lasttap -100.0
  foreach device $row {
    lassign $device inst gen params nets

    # Tie the substrate or the well at least every 12 um
    if {$x - $lasttap > 12.0} {
      tie $ispmos [expr {$x + 0.5}] $rowy $rowindex
      set lasttap $x
      set x [expr {$x + 2.5}]
    }
    set params [concat $params {viagate 0 guard 0}]
    set b [place $inst $gen $x $rowy $params]
    set x [expr {[lindex $b 2] + $gap}]
    set top_y [expr {max($top_y, [lindex $b 3])}]
    foreach {name lx ly cy} [childlabels $inst] {
      set net [dict get $nets [string index $name 0]]
      if {[string index $name 0] eq "G"} {
        paintbox metal1 [expr {$lx - 0.13}] [expr {$ly - 0.08}] [expr {$lx + 0.13}] [expr {$ly + 0.3}]
        lappend pins [list $net $lx [expr {2 * $cy - $ly}] down $rowindex gate]
      } else {
        set outward [expr {$name eq "D" ? -0.2 : ($name eq "S" ? 0.2 : 0.0)}]
        paintbox metal1 [expr {$lx - 0.15 + min($outward, 0)}] [expr {$ly - 0.1}] [expr {$lx + 0.15 + max($outward, 0)}] [expr {$ly + 0.1}]
        lappend pins [list $net $lx $ly up $rowindex m2]
      }

      # Add the last drain of an even finger count, which carries no label
      if {$name eq "D0" && [dict exists $params nf] && [dict get $params nf] % 2 == 0} {
        set xlast [expr {[lindex $b 0] + [lindex $b 2] - $lx}]
        lappend pins [list $net $xlast $ly up $rowindex m2]
      }
    }
  }

  tie $ispmos [expr {$x + 0.5}] $rowy $rowindex
  if {$ispmos} {
    paintbox nwell [expr {$x0 - 1.0}] [expr {$rowy - 0.5}] [expr {$x + 3.0}] [expr {$top_y + 0.5}]
  }
  lappend rowbottoms $rowy
  lappend rowtops $top_y
  set height [expr {([llength [lindex $channels [expr {$rowindex + 1}]]] + 1) * $track + 2 * $margin}]
  set rowy [expr {$top_y + $height}]
  incr rowindex
}
puts "ducaro_alc: MOS rows placed"

# Join two resistor ends on metal1 and metal2
proc joinends {xa xb y} {
  foreach layer {metal1 metal2} {
    paintbox $layer [expr {min($xa, $xb) - 0.25}] [expr {$y - 0.25}] [expr {max($xa, $xb) + 0.25}] [expr {$y + 0.25}]
  }
}

# Place one straight resistor piece and return {xtop ytop xbottom ybottom}
proc piece {inst gen x y length} {
  place $inst sg13g2::$gen $x $y [list w 0.5 l $length bar 0 guard 0]
  set ends {}
  foreach {name lx ly cy} [childlabels $inst] {dict set ends $name [list $lx $ly]}
  return [concat [dict get $ends R1] [dict get $ends R2]]
}

# Degeneration pair as ABBA, with the outer pieces joined over the inner ones
set x $x0
set ra0 [piece RS1_0 rhigh $x $rowy 184]
set rb0 [piece RS2_0 rhigh [expr {$x + $respitch}] $rowy 184]
set rb1 [piece RS2_1 rhigh [expr {$x + 2 * $respitch}] $rowy 184]
set ra1 [piece RS1_1 rhigh [expr {$x + 3 * $respitch}] $rowy 184]
lassign $ra0 xt yt xb yb
lassign $ra1 xt1 yt1 xb1 yb1
paintbox metal2 [expr {$xt - 0.2}] $yt [expr {$xt + 0.2}] [expr {$yt + 1.2}]
paintbox metal2 [expr {$xt1 - 0.2}] $yt1 [expr {$xt1 + 0.2}] [expr {$yt1 + 1.2}]
paintbox metal2 [expr {$xt - 0.2}] [expr {$yt + 0.8}] [expr {$xt1 + 0.2}] [expr {$yt + 1.2}]
lappend pins [list CS $xb $yb down $rowindex m2] [list S1 $xb1 $yb1 down $rowindex m2]
joinends [lindex $rb0 0] [lindex $rb1 0] [lindex $rb0 1]
lappend pins [list CS [lindex $rb0 2] [lindex $rb0 3] down $rowindex m2] [list S2 [lindex $rb1 2] [lindex $rb1 3] down $rowindex m2]
set x [expr {$x + 4 * $respitch}]
set restop [expr {$rowy + 186}]

# Chains of straight pieces joined alternately at top and bottom
foreach chain $chains {
  lassign $chain name gen length count first last
  set part [expr {$length / $count}]
  set previous {}
  for {set k 0} {$k < $count} {incr k} {
    set ends [piece ${name}_$k $gen $x $rowy $part]
    set restop [expr {max($restop, [lindex $ends 1] + 1)}]
    if {$k == 0} {
      lappend pins [list $first [lindex $ends 2] [lindex $ends 3] down $rowindex m2]
    } elseif {$k % 2} {
      joinends [lindex $previous 0] [lindex $ends 0] [lindex $ends 1]
    } else {
      joinends [lindex $previous 2] [lindex $ends 2] [lindex $ends 3]
    }
    set previous $ends
    set x [expr {$x + $respitch}]
  }
  if {$count % 2} {
    lappend pins [list $last [lindex $previous 0] [lindex $previous 1] up $rowindex m2]
  } else {
    lappend pins [list $last [lindex $previous 2] [lindex $previous 3] down $rowindex m2]
  }
  set x [expr {$x + $respitch}]
}
lappend rowbottoms $rowy
lappend rowtops $restop
incr rowindex
set height [expr {([llength [lindex $channels $rowindex]] + 1) * $track + 2 * $margin + 5.0}]
set rowy [expr {$restop + $height}]
puts "ducaro_alc: resistors placed"

# Capacitors in one row, each plate brought down through a via stack
# Raise the generator's 30 um limit, because the match compares area and
# perimeter and no set of smaller plates gives both of a 58 um one.
set x $x0
set captop $rowy
set walls {}
foreach cap $caps {
  lassign $cap inst size topnet bottomnet
  set b [place $inst sg13g2::cap_cmim $x $rowy [list w $size l $size lmax 60 wmax 60]]
  set ends {}
  foreach {name lx ly cy} [childlabels $inst] {dict set ends $name [list $lx $ly]}
  lassign [dict get $ends C1] x1 y1
  lassign [dict get $ends C2] x2 y2
  set stacky [expr {[lindex $b 1] - 3.0}]
  paintbox metal6 [expr {$x1 - 1.0}] [expr {$stacky - 1.0}] [expr {$x1 + 1.0}] $y1
  via via5 $x1 $stacky 0.45
  foreach type {via4 via3 via2} {via $type $x1 $stacky}
  lappend pins [list $topnet $x1 $stacky down $rowindex m2]
  set xs [expr {[lindex $b 2] - 0.6}]
  paintbox metal5 [expr {$xs - 0.5}] [expr {$stacky - 0.3}] [expr {$xs + 0.5}] $y2
  foreach type {via4 via3 via2} {via $type $xs $stacky}
  lappend pins [list $bottomnet $xs $stacky down $rowindex m2]
  set x [expr {[lindex $b 2] + 3.0}]

  # Wall XI off from the loop's nodes with grounded metal2 strips
  if {$inst eq "CD"} {
    lappend walls [expr {$x0 - 1.5}] [expr {$x - 1.5}]
  }
  set captop [expr {max($captop, [lindex $b 3])}]
}
foreach xw $walls {
  lappend pins [list VSS $xw $captop down $rowindex m2]
}
lappend rowbottoms $rowy
lappend rowtops $captop
puts "ducaro_alc: capacitors placed"

# Track height of a net in a channel
proc tracky {channel net} {
  global channels rowbottoms rowtops track margin
  set k [lsearch -exact [lindex $channels $channel] $net]
  if {$channel == 0} {
    return [expr {[lindex $rowbottoms 0] - $margin - $k * $track}]
  }
  return [expr {[lindex $rowtops [expr {$channel - 1}]] + $margin + $k * $track}]
}

# Drop every pin to its track
array set span {}
foreach pin $pins {
  lassign $pin net px py dir row layer
  set channel [expr {$dir eq "up" ? $row + 1 : $row}]
  set ty [tracky $channel $net/$dir]
  if {$layer eq "m1"} {via via1 $px $py}

  # Step a gate below the device first, since a pad on its contact touches the source and drain of a short device
  if {$layer eq "gate"} {
    paintbox metal1 [expr {$px - 0.1}] [expr {$py - 0.8}] [expr {$px + 0.1}] $py
    set py [expr {$py - 0.8}]
    via via1 $px $py
  }
  paintbox metal2 [expr {$px - 0.15}] [expr {min($py, $ty)}] [expr {$px + 0.15}] [expr {max($py, $ty)}]
  via via2 $px $ty 0.15 0.0
  lappend span($channel,$net/$dir) $px
}
puts "ducaro_alc: pins dropped"

# Columns on metal4 for nets in more than one channel
set column {}
set nextcolumn [expr {$x0 - 3.0}]
foreach key [lsort [array names span]] {
  lassign [split $key ,] channel trackname
  lassign [split $trackname /] net dir
  dict lappend netchannels $net [list $channel $dir]
}
dict for {net list} $netchannels {
  if {[llength $list] > 1 || ([lsearch $ports $net] >= 0 && $net ne "XI")} {
    dict set column $net $nextcolumn
    set nextcolumn [expr {$nextcolumn - $track}]
  }
}

# Draw the tracks and the columns
dict for {net list} $netchannels {
  set ys {}
  foreach entry $list {
    lassign $entry channel dir
    set ty [tracky $channel $net/$dir]
    set xs [lsort -real $span($channel,$net/$dir)]
    set left [lindex $xs 0]
    if {[dict exists $column $net]} {
      set left [dict get $column $net]
      via via3 $left $ty
      lappend ys $ty
    }
    paintbox metal3 [expr {$left - 0.2}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.2}]
  }
  if {[dict exists $column $net]} {
    set cx [dict get $column $net]
    set ys [lsort -real $ys]
    paintbox metal4 [expr {$cx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$cx + 0.2}] [expr {[lindex $ys end] + 0.2}]
  }
}
puts "ducaro_alc: tracks drawn"

# Label the ports on their metal4 columns, and XI on its own short track
foreach net $ports {
  lassign [lindex [dict get $netchannels $net] 0] channel dir
  set ty [tracky $channel $net/$dir]
  if {[dict exists $column $net]} {
    set cx [dict get $column $net]
    set layer metal4
  } else {
    set cx [lindex $span($channel,$net/$dir) 0]
    set layer metal3
  }
  box [expr {$cx - 0.2}]um [expr {$ty - 0.2}]um [expr {$cx + 0.2}]um [expr {$ty + 0.2}]um
  label $net FreeSans 0.3 0 0 0 center $layer
  port make
}

select top cell
save ducaro_alc
gds write ducaro_alc
puts "ducaro_alc: written"
quit -noprompt
