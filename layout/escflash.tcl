# escflash: the drawn core (escflash_mux4, escflash_comp, escflash_core) on IHP SG13G2, in Magic.
# Run by `make layout` from build/layout/; writes <cell>.mag and <cell>.gds there.
#
# Devices come from the kit's generators (sg13g2::sg13_lv_[np]mos_draw); Via1 and Metal2 cover 20% of each
# source/drain strip (less strip-to-strip coupling). Wires follow one fixed plan: every device row has a channel
# below it and one above it, one for its strips (sources, drains, bodies) and one for its gates. A terminal drops a
# Metal2 stub onto its net's Metal3 track; a net in several channels, and every port, gets a Metal4 spine near its
# terminals (a port's from the cell's foot, where the core's Metal5 tracks run, up to its terminals, or the cell's
# height). DBG=1 in the environment prints each cell's tracks, channels and spines.
# The mux: each device in its own guard ring (ring = body tie), strips below and gates above every row, clock
# tracks next to the row behind a VSS shield track, the nets of a pair on tracks of equal length.
# The comparator, drawn compact and mirror-symmetric: the devices of one type and body in a row share one ring
# (DGAP of diffusion apart), sources on the body's net strapped to the ring in Metal1 (no stub, no track), rows
# flipped where their strips are better above (::flip). Each row is its left half (the A side: LA D1 SA R Q),
# the devices on the axis, and the left half mirrored (LB D2 SB S QB); a device right of the axis is drawn as its
# partner's mirror image. Spines and tracks are mirrored too: a net and its mirror net get mirrored spines and
# mirrored tracks on one level, or, where their tracks cross the axis, two levels with one empty between and none
# of the others' tracks on the levels beside them (each sees the same neighbours), the nearer level by turns; a
# clock whose track spans such a pair gets two tracks, one either side of the pair (both nets see it alike: its
# kick is common mode). A net of the axis gets one spine on the axis or two mirrored ones. A clock's spine keeps
# three slots either side free, and no spine runs in the slot next to a differential net's. The supplies run at
# the cell's edges.
# Matched pairs are drawn in common centroid with a shorted dummy finger at each end. The core puts its
# cells in a row and joins the spines with Metal5 tracks over the cells, its inner nets (the mux
# outputs) lowest, one empty level below the ports' tracks. The device table is checked against the
# netlists first.

# ---- device table: name, type, W (um, all fingers), L (um), ng, D G S B - as in netlist/*.spice ----
# A matched pair is one entry: pair A B type W L ng DA DB GA GB S B (W, L, ng of each of A and B).
# Rows of the cell bottom first (nMOS, pMOS); '|' ends a group, and a group starts at the same x in both rows.
set mux4_rows {
  { XMD0 n 0.5 0.13 1  A0 S0B A0 VSS    XMN0 n 6.0 0.13 4  Y S0 A0 VSS  |
    XMN1 n 6.0 0.13 4  Y S1 A1 VSS      XMD1 n 0.5 0.13 1  A1 S1B A1 VSS  |
    XMD2 n 0.5 0.13 1  A2 S2B A2 VSS    XMN2 n 6.0 0.13 4  Y S2 A2 VSS  |
    XMN3 n 6.0 0.13 4  Y S3 A3 VSS      XMD3 n 0.5 0.13 1  A3 S3B A3 VSS  |
    XMNP n 1.0 0.13 1  Y TRK P VSS      XMNPD n 0.35 0.13 1  Y TRKB Y VSS }
  { XMP0 p 1.0 0.13 1  Y S0B A0 VDD  |  XMP1 p 1.0 0.13 1  Y S1B A1 VDD  |
    XMP2 p 1.0 0.13 1  Y S2B A2 VDD  |  XMP3 p 1.0 0.13 1  Y S3B A3 VDD  |
    XMPP p 0.5 0.13 1  Y TRKB P VDD }
}
# comparator: one group a row, each row centred and mirror-symmetric about the cell's axis (the A side, LA D1
# SA R Q, on the left; its mirror, LB D2 SB S QB, on the right), bottom to top: tail; isolation and input pair;
# first latch (resets outside, cross pair, the CKI inverter's NMOS on the axis); detector nMOS with the detector
# inputs, the R/S inverters and the output stages' fast inputs; the same in pMOS (the CKI inverter's PMOS on the
# axis); SR latch and output stages (nMOS, pMOS). The input pair sits low, so the ports' spines from INP, INN and
# VBP down to the core's tracks stay short.
set comp_rows {
  { XMT p 160 0.5 40  CS VBP VDD VDD }
  { XMI1 p 6 0.13 2  LA VSS D1 D1      pair XM1 XM2 p 10 0.4 2  D1 D2 INP INN CS CS   XMI2 p 6 0.13 2  LB VSS D2 D2 }
  { XMR1 n 1.2 0.26 1  LA CKB VSS VSS    XMN1 n 3 0.2 2  LA LB VSS VSS
    XMCN n 0.5 0.13 1  CKI CKB VSS VSS
    XMN2 n 3 0.2 2  LB LA VSS VSS      XMR2 n 1.2 0.26 1  LB CKB VSS VSS }
  { XMOBN3 n 1 0.13 1  YOB SA VSS VSS  XMIAN n 1 0.13 1  R SA VSS VSS    XMNA n 1 0.2 1  SA LA VSS VSS
    XMXNA n 0.3 0.13 1  SA SB F VSS
    XMF n 1 0.13 1  F CKI VSS VSS
    XMXNB n 0.3 0.13 1  SB SA F VSS
    XMNB n 1 0.2 1  SB LB VSS VSS      XMIBN n 1 0.13 1  S SB VSS VSS    XMON3 n 1 0.13 1  YO SB VSS VSS }
  { XMOBP3 p 1.5 0.13 1  OUTB SA XOB VDD  XMIAP p 2 0.13 1  R SA VDD VDD   XMPA p 0.5 0.13 1  SA CKI VDD VDD
    XMXPA p 0.2 0.13 1  SA SB VDD VDD
    XMCP p 1 0.13 1  CKI CKB VDD VDD
    XMXPB p 0.2 0.13 1  SB SA VDD VDD    XMPB p 0.5 0.13 1  SB CKI VDD VDD  XMIBP p 2 0.13 1  S SB VDD VDD
    XMOP3 p 1.5 0.13 1  OUT SB XO VDD }
  { XMOBN2 n 1 0.13 1  OUTB Q YOB VSS  XMOBN1 n 1 0.13 1  OUTB S VSS VSS
    XMSB4 n 1 0.13 1  Q QB VSS VSS     XMSB3 n 1 0.13 1  Q R VSS VSS
    XMSA3 n 1 0.13 1  QB S VSS VSS     XMSA4 n 1 0.13 1  QB Q VSS VSS
    XMON1 n 1 0.13 1  OUT R VSS VSS    XMON2 n 1 0.13 1  OUT QB YO VSS }
  { XMOBP2 p 1.5 0.13 1  OUTB Q XOB VDD  XMOBP1 p 1.5 0.13 1  XOB S VDD VDD
    XMSB2 p 1.5 0.13 1  Q QB XB VDD      XMSB1 p 1.5 0.13 1  XB R VDD VDD
    XMSA1 p 1.5 0.13 1  XA S VDD VDD     XMSA2 p 1.5 0.13 1  QB Q XA VDD
    XMOP1 p 1.5 0.13 1  XO R VDD VDD     XMOP2 p 1.5 0.13 1  OUT QB XO VDD }
}
set centre(escflash_comp) 1
set shared(escflash_comp) 1   ;# one ring for the devices of one type and body in a row
# rows with their gates below and strips above: all but the top one. On an earlier trial of this drawing the 32
# choices for rows 2 to 6 (tail and pair rows flipped) gave wiring of LA 7.4 to 8.5 fF, SA 8.1 to 10.0, R 7.6 to
# 10.4 (extraction); this one LA 7.4, SA 8.8, R 8.6, OUT 8.6
set flip(escflash_comp) {0 1 2 3 4 5}
# the comparator drawn mirror-symmetric; these nets are mirror images of each other, the others lie on the axis
set mirror(escflash_comp) {LA LB D1 D2 SA SB R S Q QB INP INN OUT OUTB XO XOB YO YOB XA XB}
set topexit {OUT OUTB}        ;# outputs that leave at the cell's top (spines from their lowest track up only)
# drawn finger counts where they differ from the netlist's (LVS adds parallel fingers): the tail as 20 fingers
# of 8 um (a cell 20 um wide, CS on 10 strips of 21); the devices on the axis in two fingers (symmetric)
set drawng(XMT) 20; set drawng(XMF) 2; set drawng(XMCN) 2; set drawng(XMCP) 2
# drain strips in the middle (source and drain swapped in the drawing): the devices on the axis, the latch pair
# and the isolation devices (one drain strip on LA, LB), the tail, and the detector inputs (SA, SB beside the
# detector's cross devices)
set dmid {XMF XMCN XMCP XMN1 XMN2 XMI1 XMI2 XMT XMNA XMNB}
set cgap(escflash_comp) 0.15  ;# channel to row outline (the outline holds the ring's well margin; 0.4 elsewhere)
# the ports' spines run from the cell's foot up to their highest terminal, and at least through channel 5 (the
# first latch's strips), above the core's highest Metal5 track (checked where the core draws its tracks)
set portch(escflash_comp) 5
# the core's row, left to right (each mux just left of its fine comparator: the mux output Y joins the
# comparator's INN spine, near the cell's left side, over the shortest Metal5 track)
set core_row {xc1 xc2 xc3 xm1 xf1 xm2 xf2 xm3 xf3}
set ROOT [file normalize [file join [file dirname [info script]] ..]]

