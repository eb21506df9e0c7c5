# ============================================================================
# opamp.tcl                     Layout of the two-stage op-amp
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl

# ---------------------------------------------------------------- sizes ---
# As in spice/opamp.sp; w is the total width, split into nf equal fingers.
# The tail is drawn as two halves either side of the lower pair row.
set MOS {
        xbias     24     2      2
        xtaila    120    2      10
        xtailb    120    2      10
        xsinkp    540    2      24
        xsinkn    540    2      24
        xinp      120    3      12
        xinn      120    3      12
        xloadp    192    2      16
        xloadn    192    2      16
        xdrvp     143    0.5    20
        xdrvn     143    0.5    20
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
set RES {
        xzp       2.85   3.5
        xzn       2.85   3.5
        xsensep   1.41   129
        xsensen   1.41   129
        xdeg      1.41   130
}
set MIM {
        xccp      36.5   36.5
        xccn      36.5   36.5
        xcsensep  15.7   15.7
        xcsensen  15.7   15.7
        xcdeg     25     25
}
foreach {name w l nf} $MOS { set SIZE($name) [list $w $l $nf] }
foreach {name w l}    $RES { set SIZE($name) [list $w $l] }
foreach {name w l}    $MIM { set SIZE($name) [list $w $l] }

# --------------------------------------------------------- drawing rules ---
set GAP    1.6        ;# between devices in a row
set TRACK  0.8        ;# channel track pitch
set TRACKW 0.3        ;# channel track width, metal2
set RISER  1.2        ;# riser pitch, metal3 0.5 wide
set TAPH   0.5        ;# tap strip height
set TAPGAP 0.35       ;# diffusion to tap strip

# -------------------------------------------------------------- helpers ---
set CELL opamp
source layout/paint.tcl

# Every metal3 wire is kept with its net for the clash check at the end.
proc metal3 {net x y1 y2} {
  global WIRES
  rect m3 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
  lappend WIRES [list $net $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc size {name i} { global SIZE; return [lindex $SIZE($name) $i] }
proc finger {name} { return [expr {double([size $name 0]) / [size $name 2]}] }
proc polycont {type} { return [expr {[string match *pfet* $type] ? 0.32 : 0.275}] }
proc gatenets {gates} { set nets {}; foreach g $gates { if {$g ne "*" && $g ni $nets} { lappend nets $g } }; return $nets }

# -------------------------------------------------------------- fingers ---
# A transistor lists the net of each diffusion strip (nf + 1) and of each
# gate (nf). A dummy gate and its outer strip are "*" and go to the row's
# rail. The ABBA order ends a row in drains, so the inner strip stays the
# edge finger's drain, and that net gets no diffusion beyond this one strip.
# LVS keeps such a dummy, which has two nets, and the schematic lists it.

proc plain {drain gate source nf} {
  set strips {}; set gates {}
  for {set j 0} {$j <= $nf} {incr j} { lappend strips [expr {$j % 2 ? $drain : $source}] }
  for {set i 0} {$i < $nf} {incr i} { lappend gates $gate }
  return [list $strips $gates]
}

# n fingers in the order ABBA ABBA ... (BAAB ... when flipped), A and B each
# {gate drain}. Pairs of equal fingers share a drain strip and every other
# strip is the common source.
proc interdigitated {n A B source flip} {
  set order {}
  for {set i 0} {$i < $n} {incr i} {
    set a [expr {($i % 4 == 0 || $i % 4 == 3) != $flip}]
    lappend order [expr {$a ? $A : $B}]
  }
  set strips {}
  for {set k 1} {$k <= $n + 1} {incr k} {
    lappend strips [expr {$k % 2 ? [lindex $order [expr {min($k, $n) - 1}] 1] : $source}]
  }
  set strips [concat * $strips *]
  set gates [concat * [lmap o $order { lindex $o 0 }] *]
  return [list $strips $gates]
}

# ----------------------------------------------------------- row entries ---
# Exits {net up|down pick} drop a net from its device track to the channel
# above or below the row. pick is first, mid or last of the strips or gates
# of that net, with an optional offset along the track ({first -1.2}); a
# fourth word g takes the gate when a net is on both.
proc mos {name type drain gate source exits} {
  lassign [plain $drain $gate $source [size $name 2]] strips gates
  return [list mos $name $type [finger $name] [size $name 1] $strips $gates $exits]
}
proc matched {a b} {
  if {[size $a 0] != [size $b 0] || [size $a 1] != [size $b 1] || [size $a 2] != [size $b 2]} { error "$a and $b differ" }
}
# the fingers of two matched transistors over two rows, one row each call
proc pair {name type A B source flip exits} {
  lassign [list [lindex $A 0] [lindex $B 0]] a b
  matched $a $b
  if {[size $a 2] % 2} { error "$a needs an even number of fingers for two rows" }
  lassign [interdigitated [size $a 2] [lrange $A 1 2] [lrange $B 1 2] $source $flip] strips gates
  return [list mos $name $type [finger $a] [size $a 1] $strips $gates $exits]
}
# the fingers of two matched transistors in one row
proc pair1 {name type A B source exits} {
  lassign [list [lindex $A 0] [lindex $B 0]] a b
  matched $a $b
  lassign [interdigitated [expr {2 * [size $a 2]}] [lrange $A 1 2] [lrange $B 1 2] $source 0] strips gates
  return [list mos $name $type [finger $a] [size $a 1] $strips $gates $exits]
}
proc res {name left leftdir right rightdir} { return [list res $name [size $name 0] [size $name 1] $left $leftdir $right $rightdir] }
proc mim {name top bottom} { return [list mim $name [size $name 0] [size $name 1] $top $bottom] }
proc gap {width} { return [list gap $width] }
proc gapof {name} { return [list gap [expr {[size $name 2] * ([size $name 1] + 0.29) + 0.29}]] }

# ------------------------------------------------------------ floor plan ---
# Rows from the bottom, each {kind rail channel entries}; a routing channel
# follows the row when channel is 1. Matched halves sit left and right of
# the centre line, the input pair and the loads in two rows each. The gap
# that ends the top row keeps the lower load row on the centre line.
set N  sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set PL sky130_fd_pr__pfet_01v8_lvt
set ROWS [list \
  [list mim - 1 [list [mim xccp zp outp] [mim xcsensep sensep sense] [mim xcdeg etails etailr] \
                      [mim xcsensen sensen sense] [mim xccn zn outn]]] \
  [list res vss 0 [list [res xsensep sensep down sense down] [res xzp midp up zp down] [gap 1.0]]] \
  [list res -   0 [list [res xzn zn down midn up] [res xsensen sense down sensen down]]] \
  [list res -   1 [list [res xdeg etails up etailr up]]] \
  [list mos vss 1 [list \
      [mos xsinkp  $N  outp   ib    vss    {{outp up mid} {ib up mid}}] \
      [mos xsinkn  $N  outn   ib    vss    {{outn up mid} {ib up mid}}]]] \
  [list mos vss 1 [list \
      [mos xetails $N  etails ib    vss    {{etails down first} {ib up mid}}] \
      [mos xpullp  $N  midp   kick  vss    {{midp up first} {kick up {first -1.2}}}] \
      [mos xerrs   $NL cgate  sense etails {{cgate up last} {sense down first} {etails down last}}] \
      [pair xpair1 $NL {xinp inp midp} {xinn inn midn} tail 0 \
           {{midp up first} {midn up first} {tail up first} {inp up first} {inn up first} {tail down last}}] \
      [mos xerrr   $NL dump   vcm   etailr {{dump up last} {vcm up first} {etailr down first}}] \
      [mos xpulln  $N  midn   kick  vss    {{midn up first} {kick up {first 1.2}}}] \
      [mos xetailr $N  etailr ib    vss    {{etailr down last} {ib up mid}}]]] \
  [list mos vss 1 [list \
      [mos xbias   $N  ib     ib    vss    {{ib up mid} {ib up first g}}] \
      [mos xtaila  $N  tail   ib    vss    {{tail up mid} {ib up first}}] \
      [mos xdetect $NL kick   sense vss    {{kick up first} {sense up {first -1.2}}}] \
      [pair xpair2 $NL {xinp inp midp} {xinn inn midn} tail 1 \
           {{midp down last} {midn down last} {tail down last} {inp down last} {inn down last}}] \
      [gapof xdetect] \
      [mos xtailb  $N  tail   ib    vss    {{tail up mid} {ib up first}}] \
      [gapof xbias]]] \
  [list mos vdd 1 [list \
      [mos xdrvp   $PL outp   midp  vdd    {{outp down mid} {midp up first}}] \
      [pair xload1 $PL {xloadp cgate midp} {xloadn cgate midn} vdd 0 {{midp up first} {midn up first} {cgate up first}}] \
      [mos xdrvn   $PL outn   midn  vdd    {{outn down mid} {midn up last}}]]] \
  [list mos vdd 0 [list \
      [pair1 xdiodes $PL {xcdiode cgate cgate} {xdump dump dump} vdd \
           {{cgate down first} {cgate down first g} {dump down last} {dump down last g}}] \
      [pair xload2 $PL {xloadp cgate midp} {xloadn cgate midn} vdd 1 {{midp down last} {midn down last} {cgate down last}}] \
      [mos xkickup $PL kick   dump  vdd    {{kick down first} {dump down first}}] \
      [list gap [expr {(2 * [size xcdiode 2] + 2) * ([size xcdiode 1] + 0.29) - [size xkickup 2] * ([size xkickup 1] + 0.29) - $GAP}]]]] \
]

# ---------------------------------------------------------- row extents ---
proc width {entry} {
  switch [lindex $entry 0] {
    mos { lassign $entry - - - w l strips gates; return [expr {[llength $gates] * ($l + 0.29) + 0.29}] }
    res { return [expr {[lindex $entry 3] + 4.16}] }
    mim { return [expr {[lindex $entry 2] + 1.86}] }
    gap { return [lindex $entry 1] }
  }
}
proc height {entry} {
  global TAPH TAPGAP
  switch [lindex $entry 0] {
    mos { lassign $entry - - type w l strips gates
          return [expr {2 * $TAPH + $TAPGAP + $w + [polycont $type] + 0.165 + ([llength [gatenets $gates]] - 1) * 1.1 + 1.2}] }
    res { return [expr {max(3.0, [lindex $entry 2] + 1.2)}] }
    mim { return [expr {[lindex $entry 3] + 3.0}] }
    gap { return 0 }
  }
}

# channels that each row drops into
set ROWCOUNT [llength $ROWS]
for {set r 0} {$r < $ROWCOUNT} {incr r} {
  set UP($r) -1; set DOWN($r) -1
  for {set i $r} {$i < $ROWCOUNT} {incr i} { if {[lindex $ROWS $i 2]} { set UP($r) $i; break } }
  for {set i [expr {$r - 1}]} {$i >= 0} {incr i -1} { if {[lindex $ROWS $i 2]} { set DOWN($r) $i; break } }
}
proc target {r dir} { global UP DOWN; return [expr {$dir eq "up" ? $UP($r) : $DOWN($r)}] }

# nets of each channel, in order of first use
proc uses {c net} { global CHANNEL; if {![info exists CHANNEL($c)] || $net ni $CHANNEL($c)} { lappend CHANNEL($c) $net } }
for {set r 0} {$r < $ROWCOUNT} {incr r} {
  foreach entry [lindex $ROWS $r 3] {
    switch [lindex $entry 0] {
      mos { foreach exit [lindex $entry 7] { uses [target $r [lindex $exit 1]] [lindex $exit 0] } }
      res { lassign $entry - - - - left leftdir right rightdir
            uses [target $r $leftdir] $left ; uses [target $r $rightdir] $right }
      mim { uses [target $r up] [lindex $entry 4] ; uses [target $r up] [lindex $entry 5] }
    }
  }
}

# heights of rows and channels
set y 0.0 ; set XMIN 0.0 ; set XMAX 0.0
for {set r 0} {$r < $ROWCOUNT} {incr r} {
  lassign [lindex $ROWS $r] kind rail channel entries
  set total [expr {$GAP * ([llength $entries] - 1)}] ; set h 0
  foreach entry $entries { set total [expr {$total + [width $entry]}]; set h [expr {max($h, [height $entry])}] }
  if {$kind eq "res" && $rail ne "-"} { set h [expr {$h + $TAPH + $TAPGAP}] }
  set ROWY($r) $y ; set ROWH($r) $h ; set ROWX($r) [expr {-$total / 2.0}]
  set XMIN [expr {min($XMIN, -$total / 2.0)}] ; set XMAX [expr {max($XMAX, $total / 2.0)}]
  set y [expr {$y + $h}]
  if {$channel} {
    set k 0
    foreach net $CHANNEL($r) { set TRACKY($r,$net) [expr {$y + 0.9 + $k * $TRACK}]; incr k }
    set y [expr {$y + 0.9 + $k * $TRACK}]
  }
}
set YTOP $y

# --------------------------------------------------------------- wiring ---
load opamp
proc span {c net x} {
  global SPAN
  if {![info exists SPAN($c,$net)]} { set SPAN($c,$net) [list $x $x] }
  lassign $SPAN($c,$net) a b
  set SPAN($c,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
proc drop {net x y c} {
  global TRACKY
  if {$c < 0} { error "$net has no channel to drop into" }
  via23 $x $y ; via23 $x $TRACKY($c,$net) ; metal3 $net $x $y $TRACKY($c,$net) ; span $c $net $x
}
proc pick {xs how y} {
  lassign $how which offset
  switch $which { first { set x [lindex $xs 0] } last { set x [lindex $xs end] }
                  mid { set x [lindex $xs [expr {[llength $xs] / 2}]] } }
  if {$offset ne ""} { rect m2 $x [expr {$y - 0.25}] [expr {$x + $offset}] [expr {$y + 0.25}]; set x [expr {$x + $offset}] }
  return $x
}

# ---------------------------------------------------------- transistors ---
proc draw_mos {r entry x0 ybottom} {
  global RAIL TAPTOP TRACKW
  lassign $entry - name type w l strips gates exits
  set nf [llength $gates] ; set pitch [expr {$l + 0.29}]
  set cx [expr {$x0 + ($nf * $pitch + 0.29) / 2.0}]
  if {$cx > 0.01 && [llength [gatenets $gates]] == 1} { set strips [lreverse $strips] }

  # With no bottom gate contact the kit centres the whole device, not the
  # diffusion, so the cell is raised by half the contact overhang.
  set raise [expr {([polycont $type] + 0.035) / 2.0}]
  devcell $name $type [list w $w l $l nf $nf guard 0 topc 1 botc 0] $cx [expr {$ybottom + $w / 2.0 + $raise}]
  set ygate [expr {$ybottom + $w + [polycont $type]}]

  # strips: the rail down into the tap, other nets on tracks
  set strips [lmap net $strips { expr {$net eq "*" ? $RAIL($r) : $net} }]
  set nets {}
  for {set j 0} {$j <= $nf} {incr j} {
    set net [lindex $strips $j] ; set xs($j) [expr {$cx + ($j - $nf / 2.0) * $pitch}]
    if {$net eq $RAIL($r)} {
      rect m1 [expr {$xs($j) - 0.115}] [expr {$TAPTOP($r) - 0.1}] [expr {$xs($j) + 0.115}] [expr {$ybottom + 0.2}]
    } elseif {$net ni $nets} { lappend nets $net }
  }
  set k 0
  foreach net $nets {
    incr k
    set ty($net) [expr {$ybottom + $w * $k / ([llength $nets] + 1.0)}] ; set sx($net) {}
    for {set j 0} {$j <= $nf} {incr j} {
      if {[lindex $strips $j] eq $net} { lappend sx($net) $xs($j); via12 $xs($j) $ty($net) }
    }
    rect m2 [expr {[lindex $sx($net) 0] - 0.25}] [expr {$ty($net) - $TRACKW / 2.0}] [expr {[lindex $sx($net) end] + 0.25}] [expr {$ty($net) + $TRACKW / 2.0}]
  }

  # gates: one track per net above the contacts
  set k 0
  foreach net [gatenets $gates] {
    set gy($net) [expr {$ygate + 0.1 + $k * 1.1}] ; set gx($net) {}
    for {set i 0} {$i < $nf} {incr i} {
      if {[lindex $gates $i] ne $net} continue
      set xf [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}] ; lappend gx($net) $xf
      rect m1 [expr {$xf - 0.19}] [expr {$ygate - 0.115}] [expr {$xf + 0.19}] $gy($net)
      via12 $xf $gy($net)
    }
    rect m2 [expr {[lindex $gx($net) 0] - 0.3}] [expr {$gy($net) - $TRACKW / 2.0}] [expr {[lindex $gx($net) end] + 0.3}] [expr {$gy($net) + $TRACKW / 2.0}]
    incr k
  }

  # dummies
  for {set i 0} {$i < $nf} {incr i} {
    if {[lindex $gates $i] ne "*"} continue
    set xf [expr {$cx + ($i + 0.5 - $nf / 2.0) * $pitch}]
    set xo [expr {$i == 0 ? $xs(0) - 0.115 : $xs($nf) + 0.115}]
    rect m1 $xo [expr {$ybottom + $w - 0.3}] $xf [expr {$ygate + 0.115}]
  }

  foreach exit $exits {
    lassign $exit net dir how kind
    if {$net in $nets && $kind ne "g"} { drop $net [pick $sx($net) $how $ty($net)] $ty($net) [target $r $dir] } \
    else                               { drop $net [pick $gx($net) $how $gy($net)] $gy($net) [target $r $dir] }
  }
}

# ----------------------------------------------------------- resistors ---
# The kit draws one cell for each of the fixed widths of res_high_po.
proc draw_res {r entry x0 yc} {
  lassign $entry - name w l left leftdir right rightdir
  set cx [expr {$x0 + ($l + 4.16) / 2.0}]
  devcell $name sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]] [list w $w l $l guard 0] $cx $yc 90
  set end [expr {($l - 0.16) / 2.0 + 1.485}]
  foreach {net dir side} [list $left $leftdir -1 $right $rightdir 1] {
    set x [expr {$cx + $side * $end}]
    via12 $x $yc
    drop $net $x $yc [target $r $dir]
  }
}

# ---------------------------------------------------------- capacitors ---
# The kit centres the plate together with its bottom-plate contact strip on
# the right. The right half is flipped so that its strips face outwards.
proc draw_mim {r entry x0 y0} {
  lassign $entry - name w l top bottom
  set cx [expr {$x0 + $w / 2.0 + 0.93}] ; set cy [expr {$y0 + 0.3 + $l / 2.0}]
  set side [expr {$cx > 0.01 ? -1 : 1}]
  devcell $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $cx $cy [expr {$side < 0 ? "h" : 0}]
  set xtop [expr {$cx - $side * (0.73 + $w / 4.0)}] ; set xbottom [expr {$cx + $side * ($w / 2.0 + 0.45)}]
  set yvia [expr {$cy + $l / 2.0 + 1.9}]
  rect m4 [expr {$xtop - 0.3}] $cy [expr {$xtop + 0.3}] $yvia
  via34 $xtop $yvia
  drop $top $xtop $yvia [target $r up]
  drop $bottom $xbottom [expr {$cy + $l / 2.0 - 0.5}] [target $r up]
}

# ----------------------------------------------------------------- rows ---
for {set r 0} {$r < $ROWCOUNT} {incr r} {
  lassign [lindex $ROWS $r] kind rail channel entries
  set RAIL($r) $rail ; set ybottom $ROWY($r)
  if {$rail ne "-"} { set TAPTOP($r) [expr {$ROWY($r) + $TAPH}]; set ybottom [expr {$ROWY($r) + $TAPH + $TAPGAP}] }
  set x $ROWX($r)
  foreach entry $entries {
    switch [lindex $entry 0] {
      mos { draw_mos $r $entry $x $ybottom }
      res { draw_res $r $entry $x [expr {$ybottom + [height $entry] / 2.0}] }
      mim { draw_mim $r $entry $x $ybottom }
    }
    set x [expr {$x + [width $entry] + $GAP}]
    if {[lindex $entry 0] ne "gap"} { set ROWX2($r) [expr {$x - $GAP}] }
  }
}

# ----------------------------------------------------------------- taps ---
# Every transistor row has a strip below and above, so that no finger is
# beyond latch-up reach of a tap; vss and vdd rise at the two sides.
set RISERX(vss) [expr {$XMIN - 1.5}] ; set RISERX(vdd) [expr {$XMAX + 1.5}]
foreach rail {vss vdd} {
  set ys {}
  for {set r 0} {$r < $ROWCOUNT} {incr r} {
    if {$RAIL($r) ne $rail} continue
    set strips $ROWY($r)
    if {[lindex $ROWS $r 0] eq "mos"} { lappend strips [expr {$ROWY($r) + $ROWH($r) - $TAPH - 0.1}] }
    foreach y0 $strips {
      set yc [expr {$y0 + $TAPH / 2.0}] ; lappend ys $yc
      tap $rail [expr {$ROWX($r) - 0.3}] [expr {$ROWX2($r) + 0.3}] $y0 $TAPH
      rect m1 $RISERX($rail) [expr {$yc - 0.2}] [expr {$rail eq "vss" ? $ROWX($r) : $ROWX2($r)}] [expr {$yc + 0.2}]
      via12 $RISERX($rail) $yc ; via23 $RISERX($rail) $yc
    }
  }
  set ys [lsort -real $ys]
  metal3 $rail $RISERX($rail) [lindex $ys 0] [expr {[lindex $ys end] + 1.0}]
  set LABEL($rail) [list m3 $RISERX($rail) [expr {[lindex $ys end] + 0.7}]]
}

# --------------------------------------------------------------- risers ---
# A net in more than one channel rises on the side where it is mostly used.
foreach key [lsort [array names SPAN]] {
  lassign [split $key ,] c net ; lappend USED($net) $c
  lassign $SPAN($key) a b ; lappend MIDDLE($net) [expr {($a + $b) / 2.0}]
}
set left 1 ; set right 1
foreach net [lsort [array names USED]] {
  if {[llength $USED($net)] < 2} continue
  if {[tcl::mathop::+ {*}$MIDDLE($net)] < 0} { set RISERX($net) [expr {$XMIN - 1.5 - $left * $RISER}]; incr left } \
  else                                       { set RISERX($net) [expr {$XMAX + 1.5 + $right * $RISER}]; incr right }
  set ys {}
  foreach c $USED($net) { lappend ys $TRACKY($c,$net); via23 $RISERX($net) $TRACKY($c,$net); span $c $net $RISERX($net) }
  set ys [lsort -real $ys]
  metal3 $net $RISERX($net) [lindex $ys 0] [expr {[lindex $ys end] + 1.0}]
  set LABEL($net) [list m3 $RISERX($net) [expr {[lindex $ys end] + 0.7}]]
}

# ------------------------------------------------------ channel tracks ---
foreach key [array names SPAN] {
  lassign [split $key ,] c net ; lassign $SPAN($key) a b
  rect m2 [expr {$a - 1.0}] [expr {$TRACKY($c,$net) - $TRACKW / 2.0}] [expr {$b + 0.3}] [expr {$TRACKY($c,$net) + $TRACKW / 2.0}]
  if {![info exists LABEL($net)]} { set LABEL($net) [list m2 [expr {$a - 0.7}] $TRACKY($c,$net)] }
}

# ---------------------------------------------------------------- n-well ---
# Each PMOS row gets its own well, which leaves out the channel above it,
# since well area is most of the rail-to-rail capacitance. Taps and wells
# end at a row's last device, short of a closing gap.
for {set r 0} {$r < $ROWCOUNT} {incr r} {
  if {$RAIL($r) ne "vdd"} continue
  rect nwell [expr {$ROWX($r) - 1.2}] [expr {$ROWY($r) - 0.4}] [expr {$ROWX2($r) + 1.2}] [expr {$ROWY($r) + $ROWH($r) + 0.3}]
}

# ---------------------------------------------------------------- ports ---
foreach net {inp inn outp outn sensep sensen vcm ib vdd vss} {
  lassign $LABEL($net) layer x y
  pin $net $layer $x $y
}

# ---------------------------------------------------------------- check ---
# Drops and risers of two nets must keep the metal3 spacing.
set clashes 0
foreach one $WIRES {
  lassign $one net x y1 y2
  foreach other $WIRES {
    lassign $other net2 x2 y3 y4
    if {$net < $net2 && abs($x - $x2) < 0.85 && $y1 < $y4 + 0.6 && $y3 < $y2 + 0.6} {
      puts "clash: $net at x $x ($y1 to $y2), $net2 at x $x2 ($y3 to $y4)" ; incr clashes
    }
  }
}
finish ", $clashes metal3 clashes"
