# ============================================================================
# opamp.tcl                     Layout of the op-amp (spice/opamp.sp)
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl
#
# Every device is drawn by the kit's own procedure (sky130::<device>_draw)
# into a cell of its own. This script places the cells in rows, ties each
# row to a tap strip, and wires the rest by hand on three levels: metal2
# tracks run along each device and along the channel between two rows,
# metal3 drops join a device track to a channel track, and metal3 risers at
# the two sides join the channels. Writes build/layout/opamp.gds.

# ---------------------------------------------------------------- sizes ---
# Total width and fingers as in spice/opamp.sp (finger width = w / nf).
#       name      w      l      nf
set MOS {
        xbias     24     2      2
        xtail     240    2      20
        xsinkp    420    2      35
        xsinkn    420    2      35
        xinp      120    3      12
        xinn      120    3      12
        xloadp    192    2      16
        xloadn    192    2      16
        xdrvp     160    0.7    16
        xdrvn     160    0.7    16
        xerrs     32     1.2    4
        xerrr     32     1.2    4
        xetails   60     2      5
        xetailr   60     2      5
        xcdiode   96     2      8
        xdump     96     2      8
        xkickup   0.5    4      1
        xdetect   10     1.2    1
        xpullp    4      0.5    1
        xpulln    4      0.5    1
}
#       name      w      l            (res_high_po: w 1.41 only)
set RES {
        xzp       1.41   3.1
        xzn       1.41   3.1
        xsensep   1.41   129
        xsensen   1.41   129
        xdeg      1.41   130
}
#       name      w      l            (cap_mim_m3_1, top plate first)
set MIM {
        xccp      33     33
        xccn      33     33
        xcsensep  15.7   15.7
        xcsensen  15.7   15.7
        xcdeg     25     25
}
foreach {n w l nf} $MOS { set SZ($n) [list $w $l $nf] }
foreach {n w l}    $RES { set SZ($n) [list $w $l] }
foreach {n w l}    $MIM { set SZ($n) [list $w $l] }

# ---------------------------------------------------------------- rules ---
set GAP    1.6     ;# between devices in a row
set TRK    1.2     ;# channel track pitch (metal2, 0.6 wide)
set RISE   1.2     ;# riser pitch (metal3, 0.5 wide)
set TAPH   0.5     ;# tap strip height
set TAPGAP 0.35    ;# diffusion to tap strip