# ---- plan (um) ----
set PITCH 0.5      ;# Metal3 track pitch (0.2 wide, 0.3 apart)
set CPITCH 0.7     ;# Metal5 core track pitch (0.2 wide, 0.5 apart: less coupling between the nets that join cells)
set HPITCH 4.5     ;# Metal5 pitch of the core tracks above the lowest cells (the long VH, VBP and clock tracks)
set SPITCH 0.6     ;# Metal4 spine pitch
set GAPN 0.0       ;# between nMOS rings (their outer edges touch)
set GAPP 1.0       ;# between pMOS wells of one net; 2.0 where the well nets differ
set U 0.005        ;# Magic internal unit (5 nm)
set VIAPCT 20      ;# per cent of each source/drain strip under Via1 and Metal2
set DGAP 0.5       ;# diffusion to diffusion of two devices in one shared ring
set RINGW 0.3      ;# shared ring's tap diffusion, as the generator's ring
set WELLM 0.31     ;# well beyond a ring, as the generator's
set XCLR 0.5       ;# end to end of two tracks on one level (mirror cell; their via pads)
set XGAP 2         ;# levels between the two tracks of a pair that cross the cell's axis (one empty between)
set balance {LA LB D1 D2 SA SB R S Q QB INP INN}  ;# differential pairs of nets (comparator)
set quiet [concat $balance Y]  ;# nets with no neighbour track or spine (the pairs, the mux output)
set clocks {CKB CKI}  ;# kept off the others' tracks and spines
# um of extra track (to the left where negative) on a net of a pair, in its first channel (here: LA's Metal3
# track in the pair row's strip channel, towards the axis). Where LA and LB cross the axis (the first latch's
# gates) one of them lies nearer the row; with CKB's track on one side only (as first drawn) that alone moved the
# offset (offset.sp, tt, no mismatch, vcm 0.25 V) by about 16 mV (-1.0 against -17.1 mV by which net was near),
# and no trim kept the 1 mV decisions of comp_speed right at both tt and slow. With the clocks drawn on both sides
# of a crossing pair: -7.3 mV without trim; 0.75 um (LA 8.1 fF, LB 8.0) gives -7.78 / -8.09 / -8.23 mV at vcm
# 0.075 / 0.25 / 0.425 V (the schematic's -8.3) and every comp_speed decision right at tt and slow, where 0 and
# 1.5 um each lose one at 0.075 V (`signoff sim` of comp_speed and offset on the extraction, private
# configurations, 2026-12-23).
set trim(escflash_comp) {LA 0.75}

proc sn {v} { return [expr {round($v / $::U) * $::U}] }
proc rect {layer x1 y1 x2 y2} {
  box values [sn $x1] [sn $y1] [sn $x2] [sn $y2]; paint $layer
}
# a via of the kit's via<n>_draw, centred at x y (lower metal stretched N-S, upper E-W, or as drawn)
proc via {n x y} {
  box values [sn [expr {$x - 0.1}]] [sn [expr {$y - 0.1}]] [sn [expr {$x + 0.1}]] [sn [expr {$y + 0.1}]]
  units internal; sg13g2::via${n}_draw; units microns
}

