# escflash: the drawn core (escflash_mux4, escflash_comp, escflash_core) on IHP SG13G2, in Magic.
# Run by `make layout` from build/layout/; writes <cell>.mag and <cell>.gds there.
#
# Devices come from the kit's generators (sg13g2::sg13_lv_[np]mos_draw), each in its own guard ring
# (ring = body tie); Via1 and Metal2 cover 20% of each source/drain strip (less strip-to-strip coupling).
# Wires follow one fixed plan: every device row has a channel below it (sources, drains, bodies) and
# one above it (gates). A terminal drops a Metal2 stub onto its net's Metal3 track; a net in several
# channels, and every port, gets a Metal4 spine near its terminals (a port's spans the cell's height).
# Clock tracks sit next to the row, behind a VSS shield track. The nets of a differential pair get
# tracks of equal length, then a trim; no other track runs on the level next to a pair's track, and no
# other spine in the slot next to a pair's spine (the two nets of a pair: spines three slots apart).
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
# comparator: tail | input pair and first latch | second latch and its clock | R/S inverters and the
# output stages' fast inputs | SR latch and output stages
set comp_rows {
  { |
    XMR1 n 1.2 0.26 1  LA CKB VSS VSS   pair XMN1 XMN2 n 3 0.2 2  LA LB LB LA VSS VSS   XMR2 n 1.2 0.26 1  LB CKB VSS VSS  |
    XMNA n 1 0.2 1  SA LA VSS VSS       XMNB n 1 0.2 1  SB LB VSS VSS    XMXNA n 0.3 0.13 1  SA SB F VSS
    XMXNB n 0.3 0.13 1  SB SA F VSS     XMF n 1 0.13 1  F CKI VSS VSS    XMCN n 0.5 0.13 1  CKI CKB VSS VSS  |
    XMON3 n 1 0.13 1  YO SB VSS VSS     XMIAN n 1 0.13 1  R SA VSS VSS   XMIBN n 1 0.13 1  S SB VSS VSS
    XMOBN3 n 1 0.13 1  YOB SA VSS VSS  |
    XMON2 n 1 0.13 1  OUT QB YO VSS     XMON1 n 1 0.13 1  OUT R VSS VSS
    XMSB3 n 1 0.13 1  Q R VSS VSS       XMSB4 n 1 0.13 1  Q QB VSS VSS
    XMSA4 n 1 0.13 1  QB Q VSS VSS      XMSA3 n 1 0.13 1  QB S VSS VSS
    XMOBN1 n 1 0.13 1  OUTB S VSS VSS   XMOBN2 n 1 0.13 1  OUTB Q YOB VSS }
  { XMT p 160 0.5 40  CS VBP VDD VDD  |
    XMI1 p 6 0.13 2  LA VSS D1 D1       pair XM1 XM2 p 10 0.4 2  D1 D2 INP INN CS CS   XMI2 p 6 0.13 2  LB VSS D2 D2  |
    XMPA p 0.5 0.13 1  SA CKI VDD VDD   XMPB p 0.5 0.13 1  SB CKI VDD VDD   XMXPA p 0.2 0.13 1  SA SB VDD VDD
    XMXPB p 0.2 0.13 1  SB SA VDD VDD   XMCP p 1 0.13 1  CKI CKB VDD VDD  |
    XMOP3 p 1.5 0.13 1  OUT SB XO VDD   XMIAP p 2 0.13 1  R SA VDD VDD     XMIBP p 2 0.13 1  S SB VDD VDD
    XMOBP3 p 1.5 0.13 1  OUTB SA XOB VDD  |
    XMOP2 p 1.5 0.13 1  OUT QB XO VDD   XMOP1 p 1.5 0.13 1  XO R VDD VDD
    XMSB1 p 1.5 0.13 1  XB R VDD VDD    XMSB2 p 1.5 0.13 1  Q QB XB VDD
    XMSA2 p 1.5 0.13 1  QB Q XA VDD     XMSA1 p 1.5 0.13 1  XA S VDD VDD
    XMOBP1 p 1.5 0.13 1  XOB S VDD VDD  XMOBP2 p 1.5 0.13 1  OUTB Q XOB VDD }
}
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
set balance {LA LB D1 D2 SA SB R S Q QB INP INN}  ;# differential pairs of nets (comparator)
set quiet [concat $balance Y]  ;# nets with no neighbour track or spine (the pairs, the mux output)
set clocks {CKB CKI}  ;# kept off the others' tracks and spines
# um of extra track (to the left where negative) on the lighter net of LA/LB, D1/D2 and SA/SB. Extraction of
# escflash_comp (signoff extract) without it: LA 16.6 fF against LB 19.0, D1 10.2 against D2 10.8, SA 19.2
# against SB 19.7. LA's trim from core_taps at slow on the extracted core (h_layout2 runs): with the mux output's
# Metal5 and neighbour coupling still larger, 10 um left two +0.5 LSB decisions low (taps 4 and 1) and 15 to
# 20 um one -0.5 LSB decision high (F3 at tap 15); with this script, 15 um gives none at slow and slow_hot.
set trim(escflash_comp) {LA 15.0 D1 6.0 SA 6.0}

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
proc devcell {type wf l nf} {
  set key "$type $wf $l $nf"
  if {[info exists ::geom($key)]} { return $::geom($key) }
  # gate contacts on top only, pulled 0.45 um off the channel; own Via1 on them (viagate 0); the ring
  # 0.45 um off in y for the pSD rules
  set p [list w $wf l $l nf $nf guard 1 topc 1 botc 0 conn_gates 0 viagate 0 doports 0 \
              gate_to_polycont 0.45 set_y_to_guard 0.45 viasrc $::VIAPCT viadrn $::VIAPCT]
  set def [magic::gencell_makecell sg13g2::sg13_lv_${type}mos {*}$p]
  writeall force $def
  set f [open $def.mag]; set layer ""; set m2 {}; set tap {}; set pc {}; set all {}
  foreach line [split [read $f] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
      set r [list [expr {$a*$::U}] [expr {$b*$::U}] [expr {$c*$::U}] [expr {$d*$::U}]]
      lappend all $r
      if {$layer in {metal2 via1}} { lappend m2 $r }
      if {$layer in {psubdiffcont nsubdiffcont}} { lappend tap $r }
      if {$layer eq "polycont"} { lappend pc $r }
    }
  }
  close $f
  set strips [centres [merge $m2]]; set gates [centres [merge $pc]]
  if {[llength $gates] != $nf || [llength $strips] != $nf + 1} { error "$def: [llength $gates] gate and [llength $strips] strip pads" }
  set left [lindex [lsort -real -index 0 $tap] 0]; set bot [lindex [lsort -real -index 1 $tap] 0]
  set corner [list [expr {([lindex $left 0]+[lindex $left 2])/2.0}] [expr {([lindex $bot 1]+[lindex $bot 3])/2.0}]]
  set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
  foreach r $all { lassign $r a b c d; set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
  set ::geom($key) [dict create def $def strips $strips gates $gates corner $corner bbox [list $x1 $y1 $x2 $y2]]
  return $::geom($key)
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
      if {$a < $d + 0.3 && $c < $b + 0.3 && ($n in $::quiet || $m in $::quiet)} { return 1 } }
  }
  return 0
}
proc drawcell {cell rows ports} {
  load $cell; select top cell; erase *; catch {delete}
  set nr [llength $rows]; set nch [expr {2*$nr}]; set gx 0
  for {set r 0} {$r < $nr} {incr r} { set lo($r) 1e9; set hi($r) -1e9; set places($r) {} }
  # pass 1: x of every device, and its terminals (hits) in each channel
  for {set g 0} {$g < [llength [lindex $rows 0]]} {incr g} {
    set gend $gx
    for {set r 0} {$r < $nr} {incr r} {
      set x $gx; set prevb ""
      foreach d [lindex $rows $r $g] {
        lassign $d name type wf l nf strips gates body
        set geo [devcell $type $wf $l $nf]
        lassign [dict get $geo bbox] bx1 by1 bx2 by2
        if {$prevb ne ""} { set x [expr {$x + ($type eq "n" ? $::GAPN : ($prevb eq $body ? $::GAPP : 2.0))}] }
        set x0 [sn [expr {$x - $bx1}]]; set x [expr {$x0 + $bx2}]; set prevb $body
        set lo($r) [expr {min($lo($r),$by1)}]; set hi($r) [expr {max($hi($r),$by2)}]
        lappend places($r) [list $x0 $geo $d]
        foreach p [dict get $geo strips] n $strips { lappend hits([expr {2*$r}],$n) [expr {$x0 + [lindex $p 0]}] }
        foreach p [dict get $geo gates] n $gates { lappend hits([expr {2*$r+1}],$n) [expr {$x0 + [lindex $p 0]}] }
        lappend hits([expr {2*$r}],$body) [expr {$x0 + [lindex [dict get $geo corner] 0]}]
      }
      set gend [expr {max($gend, $x)}]
    }
    set gx [expr {$gend + 2.0}]
  }
  set xmax [expr {$gx - 2.0}]
  # spines: channel span of each net, its terminals' mean x, then the nearest free Metal4 slot
  foreach key [array names hits] {
    lassign [split $key ,] k n
    lappend chans($n) $k; foreach v $hits($key) { lappend allx($n) $v }
  }
  foreach {p q} $::balance { set mate($p) $q; set mate($q) $p }
  set spines {}
  foreach n [lsort [array names chans]] { if {[llength $chans($n)] > 1 && $n ni $ports} { lappend spines $n } }
  set order {}; foreach n [concat $spines $ports] { if {$n ni $::clocks} { lappend order $n } }
  foreach n [concat $spines $ports] { if {$n in $::clocks} { lappend order $n } }
  foreach n $order {
    if {$n in $ports} { set k1 -1; set k2 $nch } else { set k1 [tcl::mathfunc::min {*}$chans($n)]; set k2 [tcl::mathfunc::max {*}$chans($n)] }
    set want [expr {[tcl::mathop::+ {*}$allx($n)] / [llength $allx($n)]}]
    set s0 [expr {round($want / $::SPITCH)}]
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
    lappend slot($s) [list $k1 $k2]; lappend slotn($s) [list $k1 $k2 $n]; set xs($n) [expr {$s * $::SPITCH}]; set sl($n) $s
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
  foreach key [array names spn] { lassign [split $key ,] k n; lappend spans($k) [concat $spn($key) [list $n]] }
  # clocks on their own levels next to the row, one empty level away from the others
  for {set k 0} {$k < $nch} {incr k} {
    foreach clk {1 0} {
      if {!$clk && [llength $lv($k)]} { lappend occ($k,[llength $lv($k)]) {-1e9 1e9 #shield}; lappend lv($k) 1e9 }
      set first [llength $lv($k)]
      foreach sp [lsort -real -index 0 [expr {[info exists spans($k)] ? $spans($k) : {}}]] {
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
  # pass 2: y of every channel level and row, then the devices, stubs, tracks and spines
  set y 0.3
  for {set r 0} {$r < $nr} {incr r} {
    set k [expr {2*$r}]; set nl [llength $lv($k)]
    foreach key [array names level $k,*] { set ty($key) [expr {$y + ($nl - 1 - $level($key)) * $::PITCH}] }
    set y0 [sn [expr {$y + $nl * $::PITCH + 0.4 - $lo($r)}]]
    set k [expr {2*$r+1}]; set y [expr {$y0 + $hi($r) + 0.4}]
    foreach key [array names level $k,*] { set ty($key) [expr {$y + $level($key) * $::PITCH}] }
    set y [expr {$y + [llength $lv($k)] * $::PITCH + 0.4}]
    foreach pl $places($r) {
      lassign $pl x0 geo d
      lassign $d name type wf l nf strips gates body
      box values $x0 $y0 $x0 $y0; getcell [dict get $geo def] child 0 0; identify $name
      foreach p [dict get $geo strips] n $strips {
        lassign $p px py; set px [expr {$x0+$px}]; set py [expr {$y0+$py}]; set t $ty([expr {2*$r}],$n)
        if {$wf < 0.58} { rect m1 [expr {$px-0.13}] [expr {$py-0.18}] [expr {$px+0.13}] [expr {$py+0.18}] }
        rect m2 [expr {$px-0.1}] [expr {$t-0.145}] [expr {$px+0.1}] $py; via 2 $px $t
      }
      foreach p [dict get $geo gates] n $gates {
        lassign $p px py; set px [expr {$x0+$px}]; set py [expr {$y0+$py}]; set t $ty([expr {2*$r+1}],$n)
        rect m1 [expr {$px-0.14}] [expr {$py-0.16}] [expr {$px+0.14}] [expr {$py+0.2}]
        rect via1 [expr {$px-0.1}] [expr {$py-0.1}] [expr {$px+0.1}] [expr {$py+0.1}]
        rect m2 [expr {$px-0.1}] [expr {$py-0.145}] [expr {$px+0.1}] [expr {$t+0.145}]; via 2 $px $t
      }
      lassign [dict get $geo corner] cx cy; set cx [expr {$x0+$cx}]; set cy [expr {$y0+$cy}]; set t $ty([expr {2*$r}],$body)
      rect m1 [expr {$cx-0.145}] [expr {$cy-0.145}] [expr {$cx+0.145}] [expr {$cy+0.145}]
      rect via1 [expr {$cx-0.1}] [expr {$cy-0.1}] [expr {$cx+0.1}] [expr {$cy+0.1}]
      rect m2 [expr {$cx-0.1}] [expr {$t-0.145}] [expr {$cx+0.1}] [expr {$cy+0.145}]; via 2 $cx $t
    }
  }
  set ytop [expr {$y - 0.1}]
  foreach key [array names span] {
    lassign [split $key ,] k n; lassign $span($key) a b
    rect m3 [expr {$a-0.145}] [expr {$ty($key)-0.1}] [expr {$b+0.145}] [expr {$ty($key)+0.1}]
    if {$n eq "#shield"} { set n VSS }
    if {[info exists xs($n)]} { via 3 $xs($n) $ty($key); lappend spy($n) $ty($key) }
  }
  foreach n [concat $spines $ports] {
    if {$n in $ports} { set a 0; set b $ytop } else {
      set a [expr {[tcl::mathfunc::min {*}$spy($n)] - 0.145}]; set b [expr {[tcl::mathfunc::max {*}$spy($n)] + 0.145}] }
    rect m4 [expr {$xs($n)-0.1}] $a [expr {$xs($n)+0.1}] $b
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
    foreach port $::subckt($c) net $nets { lappend at($net) [expr {$x + [dict get $::spinex($c) $port]}]; lappend hs($net) $::height($c) }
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
    rect m5 [expr {$a-0.145}] [expr {$ty-0.1}] [expr {$b+0.145}] [expr {$ty+0.1}]
    foreach xv $xs { via 4 $xv $ty }
    if {$net in $::subckt($cell)} { pin $net $a $ty m5 }
  }
  set py [expr {1.0 + [llength $levels] * $::CPITCH + 0.5}]
  if {$py + 0.6 > $hmin} { error "core tracks do not fit under the lowest cell" }
  foreach net $::subckt($cell) {
    if {[llength $at($net)] == 1} {
      set xv [lindex $at($net) 0]; via 4 $xv $py
      rect m5 [expr {$xv-0.145}] [expr {$py-0.1}] [expr {$xv+0.145}] [expr {$py+0.6}]
      pin $net $xv [expr {$py+0.3}] m5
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