# -------------------------------------------------------------- helpers ---
drc off
snap internal
proc um {v} { return [format "%.3fum" $v] }
proc rect {lay x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box [um $x1] [um $y1] [um $x2] [um $y2]; paint $lay
}
proc sq {lay x y h} { rect $lay [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc v12 {x y} { sq m1 $x $y 0.19; sq m2 $x $y 0.19; sq via1 $x $y 0.13 }
proc v23 {x y} { sq m2 $x $y 0.25; sq m3 $x $y 0.25; sq via2 $x $y 0.16 }
proc v34 {x y} { sq m3 $x $y 0.3;  sq m4 $x $y 0.3;  sq via3 $x $y 0.18 }
# metal3 wire of one net, remembered for the overlap check at the end
proc m3v {net x y1 y2} {
  global M3
  rect m3 [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2
  lappend M3 [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]]
}

# A device cell drawn by the kit's procedure, placed with its origin at (x, y).
proc devcell {name type params x y {orient 0}} {
  load opamp_$name
  box values 0 0 0 0
  sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
  load opamp
  box [um $x] [um $y] [um $x] [um $y]
  if {$orient eq "0"} { getcell opamp_$name child 0 0 } else { getcell opamp_$name $orient child 0 0 }
  identify $name
}

# ---------------------------------------------------------- connections ---
# A row of MOS devices shares one tap strip under its diffusions. Each
# device lists a net for every diffusion strip (nf + 1) and every gate (nf);
# "*" marks a dummy gate, tied to its outer strip. Strips on the row's rail
# run down into the tap strip; every other net gets a metal2 track.

# strips and gates of a plain device: sources on the even strips
proc plain {d g s nf} {
  set st {}; set gt {}
  for {set j 0} {$j <= $nf} {incr j} { lappend st [expr {$j % 2 ? $d : $s}] }
  for {set i 0} {$i < $nf} {incr i} { lappend gt $g }
  return [list $st $gt]
}
# strips and gates of an interdigitated row ABBA ABBA ... (flip: BAAB ...),
# each of A and B given as {gate drain}, one dummy at each end
proc ccrow {n A B s flip} {
  set pat {}
  for {set i 0} {$i < $n} {incr i} {
    set a [expr {($i % 4 == 0 || $i % 4 == 3) ? 1 : 0}]
    if {$flip} { set a [expr {1 - $a}] }
    lappend pat [expr {$a ? $A : $B}]
  }
  # strip k (1..n+1) is a drain when k is odd, of finger k (k <= n) or n
  set st {}
  for {set k 1} {$k <= $n + 1} {incr k} {
    if {$k % 2} { lappend st [lindex $pat [expr {min($k, $n) - 1}] 1] } else { lappend st $s }
  }
  set st [concat [list [lindex $st 0]] $st [list [lindex $st end]]]
  set gt [list *]
  foreach p $pat { lappend gt [lindex $p 0] }
  lappend gt *
  return [list $st $gt]
}

# ------------------------------------------------------------ floor plan ---
# Rows from the bottom. A row is {kind rail channel devices}; a channel
# follows the row when channel is 1. Exits {net up|down pick} drop a net
# from its device track to the channel above or below; pick chooses which
# strip or gate (first, mid, last), so that drops from both sides of a
# channel never meet. A gap entry only keeps a row centred.
proc sz {n i} { global SZ; return [lindex $SZ($n) $i] }
proc wf {n} { return [expr {double([sz $n 0]) / [sz $n 2]}] }
proc mos {name type d g s exits} {
  lassign [plain $d $g $s [sz $name 2]] st gt
  return [list mos $name $type [wf $name] [sz $name 1] $st $gt $exits]
}
proc arr {name type A B s flip exits} {
  lassign [list [lindex $A 0] [lindex $B 0]] a b
  if {[sz $a 2] % 2 || [sz $a 2] != [sz $b 2] || [sz $a 0] != [sz $b 0] || [sz $a 1] != [sz $b 1]} {
    error "$a and $b must be equal, with an even number of fingers"
  }
  lassign [ccrow [sz $a 2] [lrange $A 1 2] [lrange $B 1 2] $s $flip] st gt
  return [list mos $name $type [wf $a] [sz $a 1] $st $gt $exits]
}
proc arr1 {name type A B s exits} {
  lassign [list [lindex $A 0] [lindex $B 0]] a b
  if {[sz $a 2] != [sz $b 2] || [sz $a 0] != [sz $b 0] || [sz $a 1] != [sz $b 1]} { error "$a and $b must be equal" }
  lassign [ccrow [expr {2 * [sz $a 2]}] [lrange $A 1 2] [lrange $B 1 2] $s 0] st gt
  return [list mos $name $type [wf $a] [sz $a 1] $st $gt $exits]
}
proc res {name nl dl nr dr} { return [list res $name [sz $name 1] $nl $dl $nr $dr] }
proc mim {name top bot} { return [list mim $name [sz $name 0] [sz $name 1] $top $bot] }
proc gap {w} { return [list gap $w] }

set N nfet_01v8 ; set NL sky130_fd_pr__nfet_01v8_lvt ; set PL sky130_fd_pr__pfet_01v8_lvt
set N sky130_fd_pr__nfet_01v8
set ROWS [list \
  [list mim - 1 [list [mim xccp zp outp] [mim xcsensep sensep sense] [mim xcdeg etails etailr] \
                      [mim xcsensen sensen sense] [mim xccn zn outn]]] \
  [list res vss 0 [list [res xsensep sensep down sense down]]] \
  [list res - 0 [list [gap 6] [res xsensen sense down sensen down]]] \
  [list res - 1 [list [res xzp zp down midp up] [res xdeg etails up etailr up] [res xzn midn up zn down]]] \
  [list mos vss 1 [list \
      [mos xsinkp  $N outp   ib   vss {{outp up mid} {ib up mid}}] \
      [mos xetails $N etails ib   vss {{etails down first} {etails up last} {ib up mid}}] \
      [mos xbias   $N ib     ib   vss {{ib up mid s} {ib up first g}}] \
      [mos xtail   $N tail   ib   vss {{tail up mid} {ib up first}}] \
      [mos xetailr $N etailr ib   vss {{etailr down last} {etailr up first} {ib up mid}}] \
      [mos xsinkn  $N outn   ib   vss {{outn up mid} {ib up mid}}]]] \
  [list mos vss 1 [list \
      [mos xpullp  $N  midp  kick  vss    {{midp up first} {kick up {first -1.2}}}] \
      [mos xerrs   $NL cgate sense etails {{cgate up last} {sense down first} {etails down last}}] \
      [arr xpair1  $NL {xinp inp midp} {xinn inn midn} tail 0 \
           {{midp up first} {midn up first} {tail up first} {inp up first} {inn up first} {tail down last}}] \
      [mos xerrr   $NL dump  vcm   etailr {{dump up last} {vcm up first} {etailr down first}}] \
      [mos xpulln  $N  midn  kick  vss    {{midn up first} {kick up {first 1.6}}}]]] \
  [list mos vss 1 [list \
      [mos xdetect $NL kick  sense vss    {{kick up first} {sense up {first -1.2}}}] \
      [arr xpair2  $NL {xinp inp midp} {xinn inn midn} tail 1 \
           {{midp down last} {midn down last} {tail down last} {inp down last} {inn down last}}] \
      [gap [expr {[sz xdetect 1] + 0.29 + 0.29}]]]] \
  [list mos vdd 1 [list \
      [mos xdrvp   $PL outp  midp  vdd    {{outp down mid} {midp up first}}] \
      [arr xload1  $PL {xloadp cgate midp} {xloadn cgate midn} vdd 0 {{midp up first} {midn up first} {cgate up first}}] \
      [mos xdrvn   $PL outn  midn  vdd    {{outn down mid} {midn up last}}]]] \
  [list mos vdd 1 [list \
      [mos xkickup $PL kick  dump  vdd    {{kick down first} {dump up first}}] \
      [arr xload2  $PL {xloadp cgate midp} {xloadn cgate midn} vdd 1 {{midp down last} {midn down last} {cgate down last}}] \
      [gap [expr {[sz xkickup 1] + 0.29 + 0.29}]]]] \
  [list mos vdd 0 [list \
      [arr1 xcdrow $PL {xcdiode cgate cgate} {xdump dump dump} vdd \
           {{cgate down first} {cgate down first g} {dump down last} {dump down last g}}]]] \
]

# ---------------------------------------------------- sizes of each row ---
proc g2pc {type} { return [expr {[string match *pfet* $type] ? 0.32 : 0.275}] }
proc gnets {gt} { set u {}; foreach g $gt { if {$g ne "*" && $g ni $u} { lappend u $g } }; return $u }
proc width {d} {
  switch [lindex $d 0] {
    mos { lassign $d - - - wf l st gt; return [expr {[llength $gt] * ($l + 0.29) + 0.29}] }
    res { return [expr {[lindex $d 2] + 4.16}] }
    mim { return [expr {[lindex $d 2] + 1.86}] }
    gap { return [lindex $d 1] }
  }
}
proc height {d} {
  global TAPH TAPGAP
  switch [lindex $d 0] {
    mos { lassign $d - - type wf l st gt
          return [expr {$TAPH + $TAPGAP + $wf + [g2pc $type] + 0.165 + ([llength [gnets $gt]] - 1) * 1.1 + 0.7}] }
    res { return 3.0 }
    mim { return [expr {[lindex $d 3] + 3.0}] }
    gap { return 0 }
  }
}

# channel of each row's exits: up = the first channel at or above, down = below
set nrow [llength $ROWS]
for {set r 0} {$r < $nrow} {incr r} {
  set up($r) -1; set dn($r) -1
  for {set i $r} {$i < $nrow} {incr i} { if {[lindex $ROWS $i 2]} { set up($r) $i; break } }
  for {set i [expr {$r - 1}]} {$i >= 0} {incr i -1} { if {[lindex $ROWS $i 2]} { set dn($r) $i; break } }
}
# nets of each channel, in order of first use
proc usech {c net} { global CH; if {![info exists CH($c)]} { set CH($c) {} }; if {$net ni $CH($c)} { lappend CH($c) $net } }
for {set r 0} {$r < $nrow} {incr r} {
  foreach d [lindex $ROWS $r 3] {
    switch [lindex $d 0] {
      mos { foreach e [lindex $d 7] { usech [expr {[lindex $e 1] eq "up" ? $up($r) : $dn($r)}] [lindex $e 0] } }
      res { lassign $d - - - nl dl nr dr
            usech [expr {$dl eq "up" ? $up($r) : $dn($r)}] $nl
            usech [expr {$dr eq "up" ? $up($r) : $dn($r)}] $nr }
      mim { usech $up($r) [lindex $d 4]; usech $up($r) [lindex $d 5] }
    }
  }
}
# y of every row and channel
set y 0.0
set XMIN 0.0 ; set XMAX 0.0
for {set r 0} {$r < $nrow} {incr r} {
  lassign [lindex $ROWS $r] kind rail ch devs
  set tot [expr {$GAP * ([llength $devs] - 1)}] ; set h 0
  foreach d $devs { set tot [expr {$tot + [width $d]}]; set h [expr {max($h, [height $d])}] }
  if {$kind eq "res" && $rail ne "-"} { set h [expr {$h + $TAPH + $TAPGAP}] }
  set RY($r) $y ; set RX($r) [expr {-$tot / 2.0}]
  set XMIN [expr {min($XMIN, -$tot / 2.0)}] ; set XMAX [expr {max($XMAX, $tot / 2.0)}]
  set y [expr {$y + $h}]
  if {$ch} {
    set CY($r) $y
    set k 0
    foreach net $CH($r) { set TY($r,$net) [expr {$y + 0.9 + $k * $TRK}]; incr k }
    set y [expr {$y + 0.6 + $k * $TRK + 0.3}]
  }
}
set YTOP $y

# ------------------------------------------------------------- drawing ---
load opamp
proc span {c net x} {
  global SPAN
  if {![info exists SPAN($c,$net)]} { set SPAN($c,$net) [list $x $x] }
  lassign $SPAN($c,$net) a b
  set SPAN($c,$net) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}
# a metal3 drop from a device track at (x, y) to channel c
proc drop {net x y c} {
  global TY
  if {$c < 0} { error "no channel for $net" }
  v23 $x $y ; v23 $x $TY($c,$net) ; m3v $net $x $y $TY($c,$net) ; span $c $net $x
}
# which strip or gate of a net an exit leaves from: first, mid or last,
# with an optional offset along the track, {first -1.2}
proc pick {xs p y} {
  lassign $p p off
  switch $p { first { set x [lindex $xs 0] } last { set x [lindex $xs end] }
              mid { set x [lindex $xs [expr {[llength $xs] / 2}]] } }
  if {$off ne ""} { rect m2 $x [expr {$y - 0.25}] [expr {$x + $off}] [expr {$y + 0.25}]; set x [expr {$x + $off}] }
  return $x
}

proc draw_mos {r d x0 yb} {
  global up dn RAIL TAPTOP
  lassign $d - name type wf l st gt exits
  set nf [llength $gt] ; set p [expr {$l + 0.29}]
  set cx [expr {$x0 + ($nf * $p + 0.29) / 2.0}]
  # with no bottom contact the kit centres the bounding box, not the diffusion
  set shift [expr {([g2pc $type] + 0.035) / 2.0}]
  devcell $name $type [list w $wf l $l nf $nf guard 0 topc 1 botc 0] $cx [expr {$yb + $wf / 2.0 + $shift}]
  set gy [expr {$yb + $wf + [g2pc $type]}]
  # strips: the rail into the tap strip, every other net on a track
  set snets {}
  for {set j 0} {$j <= $nf} {incr j} {
    set n [lindex $st $j] ; set xs($j) [expr {$cx + ($j - $nf / 2.0) * $p}]
    if {$n eq $RAIL($r)} {
      rect m1 [expr {$xs($j) - 0.115}] [expr {$TAPTOP($r) - 0.1}] [expr {$xs($j) + 0.115}] [expr {$yb + 0.2}]
    } elseif {$n ni $snets} { lappend snets $n }
  }
  set k 0
  foreach n $snets {
    incr k
    set ty($n) [expr {$yb + $wf * $k / ([llength $snets] + 1.0)}]
    set sx($n) {}
    for {set j 0} {$j <= $nf} {incr j} {
      if {[lindex $st $j] eq $n} { lappend sx($n) $xs($j); v12 $xs($j) $ty($n) }
    }
    rect m2 [expr {[lindex $sx($n) 0] - 0.25}] [expr {$ty($n) - 0.25}] [expr {[lindex $sx($n) end] + 0.25}] [expr {$ty($n) + 0.25}]
  }
  # gates: one track per net above the contacts; a dummy joins its outer strip
  set k 0
  foreach n [gnets $gt] {
    set gty($n) [expr {$gy + 0.1 + $k * 1.1}] ; set gx($n) {}
    for {set i 0} {$i < $nf} {incr i} {
      if {[lindex $gt $i] ne $n} continue
      set xf [expr {$cx + ($i + 0.5 - $nf / 2.0) * $p}] ; lappend gx($n) $xf
      rect m1 [expr {$xf - 0.19}] [expr {$gy - 0.115}] [expr {$xf + 0.19}] $gty($n)
      v12 $xf $gty($n)
    }
    rect m2 [expr {[lindex $gx($n) 0] - 0.3}] [expr {$gty($n) - 0.25}] [expr {[lindex $gx($n) end] + 0.3}] [expr {$gty($n) + 0.25}]
    incr k
  }
  for {set i 0} {$i < $nf} {incr i} {
    if {[lindex $gt $i] ne "*"} continue
    set xf [expr {$cx + ($i + 0.5 - $nf / 2.0) * $p}]
    set xo [expr {$i == 0 ? $xs(0) : $xs($nf)}]
    rect m1 [expr {$xo + ($i == 0 ? -0.115 : 0.115)}] [expr {$yb + $wf - 0.3}] $xf [expr {$gy + 0.115}]
  }
  foreach e $exits {
    lassign $e n dir pk where
    set c [expr {$dir eq "up" ? $up($r) : $dn($r)}]
    if {$n in $snets && $where ne "g"} { drop $n [pick $sx($n) $pk $ty($n)] $ty($n) $c } \
    else { drop $n [pick $gx($n) $pk $gty($n)] $gty($n) $c }
  }
}

proc draw_res {r d x0 yc} {
  global up dn
  lassign $d - name l nl dl nr dr
  set len [expr {$l + 4.16}] ; set cx [expr {$x0 + $len / 2.0}]
  devcell $name sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $l guard 0] $cx $yc 90
  set t [expr {($l - 0.16) / 2.0 + 1.985 - 0.5}]
  foreach {n dir s} [list $nl $dl -1 $nr $dr 1] {
    set x [expr {$cx + $s * $t}]
    v12 $x $yc
    drop $n $x $yc [expr {$dir eq "up" ? $up($r) : $dn($r)}]
  }
}

proc draw_mim {r d x0 y0} {
  global up
  lassign $d - name w l top bot
  # the kit centres the plate with its contact strip, which is on the right
  set cx [expr {$x0 + $w / 2.0 + 0.93}] ; set cy [expr {$y0 + 0.3 + $l / 2.0}]
  devcell $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $cx $cy
  set xt [expr {$cx - 0.73 - $w / 4.0}] ; set xb [expr {$cx + $w / 2.0 + 0.45}]
  set yv [expr {$cy + $l / 2.0 + 1.9}]
  rect m4 [expr {$xt - 0.3}] $cy [expr {$xt + 0.3}] $yv
  v34 $xt $yv
  drop $top $xt $yv $up($r)
  drop $bot $xb [expr {$cy + $l / 2.0 - 0.5}] $up($r)
}

# rows, left to right, with a tap strip under every row of transistors
for {set r 0} {$r < $nrow} {incr r} {
  lassign [lindex $ROWS $r] kind rail ch devs
  set RAIL($r) $rail
  set ybase $RY($r)
  if {$rail ne "-"} {
    set TAPTOP($r) [expr {$RY($r) + $TAPH}]
    set ybase [expr {$RY($r) + $TAPH + $TAPGAP}]
  }
  set x $RX($r)
  foreach d $devs {
    switch $kind {
      mos { if {[lindex $d 0] eq "mos"} { draw_mos $r $d $x $ybase } }
      res { if {[lindex $d 0] eq "res"} { draw_res $r $d $x [expr {$ybase + 1.5}] } }
      mim { draw_mim $r $d $x $ybase }
    }
    set x [expr {$x + [width $d] + $GAP}]
  }
  set RX2($r) [expr {$x - $GAP}]
}

# ------------------------------------------------------ taps and risers ---
proc tap {rail x1 x2 y} {
  global TAPH
  set d [expr {$rail eq "vdd" ? "nsubdiff" : "psubdiff"}]
  set y2 [expr {$y + $TAPH}]
  rect $d $x1 $y $x2 $y2
  rect ${d}cont [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y2 - 0.165}]
  rect li [expr {$x1 + 0.12}] [expr {$y + 0.085}] [expr {$x2 - 0.12}] [expr {$y2 - 0.085}]
  rect mcon [expr {$x1 + 0.2}] [expr {$y + 0.165}] [expr {$x2 - 0.2}] [expr {$y2 - 0.165}]
  rect m1 [expr {$x1 + 0.12}] [expr {$y + 0.05}] [expr {$x2 - 0.12}] [expr {$y2 - 0.05}]
}
set nl 1 ; set nr 1
set XR(vss) [expr {$XMIN - 1.5}] ; set XR(vdd) [expr {$XMAX + 1.5}]
foreach rail {vss vdd} {
  set ys {}
  for {set r 0} {$r < $nrow} {incr r} {
    if {$RAIL($r) ne $rail} continue
    set yc [expr {$RY($r) + $TAPH / 2.0}] ; lappend ys $yc
    tap $rail [expr {$RX($r) - 0.3}] [expr {$RX2($r) + 0.3}] $RY($r)
    rect m1 $XR($rail) [expr {$yc - 0.2}] [expr {$rail eq "vss" ? $RX($r) : $RX2($r)}] [expr {$yc + 0.2}]
    v12 $XR($rail) $yc ; v23 $XR($rail) $yc
  }
  m3v $rail $XR($rail) [lindex [lsort -real $ys] 0] [expr {[lindex [lsort -real $ys] end] + 1.0}]
  set LAB($rail) [list m3 $XR($rail) [expr {[lindex [lsort -real $ys] end] + 0.7}]]
}
# nets in more than one channel get a riser on the side where they are used
foreach key [lsort [array names SPAN]] {
  lassign [split $key ,] c net ; lappend CHS($net) $c
  lassign $SPAN($key) a b ; lappend MEAN($net) [expr {($a + $b) / 2.0}]
}
foreach net [lsort [array names CHS]] {
  if {[llength $CHS($net)] < 2} continue
  set m 0 ; foreach v $MEAN($net) { set m [expr {$m + $v}] }
  if {$m < 0} { set XR($net) [expr {$XMIN - 1.5 - $nl * $RISE}]; incr nl } \
  else        { set XR($net) [expr {$XMAX + 1.5 + $nr * $RISE}]; incr nr }
  set ys {}
  foreach c $CHS($net) { lappend ys $TY($c,$net); v23 $XR($net) $TY($c,$net); span $c $net $XR($net) }
  set ys [lsort -real $ys]
  m3v $net $XR($net) [lindex $ys 0] [expr {[lindex $ys end] + 1.0}]
  set LAB($net) [list m3 $XR($net) [expr {[lindex $ys end] + 0.7}]]
}
# channel tracks, long enough for a label at the left end
foreach key [array names SPAN] {
  lassign [split $key ,] c net ; lassign $SPAN($key) a b
  rect m2 [expr {$a - 1.0}] [expr {$TY($c,$net) - 0.3}] [expr {$b + 0.3}] [expr {$TY($c,$net) + 0.3}]
  if {![info exists LAB($net)]} { set LAB($net) [list m2 [expr {$a - 0.7}] $TY($c,$net)] }
}
# one n-well over the p-channel rows
set yw {} ; set xw1 {} ; set xw2 {}
for {set r 0} {$r < $nrow} {incr r} {
  if {$RAIL($r) eq "vdd"} { lappend yw $RY($r); lappend xw1 $RX($r); lappend xw2 $RX2($r) }
}
rect nwell [expr {[tcl::mathfunc::min {*}$xw1] - 1.2}] [expr {[tcl::mathfunc::min {*}$yw] - 0.4}] \
           [expr {[tcl::mathfunc::max {*}$xw2] + 1.2}] $YTOP