# One device cell from the kit's generator (w per finger), with the places of its pads read back from
# the cell: strip (source/drain) pads, gate pads (top only), ring corner and outline.
proc devcell {type wf l nf {guard 1} {flip 0}} {
  set key "$type $wf $l $nf $guard $flip"
  if {[info exists ::geom($key)]} { return $::geom($key) }
  # gate contacts on one side only (top; bottom in a flipped row), pulled 0.45 um off the channel; own Via1
  # on them (viagate 0); the ring 0.45 um off in y for the pSD rules
  set p [list w $wf l $l nf $nf guard $guard topc [expr {!$flip}] botc $flip conn_gates 0 viagate 0 doports 0 \
              gate_to_polycont 0.45 set_y_to_guard 0.45 viasrc $::VIAPCT viadrn $::VIAPCT]
  set def [magic::gencell_makecell sg13g2::sg13_lv_${type}mos {*}$p]
  writeall force $def
  set f [open $def.mag]; set layer ""; set m2 {}; set tap {}; set pc {}; set all {}; set ring {}; set diff {}
  foreach line [split [read $f] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
      set r [list [expr {$a*$::U}] [expr {$b*$::U}] [expr {$c*$::U}] [expr {$d*$::U}]]
      lappend all $r
      if {$layer in {metal2 via1}} { lappend m2 $r }
      if {$layer in {psubdiffcont nsubdiffcont}} { lappend tap $r }
      if {$layer eq "polycont"} { lappend pc $r }
      if {$layer in {psubdiff nsubdiff psubdiffcont nsubdiffcont}} { lappend ring $r }
      if {$layer in {ndiff pdiff ndiffc pdiffc nmos pmos}} { lappend diff $r }
    }
  }
  close $f
  set strips [centres [merge $m2]]; set gates [centres [merge $pc]]
  if {[llength $gates] != $nf || [llength $strips] != $nf + 1} { error "$def: [llength $gates] gate and [llength $strips] strip pads" }
  set corner {0 0}
  if {$guard} {
    set left [lindex [lsort -real -index 0 $tap] 0]; set bot [lindex [lsort -real -index 1 $tap] 0]
    set corner [list [expr {([lindex $left 0]+[lindex $left 2])/2.0}] [expr {([lindex $bot 1]+[lindex $bot 3])/2.0}]]
  }
  lassign [box4 $all] x1 y1 x2 y2
  set ::geom($key) [dict create def $def strips $strips gates $gates corner $corner bbox [list $x1 $y1 $x2 $y2] diff [box4 $diff]]
  if {$guard} {
    # the ring's outer edge from the diffusion's (left, bottom, right, top), for a ring shared by a row of devices
    lassign [box4 $ring] a b c d; lassign [box4 $diff] e g h i
    dict set ::geom($key) ringoff [list [expr {$e-$a}] [expr {$g-$b}] [expr {$c-$h}] [expr {$d-$i}]]
  } else {
    dict set ::geom($key) ringoff [dict get [devcell $type $wf $l $nf 1 $flip] ringoff]
  }
  return $::geom($key)
}
# levels of the parts of a packed item from level j: one part, or a crossing pair (XGAP apart), or a crossing
# pair wrapped in a clock's two tracks (clock, near net, empty, far net, clock)
proc plevels {parts j} {
  if {[llength $parts] == 5} { return [list $j [expr {$j+1}] [expr {$j+2}] [expr {$j+3}] [expr {$j+4}]] }
  return [list $j [expr {$j+$::XGAP}]]
}
proc box4 {rs} {
  set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
  foreach r $rs { lassign $r a b c d; set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
  return [list $x1 $y1 $x2 $y2]
}
# rectangles that touch, merged; centres of rectangles, left to right
proc merge {rs} {
  set out {}
  foreach r $rs {
    set rest {}
    foreach q $out {
      lassign $r a b c d; lassign $q e g h i
      if {$a <= $h && $e <= $c && $b <= $i && $g <= $d} {
        set r [list [expr {min($a,$e)}] [expr {min($b,$g)}] [expr {max($c,$h)}] [expr {max($d,$i)}]]
      } else { lappend rest $q }
    }
    set out [concat $rest [list $r]]
  }
  return $out
}
proc centres {rs} {
  set c {}
  foreach r [lsort -real -index 0 $rs] { lassign $r a b e d; lappend c [list [expr {($a+$e)/2.0}] [expr {($b+$d)/2.0}]] }
  return $c
}

# A device spec: nets of its strips (nf+1), of its gates (nf) and its body.
proc mos {name type W L ng D G S B} {
  if {[info exists ::drawng($name)]} { set ng $::drawng($name) }
  if {$name in $::dmid} { lassign [list $S $D] D S }
  set strips {}; set gates {}
  for {set i 0} {$i <= $ng} {incr i} { lappend strips [expr {$i % 2 ? $S : $D}] }
  for {set i 0} {$i < $ng} {incr i} { lappend gates $G }
  return [list $name $type [expr {double($W) / $ng}] $L $ng $strips $gates $B]
}
# A matched pair A/B (W, L and ng of each as in the netlist), on one diffusion in common centroid: source
# strips outside, finger pairs A A | B B | B B | A A sharing their drains, and a shorted dummy finger at each
# end (gate and strips on S, in the pair's ring, body B). Each device is drawn as f fingers of W/f, f the
# smallest multiple of 4 that ng divides (ng = 2: 4 fingers of W/4); LVS merges parallel fingers (W adds,
# ng is not compared) and drops the shorted dummies.
proc pair {nA nB type W L ng DA DB GA GB S B} {
  set f $ng; while {$f % 4} { incr f $ng }
  set h [expr {$f / 2}]
  set strips [list $S $S]; set gates [list $S]
  foreach x [concat [lrepeat [expr {$h/2}] A] [lrepeat $h B] [lrepeat [expr {$h/2}] A]] {
    lappend strips [set D$x] $S; lappend gates [set G$x] [set G$x]
  }
  lappend strips $S; lappend gates $S
  return [list $nA$nB $type [expr {double($W) / $f}] $L [llength $gates] $strips $gates $B]
}
# The table against the netlist: every device of the cell once, with its nets, W, L and ng.
proc checktable {cell rows} {
  set seen {}; set bad {}
  foreach t $rows {
    set i 0
    while {$i < [llength $t]} {
      set w [lindex $t $i]
      if {$w eq "|"} { incr i; continue }
      if {$w eq "pair"} {
        lassign [lrange $t [expr {$i+1}] [expr {$i+12}]] nA nB ty W L ng DA DB GA GB S B; incr i 13
        set devs [list [list $nA $ty $W $L $ng $DA $GA $S $B] [list $nB $ty $W $L $ng $DB $GB $S $B]]
      } else { set devs [list [lrange $t $i [expr {$i+8}]]]; incr i 9 }
      foreach d $devs {
        lassign $d n ty W L ng D G S B; lappend seen $n
        if {![info exists ::dev($cell,$n)]} { lappend bad "$n not in the netlist"; continue }
        lassign $::dev($cell,$n) nD nG nS nB nty nW nL nng
        if {"$D $G $S $B" ne "$nD $nG $nS $nB" || $ty ne $nty || abs($W-$nW) > 1e-6 || abs($L-$nL) > 1e-6 || $ng != $nng} {
          lappend bad "$n: table $d, netlist $::dev($cell,$n)" }
      }
    }
  }
  foreach key [array names ::dev $cell,*] { if {[lindex [split $key ,] 1] ni $seen} { lappend bad "$key not in the table" } }
  if {[llength $bad]} { error "device table of $cell differs from its netlist:\n[join $bad \n]" }
  puts "checked $cell: [llength $seen] devices as in its netlist"
}

# a row of the table above: a list of groups, each a list of device specs
proc groups {t} {
  set out {}; set grp {}; set i 0
  while {$i < [llength $t]} {
    set w [lindex $t $i]
    if {$w eq "|"} { lappend out $grp; set grp {}; incr i; continue }
    if {$w eq "pair"} { lappend grp [pair {*}[lrange $t [expr {$i+1}] [expr {$i+12}]]]; incr i 13; continue }
    lappend grp [mos {*}[lrange $t $i [expr {$i+8}]]]; incr i 9
  }
  lappend out $grp
  return $out
}

# Draw one cell: rows (bottom first) of groups of device specs; group g starts at the same x in every row.
# Channel 2r lies below row r (sources, drains, bodies), channel 2r+1 above it (gates). Each net gets a
# Metal3 track in each channel it has terminals in, nets apart in x sharing a level; a net in two channels or
# more, and each port, gets a Metal4 spine near its terminals (ports: the cell's full height).
# a track of net n on level j of channel k from a to b has a pair's net beside it (n itself or the neighbour)
proc crowded {occv k j a b n} {
  upvar $occv occ
  foreach i [list [expr {$j-1}] [expr {$j+1}]] {
    if {![info exists occ($k,$i)]} continue
    foreach o $occ($k,$i) { lassign $o c d m
      # the two nets of one pair may lie side by side (their coupling loads both alike)
      if {[info exists ::mate($n)] && $::mate($n) eq $m} continue
      if {$a < $d + 0.3 && $c < $b + 0.3 && ($n in $::quiet || $m in $::quiet)} { return 1 } }
  }
  return 0
}
proc drawcell {cell rows ports} {
  load $cell; select top cell; erase *; catch {delete}
  set X0 1e9; set P [expr {[info exists ::pitch($cell)] ? $::pitch($cell) : $::PITCH}]
  set nr [llength $rows]; set nch [expr {2*$nr}]; set gx 0
  for {set r 0} {$r < $nr} {incr r} { set lo($r) 1e9; set hi($r) -1e9; set places($r) {}; set rings($r) {} }
  # pass 1: x of every device, and its terminals (hits) in each channel
  for {set g 0} {$g < [llength [lindex $rows 0]]} {incr g} {
    set gend $gx
    for {set r 0} {$r < $nr} {incr r} {
      set x $gx; set prevb ""; set prevt ""; set row($r) {}; set runs($r,$g) {}
      set fl [expr {[info exists ::flip($cell)] && $r in $::flip($cell)}]
      set sh [info exists ::shared($cell)]
      foreach d [lindex $rows $r $g] {
        lassign $d name type wf l nf strips gates body
        if {$sh} {
          # devices of one type and body side by side in one shared ring (its well WELLM beyond it), DGAP of
          # diffusion apart; rings of two bodies or types 2 um apart (well to well)
          set geo [devcell $type $wf $l $nf 0 $fl]
          lassign [dict get $geo diff] dx1 dy1 dx2 dy2; lassign [dict get $geo ringoff] ol ob or ot
          if {$prevb ne $body || $prevt ne $type} {
            if {$prevb ne ""} { set x [expr {$x + 2.0}] }
            set rx1 [sn [expr {$x + $::WELLM}]]; set dpos [expr {$rx1 + $ol}]
            lappend runs($r,$g) [list $type $body $rx1 0 1e9 -1e9]
          } else { set dpos [expr {$dend + $::DGAP}] }
          set x0 [sn [expr {$dpos - $dx1}]]; set dend [expr {$x0 + $dx2}]
          set rx2 [sn [expr {$dend + $or}]]; set x [expr {$rx2 + $::WELLM}]
          lassign [lindex $runs($r,$g) end] t b a _ ry1 ry2
          set ry1 [sn [expr {min($ry1, $dy1 - $ob)}]]; set ry2 [sn [expr {max($ry2, $dy2 + $ot)}]]
          lset runs($r,$g) end [list $t $b $a $rx2 $ry1 $ry2]
          set lo($r) [expr {min($lo($r), $ry1 - $::WELLM)}]; set hi($r) [expr {max($hi($r), $ry2 + $::WELLM)}]
          set prevb $body; set prevt $type
          lappend row($r) [list $x0 $geo $d]
          continue
        }
        set geo [devcell $type $wf $l $nf]
        lassign [dict get $geo bbox] bx1 by1 bx2 by2
        # nMOS rings abut; pMOS wells of one net GAPP apart, of two nets or beside an nMOS 2 um
        if {$prevb ne ""} { set x [expr {$x + ($type ne $prevt ? 2.0 : ($type eq "n" ? $::GAPN : ($prevb eq $body ? $::GAPP : 2.0)))}] }
        set x0 [sn [expr {$x - $bx1}]]; set x [expr {$x0 + $bx2}]; set prevb $body; set prevt $type
        set lo($r) [expr {min($lo($r),$by1)}]; set hi($r) [expr {max($hi($r),$by2)}]
        lappend row($r) [list $x0 $geo $d]
      }
      set rend($r) $x; set gend [expr {max($gend, $x)}]
    }
    # a centred cell (::centre) puts each row's group in the middle of the widest (mirror-symmetric rows)
    for {set r 0} {$r < $nr} {incr r} {
      set dx [expr {[info exists ::centre($cell)] ? [sn [expr {($gend - $rend($r)) / 2.0}]] : 0}]
      set fl [expr {[info exists ::flip($cell)] && $r in $::flip($cell)}]
      set sc [expr {2*$r + $fl}]; set gc [expr {2*$r + 1 - $fl}]
      foreach pl $row($r) {
        lassign $pl x0 geo d; set x0 [expr {$x0 + $dx}]
        lassign $d name type wf l nf strips gates body
        # a mirror cell: a device right of the axis is drawn as the mirror image of its left partner (the
        # generator's cell is symmetric: its strips' and gates' nets reversed)
        if {[info exists ::mirror($cell)]} {
          lassign [dict get $geo diff] e _ h _
          if {$x0 + ($e + $h) / 2.0 > $gend / 2.0 + 0.01} { set strips [lreverse $strips]; set gates [lreverse $gates]; lset d 5 $strips; lset d 6 $gates }
        }
        lappend places($r) [list $x0 $geo $d]
        foreach p [dict get $geo strips] n $strips { if {[info exists ::shared($cell)] && $n eq $body} continue
          lappend hits($sc,$n) [expr {$x0 + [lindex $p 0]}] }
        foreach p [dict get $geo gates] n $gates { lappend hits($gc,$n) [expr {$x0 + [lindex $p 0]}] }
        if {![info exists ::shared($cell)]} { lappend hits($sc,$body) [expr {$x0 + [lindex [dict get $geo corner] 0]}] }
      }
      # a shared ring's body tie: its corner next to the strips' channel, on the left
      set rl {}
      foreach rn $runs($r,$g) { lassign $rn t b a c ry1 ry2
        set a [expr {$a + $dx}]; set c [expr {$c + $dx}]; lappend rl [list $t $b $a $c $ry1 $ry2]
        lappend hits($sc,$b) [expr {$a + $::RINGW / 2.0}]
        if {[info exists ::mirror($cell)]} { lappend hits($sc,$b) [expr {$c - $::RINGW / 2.0}] } }
      lappend rings($r) {*}$rl
    }
    set gx [expr {$gend + 2.0}]
  }
  set xmax [expr {$gx - 2.0}]
  if {[info exists ::mirror($cell)]} {
  # ---- a mirror cell: spines and tracks mirror-symmetric about the axis X0 ----
  # (a net and its mirror net: mirrored spines, mirrored tracks on one level, or on two neighbouring levels where
  # they cross the axis; a net of the axis: one spine on the axis or two mirrored ones, a symmetric track)
  set X0 [expr {$gend / 2.0}]
  foreach {p q} $::mirror($cell) { set mir($p) $q; set mir($q) $p }
  foreach key [array names hits] { lassign [split $key ,] k n; lappend chans($n) $k; foreach v $hits($key) { lappend allx($n) $v } }
  foreach n [array names chans] { if {![info exists mir($n)]} { set mir($n) $n } }
  set spines {}
  foreach n [lsort [array names chans]] { if {[llength [lsort -unique $chans($n)]] > 1 && $n ni $ports} { lappend spines $n } }
  set done {}
  set order {}; foreach n $::clocks { if {$n in [concat $spines $ports]} { lappend order $n } }
  foreach n [concat $spines $ports] { if {$n ni $::clocks} { lappend order $n } }
  foreach n $order {
    if {$n in $done} continue
    set m $mir($n); lappend done $n $m
    set ks [concat $chans($n) $chans($m)]
    if {$n in $ports && $n ni $::topexit} { set k1 -1; set k2 [expr {max($::portch($cell), [tcl::mathfunc::max {*}$ks])}] } else {
      set k1 [tcl::mathfunc::min {*}$ks]; set k2 [tcl::mathfunc::max {*}$ks] }
    set want [expr {([tcl::mathop::+ {*}$allx($n)] / [llength $allx($n)] - $X0) / $::SPITCH}]
    # the supplies: two spines at the cell's edges, over the rings' corners where they are tied
    if {$n in {VDD VSS}} { set want [expr {([tcl::mathfunc::min {*}$allx($n)] - $X0) / $::SPITCH}] }
    set s0 [expr {round($want)}]
    for {set i 0} {1} {incr i} {
      set s [expr {$s0 + ($i % 2 ? ($i+1)/2 : -$i/2)}]
      if {$n ne $m && abs($s) < 2} continue
      if {$n eq $m && $s > 0} continue
      set free 1
      foreach t [list $s [expr {-$s}]] { foreach o [expr {[info exists slot($t)] ? $slot($t) : {}}] { lassign $o a b; if {$a <= $k2 && $k1 <= $b} { set free 0 } } }
      # no spine in the slot next to a spine of a differential net (less and equal coupling on both nets)
      foreach t [list [expr {$s-1}] [expr {$s+1}] [expr {-$s-1}] [expr {-$s+1}]] {
        foreach o [expr {[info exists slotn($t)] ? $slotn($t) : {}}] { lassign $o a b o
          if {$a <= $k2 && $k1 <= $b && $o ni [list $n $m] && ($n in $::quiet || $o in $::quiet)} { set free 0 } } }
      if {$free} break
    }
    lappend slot($s) [list $k1 $k2]; if {$s != 0} { lappend slot([expr {-$s}]) [list $k1 $k2] }
    lappend slotn($s) [list $k1 $k2 $n]; lappend slotn([expr {-$s}]) [list $k1 $k2 $m]
    # a clock's spine keeps the three slots either side free (no spine beside a clock)
    if {$n in $::clocks} { foreach t {-3 -2 -1 1 2 3} { foreach u [list [expr {$s+$t}] [expr {-$s-$t}]] { lappend slot($u) [list $k1 $k2] } } }
    set xs($n) [expr {$X0 + $s * $::SPITCH}]
    if {$n ne $m} { set xs($m) [expr {$X0 - $s * $::SPITCH}] } elseif {$s != 0} { set xs2($n) [expr {$X0 - $s * $::SPITCH}] }
    set xmax [expr {max($xmax, $X0 + abs($s) * $::SPITCH + 0.5)}]
  }
  # tracks: terminals and spines of each net in each channel, made mirror images of the mirror net's
  foreach key [array names hits] {
    lassign [split $key ,] k n
    set xsn $hits($key); if {[info exists xs($n)]} { lappend xsn $xs($n) }; if {[info exists xs2($n)]} { lappend xsn $xs2($n) }
    set spn($k,$n) [list [tcl::mathfunc::min {*}$xsn] [tcl::mathfunc::max {*}$xsn]]
  }
  foreach n {VDD VSS} {
    if {![info exists xs2($n)]} continue
    set ks [lsort -integer [lmap key [array names hits *,$n] {lindex [split $key ,] 0}]]
    foreach k [lrange $ks 1 end] {
      set l [lmap v $hits($k,$n) {expr {$v < $X0 ? $v : [continue]}}]
      if {![llength $l]} continue
      unset spn($k,$n); set half($k,$n) [list [expr {min($xs($n), $xs2($n), [tcl::mathfunc::min {*}$l])}] [tcl::mathfunc::max {*}$l]]
    }
  }
  foreach key [array names spn] {
    lassign [split $key ,] k n; set m $mir($n)
    lassign $spn($key) a b
    if {[info exists spn($k,$m)]} { lassign $spn($k,$m) c d; set a [expr {min($a, 2*$X0 - $d)}]; set b [expr {max($b, 2*$X0 - $c)}] }
    if {$b - $a < 0.6} { set a [expr {($a + $b) / 2.0 - 0.3}]; set b [expr {$a + 0.6}] }
    set sym($key) [list $a $b]
  }
  array set spn [array get sym]
  # capacitance trim (::trim): the net's track in its first channel made longer (to the right, or left if negative)
  if {[info exists ::trim($cell)]} { foreach {n d} $::trim($cell) {
    for {set k 0} {![info exists spn($k,$n)]} {incr k} {}
    lassign $spn($k,$n) a b; set spn($k,$n) [expr {$d > 0 ? [list $a [expr {$b + $d}]] : [list [expr {$a + $d}] $b]}] } }
  for {set k 0} {$k < $nch} {incr k} {
    set lv($k) {}; set items {}; set seen {}
    foreach key [array names spn $k,*] {
      set n [lindex [split $key ,] 1]; set m $mir($n)
      if {$n in $seen} continue; lappend seen $n $m
      lassign $spn($key) a b
      if {$n eq $m || ![info exists spn($k,$m)]} { lappend items [list [expr {min($a, 2*$X0-$b)}] [list [list $n $a $b]]]; continue }
      lassign $spn($k,$m) c d
      # left net first
      if {$a > $c} { lassign [list $n $a $b $m $c $d] m c d n a b }
      if {$b + $::XCLR <= $c} { lappend items [list $a [list [list $n $a $b] [list $m $c $d]]] } else {
        # crossing the axis: two neighbouring levels, the nearer one by turns
        set pk [lsort [list $n $m]]; if {![info exists turn($pk)]} { set turn($pk) 0 }
        if {[incr turn($pk)] % 2 == 0} { lassign [list $n $a $b $m $c $d] m c d n a b }
        lappend items [list [expr {min($a,$c)}] [list [list $n $a $b]] [list [list $m $c $d]]] }
    }
    foreach key [array names half $k,*] { lassign $half($key) a b; set n [lindex [split $key ,] 1]
      lappend items [list $a [list [list $n $a $b] [list $n#r [expr {2*$X0 - $b}] [expr {2*$X0 - $a}]]]] }
    # a clock whose track spans a crossing pair's: two tracks, one either side of the pair (clock, near net, empty,
    # far net, clock), so that both nets of the pair see the clock alike
    set wrapped {}; set rest {}
    foreach it $items { if {[llength $it] == 3} { lappend wrapped $it } else { lappend rest $it } }
    if {[llength $wrapped]} {
      set w [lindex $wrapped 0]; set wa [lindex $w 0]; set wb [expr {2*$X0 - $wa}]; set out {}
      foreach it $rest {
        lassign [lindex $it 1 0] c a b
        if {![info exists clk] && [llength [lindex $it 1]] == 1 && $c in $::clocks && $a < $wb && $wa < $b} { set clk [lindex $it 1 0]; continue }
        lappend out $it
      }
      if {[info exists clk]} {
        lassign $clk c a b
        set items [concat $out [list [list [expr {min($a, $wa)}] [list $clk] [lindex $w 1] {} [lindex $w 2] [list [list $c#u $a $b]]]] [lrange $wrapped 1 end]]
        unset clk
      }
    }
    foreach it [lsort -real -index 0 $items] {
      set parts [lrange $it 1 end]
      for {set j 0} {1} {incr j} {
        set ok 1
        foreach part $parts jj [plevels $parts $j] {
          if {$part eq ""} continue
          foreach t $part { lassign $t n a b
            foreach o [expr {[info exists occ($k,$jj)] ? $occ($k,$jj) : {}}] { lassign $o c d; if {$a < $d + $::XCLR && $c < $b + $::XCLR} { set ok 0 } } }
        }
        # a crossing pair: no other track on the levels either side of it over its length (same neighbours)
        if {$ok && [llength $parts] == 2} {
          set a [lindex $it 0]; set b [expr {2*$X0 - $a}]
          foreach jj [lsort -unique [list [expr {$j-1}] [expr {$j+1}] [expr {$j+$::XGAP}] [expr {$j+$::XGAP+1}]]] { if {$jj == $j || $jj == $j+$::XGAP} continue; foreach o [expr {[info exists occ($k,$jj)] ? $occ($k,$jj) : {}}] {
            lassign $o c d m; if {$m ne "#keep" && $a < $d + $::XCLR && $c < $b + $::XCLR} { set ok 0 } } }
        }
        if {$ok} break
      }
      if {[llength $parts] == 2} { set a [lindex $it 0]; set b [expr {2*$X0 - $a}]
        foreach jj [lsort -unique [list [expr {$j-1}] [expr {$j+1}] [expr {$j+$::XGAP}] [expr {$j+$::XGAP+1}]]] { if {$jj == $j || $jj == $j+$::XGAP} continue; if {$jj >= 0} { lappend occ($k,$jj) [list $a $b #keep] } } }
      if {[llength $parts] == 5} { lappend occ($k,[expr {$j+2}]) [list [lindex $it 0] [expr {2*$X0 - [lindex $it 0]}] #keep] }
      foreach part $parts jj [plevels $parts $j] {
        if {$part eq ""} continue
        foreach t $part { lassign $t n a b; lappend occ($k,$jj) [list $a $b $n]; set level($k,$n) $jj; set span($k,$n) [list $a $b]
          if {[string match *#r $n]} { set level($k,$n) $jj }
          while {[llength $lv($k)] <= $jj} { lappend lv($k) 0 } }
      }
    }
  }
  } else {
  # spines: channel span of each net, its terminals' mean x, then the nearest free Metal4 slot
  foreach key [array names hits] {
    lassign [split $key ,] k n
    lappend chans($n) $k; foreach v $hits($key) { lappend allx($n) $v }
  }
  foreach {p q} $::balance { set mate($p) $q; set mate($q) $p; set ::mate($p) $q; set ::mate($q) $p }
  set spines {}
  # a centred cell's slots lie symmetric about its axis (mirrored terminals, mirrored spines)
  set soff 0.0
  if {[info exists ::centre($cell)]} { set c [expr {($xmax) / 2.0}]; set soff [sn [expr {$c - round($c / $::SPITCH) * $::SPITCH}]] }
  foreach n [lsort [array names chans]] { if {[llength $chans($n)] > 1 && $n ni $ports} { lappend spines $n } }
  set order {}; foreach n [concat $spines $ports] { if {$n ni $::clocks} { lappend order $n } }
  foreach n [concat $spines $ports] { if {$n in $::clocks} { lappend order $n } }
  foreach n $order {
    if {$n in $ports} { set k1 -1; set k2 [expr {[info exists ::portch($cell)] ? max($::portch($cell), [tcl::mathfunc::max {*}$chans($n)]) : $nch}] } else { set k1 [tcl::mathfunc::min {*}$chans($n)]; set k2 [tcl::mathfunc::max {*}$chans($n)] }
    set want [expr {[tcl::mathop::+ {*}$allx($n)] / [llength $allx($n)]}]
    set s0 [expr {round(($want - $soff) / $::SPITCH)}]
    for {set i 0} {1} {incr i} {
      set s [expr {$s0 + ($i % 2 ? ($i+1)/2 : -$i/2)}]
      if {$s < 1} continue
      set free 1
      foreach t [expr {$n in $::clocks ? [list [expr {$s-3}] [expr {$s-2}] [expr {$s-1}] $s [expr {$s+1}] [expr {$s+2}] [expr {$s+3}]] : $s}] {
        foreach o [expr {[info exists slot($t)] ? $slot($t) : {}}] { lassign $o a b; if {$a <= $k2 && $k1 <= $b} { set free 0 } } }
      # the two nets of a pair: spines at least three slots apart (less coupling between them)
      if {[info exists mate($n)] && [info exists sl($mate($n))] && abs($s - $sl($mate($n))) < 3} { set free 0 }
      # and no spine in the next slots beside a pair's net
      foreach t [list [expr {$s-1}] [expr {$s+1}]] {
        foreach o [expr {[info exists slotn($t)] ? $slotn($t) : {}}] { lassign $o a b m
          if {$a <= $k2 && $k1 <= $b && ($n in $::quiet || $m in $::quiet)} { set free 0 } } }
      if {$free} break
    }
    lappend slot($s) [list $k1 $k2]; lappend slotn($s) [list $k1 $k2 $n]; set xs($n) [expr {$s * $::SPITCH + $soff}]; set sl($n) $s
    set xmax [expr {max($xmax, $xs($n) + 0.5)}]
  }
  # tracks: span of each net in each channel, packed on levels (left edge first)
  for {set k 0} {$k < $nch} {incr k} { set lv($k) {} }
  foreach key [array names hits] {
    lassign [split $key ,] k n
    set xsn $hits($key); if {[info exists xs($n)]} { lappend xsn $xs($n) }
    set a [tcl::mathfunc::min {*}$xsn]; set b [tcl::mathfunc::max {*}$xsn]
    if {$b - $a < 0.6} { set b [expr {$a + 0.6}] }
    set spn($k,$n) [list $a $b]
  }
  # the two nets of a differential pair get tracks of one length in each channel (equal wiring capacitance)
  foreach {p q} $::balance {
    for {set k 0} {$k < $nch} {incr k} {
      if {![info exists spn($k,$p)] || ![info exists spn($k,$q)]} continue
      lassign $spn($k,$p) a1 b1; lassign $spn($k,$q) a2 b2
      set d [expr {($b2 - $a2) - ($b1 - $a1)}]
      if {$d > 0} { set spn($k,$p) [list $a1 [expr {$b1 + $d}]] } else { set spn($k,$q) [list $a2 [expr {$b2 - $d}]] }
    }
  }
  # capacitance trim: a net's track in its first channel made longer by the amount in ::trim(cell)
  # (to the right, or to the left if negative)
  if {[info exists ::trim($cell)]} { foreach {n d} $::trim($cell) {
    for {set k 0} {![info exists spn($k,$n)]} {incr k} {}
    lassign $spn($k,$n) a b; set spn($k,$n) [expr {$d > 0 ? [list $a [expr {$b + $d}]] : [list [expr {$a + $d}] $b]}] } }
  # the levels are packed three times: after each, the lighter net of a pair (shorter stubs in sum: its track on
  # a level nearer the row) gets that much more track on the next packing (equal wiring on both nets)
  array set ext {}
  for {set it 0} {$it < 3} {incr it} {
  array unset spans; array unset lv; array unset occ; array unset level; array unset span
  for {set k 0} {$k < $nch} {incr k} { set lv($k) {} }
  foreach key [array names spn] { lassign [split $key ,] k n; lassign $spn($key) a b
    if {[info exists ext($key)]} { set b [expr {$b + $ext($key)}] }
    lappend spans($k) [list $a $b $n] }
  # clocks on their own levels next to the row, one empty level away from the others
  for {set k 0} {$k < $nch} {incr k} {
    foreach clk {1 0} {
      if {!$clk && [llength $lv($k)]} { lappend occ($k,[llength $lv($k)]) {-1e9 1e9 #shield}; lappend lv($k) 1e9 }
      set first [llength $lv($k)]
      # left edge first, the mate of a pair's net right after it (their levels next to each other)
      set order {}; set done {}
      set sps [lsort -real -index 0 [expr {[info exists spans($k)] ? $spans($k) : {}}]]
      foreach sp $sps { set n [lindex $sp 2]; if {$n in $done} continue
        lappend order $sp; lappend done $n
        if {[info exists mate($n)]} { foreach sq $sps { if {[lindex $sq 2] eq $mate($n)} { lappend order $sq; lappend done $mate($n) } } } }
      foreach sp $order {
        lassign $sp a b n
        if {($n in $::clocks) != $clk} continue
        # the first level free at a where a pair's net has no track beside it on the next levels (no
        # neighbour at 0.3 um over their common length: less, and equal, capacitance on both nets of a pair)
        for {set j $first} {($j < [llength $lv($k)] && [lindex $lv($k) $j] + 0.8 > $a) || [crowded occ $k $j $a $b $n]} {incr j} {}
        while {[llength $lv($k)] <= $j} { lappend lv($k) -1e9 }
        lset lv($k) $j $b
        lappend occ($k,$j) [list $a $b $n]
        set level($k,$n) $j; set span($k,$n) [list $a $b]
      }
    }
    if {[lindex $lv($k) end] == 1e9} { set lv($k) [lrange $lv($k) 0 end-1] }
    # the empty level, if any, carries a VSS shield over the whole channel
    set j [lsearch $lv($k) 1e9]
    if {$j >= 0} {
      set a 1e9; set b $xs(VSS)
      foreach sp $spans($k) { set a [expr {min($a, [lindex $sp 0], $xs(VSS))}]; set b [expr {max($b, [lindex $sp 1])}] }
      set level($k,#shield) $j; set span($k,#shield) [list $a $b]
    }
  }
  array unset ext
  foreach {p q} $::balance {
    for {set k 0} {$k < $nch} {incr k} {
      if {![info exists level($k,$p)] || ![info exists level($k,$q)]} continue
      set d [expr {($level($k,$q) + 1) * [llength $hits($k,$q)] - ($level($k,$p) + 1) * [llength $hits($k,$p)]}]
      if {$d > 0} { set ext($k,$p) [expr {$d * $P}] } elseif {$d < 0} { set ext($k,$q) [expr {-$d * $P}] }
    }
  }
  }
  }
  if {[info exists ::env(DBG)]} { foreach key [lsort [array names span]] { lassign $span($key) a b; puts "track $cell $key level $level($key) [format %.1f-%.1f $a $b]" }
    for {set k 0} {$k < $nch} {incr k} { puts "chan $cell $k levels [llength $lv($k)]" }
    foreach n [lsort [array names xs]] { puts "spine $cell $n $xs($n)" } }
  # pass 2: y of every channel level and row, then the devices, stubs, tracks and spines
  set y 0.3
  for {set r 0} {$r < $nr} {incr r} {
    set k [expr {2*$r}]; set nl [llength $lv($k)]
    foreach key [array names level $k,*] { set ty($key) [expr {$y + ($nl - 1 - $level($key)) * $P}] }
    set chtop($k) [expr {$y + $nl * $P}]
    set g [expr {[info exists ::cgap($cell)] ? $::cgap($cell) : 0.4}]
    set y0 [sn [expr {$y + $nl * $P + $g - $lo($r)}]]
    set k [expr {2*$r+1}]; set y [expr {$y0 + $hi($r) + $g}]
    foreach key [array names level $k,*] { set ty($key) [expr {$y + $level($key) * $P}] }
    set y [expr {$y + [llength $lv($k)] * $P + $g}]; set chtop($k) [expr {$y - $g}]
    set fl [expr {[info exists ::flip($cell)] && $r in $::flip($cell)}]
    set sc [expr {2*$r + $fl}]; set gc [expr {2*$r + 1 - $fl}]
    foreach pl $places($r) {
      lassign $pl x0 geo d
      lassign $d name type wf l nf strips gates body
      box values $x0 $y0 $x0 $y0; getcell [dict get $geo def] child 0 0; identify $name
      foreach p [dict get $geo strips] n $strips {
        lassign $p px py; set px [expr {$x0+$px}]; set py [expr {$y0+$py}]
        if {[info exists ::shared($cell)] && $n eq $body} {
          # a strip on the body's net: Metal1 straight to the shared ring's Metal1 on the strips' side
          foreach rn $rings($r) { lassign $rn t b a c ry1 ry2
            if {$a < $px && $px < $c} { set ry [expr {$y0 + ($fl ? $ry2 - $::RINGW / 2.0 : $ry1 + $::RINGW / 2.0)}] } }
          rect m1 [expr {$px-0.08}] [expr {min($ry,$py)-0.08}] [expr {$px+0.08}] [expr {max($ry,$py)+0.08}]
          # the generator's Via1 on the strip keeps a Metal2 stub of the minimum area, towards the ring
          set e [expr {$ry > $py ? $py + 0.75 : $py - 0.75}]
          rect m2 [expr {$px-0.1}] [expr {min($e,$py)}] [expr {$px+0.1}] [expr {max($e,$py)}]
          continue
        }
        set t $ty([expr {[info exists ty($sc,$n#r)] && $px > $X0 ? "$sc,$n#r" : "$sc,$n"}])
        if {$wf < 0.58} { rect m1 [expr {$px-0.13}] [expr {$py-0.18}] [expr {$px+0.13}] [expr {$py+0.18}] }
        rect m2 [expr {$px-0.1}] [expr {min($t,$py)-($t<$py ? 0.145 : 0)}] [expr {$px+0.1}] [expr {max($t,$py)+($t>$py ? 0.145 : 0)}]; via 2 $px $t
      }
      foreach p [dict get $geo gates] n $gates {
        lassign $p px py; set px [expr {$x0+$px}]; set py [expr {$y0+$py}]; set t $ty([expr {[info exists ty($gc,$n#r)] && $px > $X0 ? "$gc,$n#r" : "$gc,$n"}])
        if {$fl} { rect m1 [expr {$px-0.14}] [expr {$py-0.2}] [expr {$px+0.14}] [expr {$py+0.16}] } else {
          rect m1 [expr {$px-0.14}] [expr {$py-0.16}] [expr {$px+0.14}] [expr {$py+0.2}] }
        rect via1 [expr {$px-0.1}] [expr {$py-0.1}] [expr {$px+0.1}] [expr {$py+0.1}]
        if {[info exists ty($gc,$n#u)]} { via 2 $px $t; set t $ty($gc,$n#u) }
        rect m2 [expr {$px-0.1}] [expr {min($t,$py)-0.145}] [expr {$px+0.1}] [expr {max($t,$py)+0.145}]; via 2 $px $t
      }
      if {[info exists ::shared($cell)]} continue
      lassign [dict get $geo corner] cx cy; set cx [expr {$x0+$cx}]; set cy [expr {$y0+$cy}]; set t $ty($sc,$body)
      rect m1 [expr {$cx-0.145}] [expr {$cy-0.145}] [expr {$cx+0.145}] [expr {$cy+0.145}]
      rect via1 [expr {$cx-0.1}] [expr {$cy-0.1}] [expr {$cx+0.1}] [expr {$cy+0.1}]
      rect m2 [expr {$cx-0.1}] [expr {$t-0.145}] [expr {$cx+0.1}] [expr {$cy+0.145}]; via 2 $cx $t
    }
    # shared rings: tap diffusion RINGW wide, contacts 0.16 wide from 0.46 off the corners, Metal1 on them, the
    # well WELLM beyond; the body tie at the corner on the strips' side
    foreach rn $rings($r) {
      lassign $rn t b a c ry1 ry2; set e [expr {$y0 + $ry1}]; set g [expr {$y0 + $ry2}]; set w $::RINGW; set m [expr {$w / 2.0}]
      set L [expr {$t eq "n" ? "psubdiff" : "nsubdiff"}]; set C ${L}cont
      rect [expr {$t eq "n" ? "pwell" : "nwell"}] [expr {$a-$::WELLM}] [expr {$e-$::WELLM}] [expr {$c+$::WELLM}] [expr {$g+$::WELLM}]
      rect $L $a $e [expr {$a+$w}] $g; rect $L [expr {$c-$w}] $e $c $g; rect $L $a $e $c [expr {$e+$w}]; rect $L $a [expr {$g-$w}] $c $g
      rect $C [expr {$a+$m-0.08}] [expr {$e+0.46}] [expr {$a+$m+0.08}] [expr {$g-0.46}]
      rect $C [expr {$c-$m-0.08}] [expr {$e+0.46}] [expr {$c-$m+0.08}] [expr {$g-0.46}]
      rect $C [expr {$a+0.46}] [expr {$e+$m-0.08}] [expr {$c-0.46}] [expr {$e+$m+0.08}]
      rect $C [expr {$a+0.46}] [expr {$g-$m-0.08}] [expr {$c-0.46}] [expr {$g-$m+0.08}]
      rect m1 [expr {$a+$m-0.08}] [expr {$e+$m-0.08}] [expr {$a+$m+0.08}] [expr {$g-$m+0.08}]
      rect m1 [expr {$c-$m-0.08}] [expr {$e+$m-0.08}] [expr {$c-$m+0.08}] [expr {$g-$m+0.08}]
      rect m1 [expr {$a+$m-0.08}] [expr {$e+$m-0.08}] [expr {$c-$m+0.08}] [expr {$e+$m+0.08}]
      rect m1 [expr {$a+$m-0.08}] [expr {$g-$m-0.08}] [expr {$c-$m+0.08}] [expr {$g-$m+0.08}]
      set cy [expr {$fl ? $g-$m : $e+$m}]
      foreach cx [expr {[info exists ::mirror($cell)] ? [list [expr {$a+$m}] [expr {$c-$m}]] : [list [expr {$a+$m}]]}] {
        set tt $ty([expr {[info exists ty($sc,$b#r)] && $cx > $X0 ? "$sc,$b#r" : "$sc,$b"}])
        rect m1 [expr {$cx-0.145}] [expr {$cy-0.145}] [expr {$cx+0.145}] [expr {$cy+0.145}]
        rect via1 [expr {$cx-0.1}] [expr {$cy-0.1}] [expr {$cx+0.1}] [expr {$cy+0.1}]
        rect m2 [expr {$cx-0.1}] [expr {min($tt,$cy)-0.145}] [expr {$cx+0.1}] [expr {max($tt,$cy)+0.145}]; via 2 $cx $tt
      }
    }
  }
  set ytop [expr {$y - 0.1}]
  foreach key [array names span] {
    lassign [split $key ,] k n; lassign $span($key) a b
    rect m3 [expr {$a-0.145}] [expr {$ty($key)-0.1}] [expr {$b+0.145}] [expr {$ty($key)+0.1}]
    if {$n eq "#shield"} { set n VSS }
    if {[string match *#r $n]} { set n [string range $n 0 end-2]; via 3 $xs2($n) $ty($key); lappend spy($n) $ty($key); continue }
    if {[string match *#u $n]} { set n [string range $n 0 end-2]; via 3 $xs($n) $ty($key); lappend spy($n) $ty($key)
      if {[info exists xs2($n)]} { via 3 $xs2($n) $ty($key) }; continue }
    if {[info exists xs($n)]} { via 3 $xs($n) $ty($key); lappend spy($n) $ty($key) }
    if {[info exists xs2($n)] && ![info exists span($k,$n#r)]} { via 3 $xs2($n) $ty($key) }
  }
  foreach n [concat $spines $ports] {
    if {$n in $::topexit} {
      # an output that leaves at the cell's top (the core's pin there): its spine from its lowest track up
      set a [expr {[tcl::mathfunc::min {*}$spy($n)] - 0.145}]; set b $ytop
      set ::spinetop($cell,$n) $b; set ::spinebot($cell,$n) $a
    } elseif {$n in $ports} { set a 0
      set b [expr {[info exists ::portch($cell)] ? max([tcl::mathfunc::max {*}$spy($n)] + 0.145, $chtop($::portch($cell))) : $ytop}]
      set ::spinetop($cell,$n) $b } else {
      set a [expr {[tcl::mathfunc::min {*}$spy($n)] - 0.145}]; set b [expr {[tcl::mathfunc::max {*}$spy($n)] + 0.145}] }
    rect m4 [expr {$xs($n)-0.1}] $a [expr {$xs($n)+0.1}] $b
    if {[info exists xs2($n)]} { rect m4 [expr {$xs2($n)-0.1}] $a [expr {$xs2($n)+0.1}] $b }
    if {[info exists ::env(DBG)]} { puts "spiney $cell $n $xs($n) [expr {($a+$b)/2}]" }
    if {$n in $ports} { pin $n $xs($n) [expr {$b-0.5}] metal4 }
  }
  set ::spinex($cell) [array get xs]; set ::height($cell) $ytop; set ::width($cell) $xmax
  select top cell; writeall force $cell; gds write $cell
  puts "drawn $cell: [format %.2f $xmax] x [format %.2f $ytop] um"
}

# Ports and instances as the netlists have them: subckt(CELL) = ports, inst(NAME) = {cell nets}
proc readnet {file} {
  set f [open $file]; set text [regsub -all {\n\+} [read $f] " "]; close $f
  foreach line [split $text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> c ps]} { set ::subckt($c) $ps }
    if {[regexp -nocase {^(x\S+)\s+(.*\S)\s+(escflash_\S+)\s*$} $line -> i nets c]} { set ::inst($i) [list $c $nets] }
    if {[regexp {^X(\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_([np])mos w=([0-9.]+)u l=([0-9.]+)u ng=([0-9]+)} $line -> n d g s b t w l ng]} {
      set ::dev($c,X$n) [list $d $g $s $b $t $w $l $ng] }
  }
}

# The core: the cells in a row on y = 0; a Metal5 track for each net that joins cells, via4 onto the
# cells' Metal4 spines; a port that reaches one cell only gets a Metal5 pin on that spine.
proc drawcore {cell row} {
  load $cell; select top cell; erase *; catch {delete}
  set x 0; set hmin 1e9
  foreach i $row {
    lassign $::inst($i) c nets
    box values $x 0 $x 0; getcell $c child 0 0; identify $i
    foreach port $::subckt($c) net $nets { lappend at($net) [expr {$x + [dict get $::spinex($c) $port]}]; lappend hs($net) $::height($c); lappend cs($net) $c; lappend ps($net) $port }
    set x [expr {$x + $::width($c) + 2.0}]; set hmin [expr {min($hmin, $::height($c))}]
  }
  set width [expr {$x - 2.0}]
  # tracks: nets on two spines or more, packed on levels from y = 1 up (nets apart in x share a level)
  # the core's inner nets (mux outputs to fine comparators) first, on the lowest levels, then one empty level
  # between them and the ports' tracks (clocks, selects, taps)
  set levels {}; set high {}; set y 1.0
  set inner {}; set outer {}
  foreach net [lsort [array names at]] { if {$net in $::subckt($cell)} { lappend outer $net } else { lappend inner $net } }
  foreach net [concat $inner [list #gap] $outer] {
    if {$net eq "#gap"} { if {[llength $levels]} { lappend levels 1e9 }; continue }
    set xs [lsort -real $at($net)]
    if {[llength $xs] < 2} continue
    set a [lindex $xs 0]; set b [lindex $xs end]; set lv 0
    # a net of the tall cells only (no mux) runs above the lowest cells, over none of their wires
    if {[tcl::mathfunc::min {*}$hs($net)] > $hmin} {
      while {$lv < [llength $high] && [lindex $high $lv] > $a - 1.0} { incr lv }
      if {$lv == [llength $high]} { lappend high $b } else { lset high $lv $b }
      set ty [expr {$hmin + 1.5 + $lv * $::HPITCH}]
      if {$ty + 0.5 > [tcl::mathfunc::min {*}$hs($net)]} { error "core track of $net does not fit under its cells" }
    } else {
    while {$lv < [llength $levels] && [lindex $levels $lv] > $a - 1.0} { incr lv }
    if {$lv == [llength $levels]} { lappend levels $b } else { lset levels $lv $b }
    set ty [expr {1.0 + $lv * $::CPITCH}]
    }
    if {[info exists ::env(DBG)]} { puts "coretrack $net y $ty" }
    rect m5 [expr {$a-0.145}] [expr {$ty-0.1}] [expr {$b+0.145}] [expr {$ty+0.1}]
    foreach xv $xs { via 4 $xv $ty }
    foreach c $cs($net) p $ps($net) { if {[info exists ::spinetop($c,$p)] && $ty + 0.3 > $::spinetop($c,$p)} { error "core track of $net at $ty above $c's $p spine" } }
    if {$net in $::subckt($cell)} { pin $net $a $ty m5 }
  }
  set py [expr {1.0 + [llength $levels] * $::CPITCH + 0.5}]
  if {$py + 0.6 > $hmin} { error "core tracks do not fit under the lowest cell" }
  foreach net $::subckt($cell) {
    if {[llength $at($net)] == 1} {
      set xv [lindex $at($net) 0]; set c [lindex $cs($net) 0]; set p [lindex $ps($net) 0]; set y $py
      if {[info exists ::spinebot($c,$p)]} { set y [expr {$::spinetop($c,$p) - 0.7}] }
      via 4 $xv $y
      rect m5 [expr {$xv-0.145}] [expr {$y-0.1}] [expr {$xv+0.145}] [expr {$y+0.6}]
      pin $net $xv [expr {$y+0.3}] m5
    }
  }
  select top cell; writeall force $cell; gds write $cell
  puts "drawn $cell: [format %.2f $width] x [format %.2f $::height(escflash_comp)] um"
}
proc pin {net x y layer} {
  box values [sn [expr {$x-0.1}]] [sn [expr {$y-0.1}]] [sn [expr {$x+0.1}]] [sn [expr {$y+0.1}]]
  label $net c $layer; select area label; port make
}

drc off
units microns
snap internal
if {[catch {
readnet $ROOT/netlist/escflash_mux4.spice; readnet $ROOT/netlist/escflash_comp.spice; readnet $ROOT/netlist/escflash_core.spice
checktable escflash_mux4 $mux4_rows; checktable escflash_comp $comp_rows
drawcell escflash_mux4 [lmap r $mux4_rows {groups $r}] $subckt(escflash_mux4)
if {[info exists ::env(ONLY)] && $::env(ONLY) eq "mux4"} { quit -noprompt }
drawcell escflash_comp [lmap r $comp_rows {groups $r}] $subckt(escflash_comp)
drawcore escflash_core $core_row
}]} { puts stderr $::errorInfo; exit 1 }
quit -noprompt