# ---------------------------------------------------------------- ports ---
foreach net {inp inn outp outn sensep sensen vcm ib vdd vss} {
  lassign $LAB($net) lay x y
  box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
  label $net c $lay
  port make
}

# ---------------------------------------------------------------- check ---
# two metal3 wires of different nets closer than the spacing rule
set bad 0
for {set i 0} {$i < [llength $M3]} {incr i} {
  lassign [lindex $M3 $i] na xa ya1 ya2
  for {set j [expr {$i + 1}]} {$j < [llength $M3]} {incr j} {
    lassign [lindex $M3 $j] nb xb yb1 yb2
    if {$na ne $nb && abs($xa - $xb) < 0.85 && $ya1 < $yb2 + 0.6 && $yb1 < $ya2 + 0.6} {
      puts "CLASH $na at x=$xa ($ya1..$ya2) and $nb at x=$xb ($yb1..$yb2)" ; incr bad
    }
  }
}
select top cell
set b [box values] ; set s [magic::i2u 1]
puts [format "opamp: %.1f x %.1f um, %d metal3 clashes" [expr {([lindex $b 2] - [lindex $b 0]) * $s}] \
                                                        [expr {([lindex $b 3] - [lindex $b 1]) * $s}] $bad]
file mkdir build/layout
gds write build/layout/opamp.gds
quit -noprompt
