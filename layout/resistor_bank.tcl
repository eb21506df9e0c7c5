# ============================================================================
# resistor_bank.tcl             Layout of the loop resistor bank
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/resistor_bank.tcl
#
# A bank on another unit sets CELL and any of the sizes below first, then
# sources this script.

if {![info exists CELL]} { set CELL resistor_bank }
source layout/paint.tcl

# ---------------------------------------------------------------- sizes ---
# As in spice/resistor_bank.sp; a gate is {w l nf}, w the total width.
foreach {name value} {
  UNIT_W    1.41
  UNIT_L    16.29
  GATE_N0   {120  0.15  12}
  GATE_P0   {20   0.35  2}
  GATE_N1   {90   0.15  10}
  GATE_P1   {105  0.35  10}
  GATE_N2   {108  0.15  12}
  GATE_P2   {126  0.35  12}
} { if {![info exists $name]} { set $name $value } }

# --------------------------------------------------------- drawing rules ---
set RES_SPACE   0.48      ;# between unit bodies, as in the kit's own arrays
set RES_TRIM    0.08      ;# the kit draws each end of the body this much short
set RES_RIM     0.2       ;# resistor implant beyond the body
set POLY_END    2.16      ;# body end to end of the contact head
set HEAD_IN     0.025     ;# metal1 head, from the end of the drawn body
set HEAD_OUT    2.13
set STRAP_H     0.4       ;# unit-to-unit strap on metal1
set TIE_W       0.4       ;# dummy tie over its own body
set GATE_GAP    1.2       ;# resistor implant to the gate block
set DIFF_EDGE   0.145     ;# diffusion edge to the centre of the outer strip
set DIFF_TAP    0.4       ;# diffusion to the side tap of its row
set SIDE_TAP    0.57      ;# side tap width, one contact across
set DIFF_GAP_N  1.5       ;# between NMOS, a side tap and the next gate riser
set DIFF_GAP_P  1.4       ;# between PMOS, a side tap
set GATE_RISER  0.3       ;# gate riser centre to the diffusion edge
set RISER_HALF  0.115     ;# gate riser, metal1 0.23 wide
set RISER_STEP  1.2       ;# between metal3 risers of the summing nets
set VIA1_HALF   0.19      ;# via pads of layout/paint.tcl
set VIA2_HALF   0.25
set PAD_IN      0.16      ;# NMOS gate contact metal1 beyond the diffusion
set PAD_OUT     0.39
set PPAD_IN     0.205     ;# the same on a PMOS
set PPAD_OUT    0.435
set POLY_OUT    0.44      ;# gate poly beyond the diffusion
set PMOS_RAISE  0.18      ;# PMOS diffusion centre above its cell origin
set TRACK       0.6       ;# gate channel pitch
set TRACK_HALF  0.15      ;# gate track, metal2 0.3 wide
set CHANNEL     0.9       ;# NMOS diffusion to the first gate track
set NEAR        0.4       ;# head tracks, from the inner end of the heads
set FAR         1.6
set COMB        1.2       ;# inner combs beyond the head tracks
set TAPH        0.5
set TAP_GAP     0.6       ;# tap strip to resistor implant or gate poly
set WELL_RIM    0.6       ;# n-well below the PMOS row
set TAP_RIM     0.2       ;# n-well beyond the vdd taps

# The kit's contacted finger pitch at the two gate lengths used here.
array set FINGER_PITCH {0.15 0.48 0.35 0.64}

proc grid {v} { return [expr {round($v * 200) / 200.0}] }

# ---------------------------------------------------------- topology ---
# Units from the a end to the virtual ground, each {name top bottom}. A
# part's units stand side by side, so every strap joins two neighbours.
set ROW {
  xdl   vss  vss
  xf0   a    f1
  xf1   n2   f1
  xf2   n2   f1
  xb2   n2   n1
  xb1a  n0   n1
  xb1b  n0   n1
  xb0a  n0   vg
  xb0b  n0   vg
  xb0c  n0   vg
  xb0d  n0   vg
  xdr   vss  vss
}

# Each bit's gate pair, {drain source}; the outer strips are the source.
array set SWITCH {0 {n0 vg} 1 {n1 n0} 2 {n2 n1}}

# ------------------------------------------------------------- units ---
load $CELL
set UNIT_PITCH [expr {$UNIT_W + $RES_SPACE}]
set HALF       [expr {$UNIT_L / 2.0 - $RES_TRIM}]
set YIN        [expr {$HALF + $HEAD_IN}]
set YOUT       [expr {$HALF + $HEAD_OUT}]
set RES_TYPE   sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $UNIT_W]]

set units {}
set i 0
foreach {name top bottom} $ROW {
  set x [grid [expr {$i * $UNIT_PITCH}]]
  devcell $name $RES_TYPE [list w $UNIT_W l $UNIT_L guard 0] $x 0
  set UX($name) $x
  lappend units [list $x $top $bottom]
  incr i
}
set XLEFT  [expr {-$UNIT_W / 2.0 - $RES_RIM}]
set XUNITS [expr {[lindex $units end 0] + $UNIT_W / 2.0 + $RES_RIM}]

# straps between neighbours of one net
foreach this [lrange $units 0 end-1] next [lrange $units 1 end] {
  lassign $this x1 top1 bottom1
  lassign $next x2 top2 bottom2
  if {$top1 eq $top2 && $top1 ne "vss"}       { rect m1 $x1 [expr {$YOUT - $STRAP_H}] $x2 $YOUT }
  if {$bottom1 eq $bottom2 && $bottom1 ne "vss"} { rect m1 $x1 [expr {-$YOUT}] $x2 [expr {$STRAP_H - $YOUT}] }
}

# ------------------------------------------------------------- gates ---
# One gate of the pair at diffusion corner (x, y): an NMOS hangs below y,
# a PMOS stands on it. Returns its diffusion width and its strips.
proc gate {name type size drain source x y} {
  global FINGER_PITCH DIFF_EDGE PMOS_RAISE
  lassign $size w l nf
  # a finger on 10 nm, so that half of it stays on the grid
  set finger [expr {round(100.0 * $w / $nf) / 100.0}]
  set pitch $FINGER_PITCH($l)
  set width [expr {$nf * $pitch + 2 * $DIFF_EDGE}]
  if {[string match *nfet* $type]} {
    set cy [expr {$y - $finger / 2.0}]
    set contacts {}
  } else {
    set cy [expr {$y + $finger / 2.0 - $PMOS_RAISE}]
    set contacts {topc 0 botc 1}
  }
  devcell $name $type [dict merge [list w $finger l $l nf $nf guard 0] $contacts] [grid [expr {$x + $width / 2.0}]] [grid $cy]
  set strips {}
  for {set j 0} {$j <= $nf} {incr j} {
    lappend strips [list [grid [expr {$x + $DIFF_EDGE + $j * $pitch}]] [expr {$j % 2 ? $drain : $source}]]
  }
  return [list $width $finger $strips]
}

set XGATES [expr {$XUNITS + $GATE_GAP}]
set NTOP   0.0
for {set k 0} {$k < 6} {incr k} { set TRACKY($k) [expr {$NTOP + $CHANNEL + $k * $TRACK}] }
set PBOTTOM [expr {$TRACKY(5) + $PPAD_OUT}]   ;# the last track runs under the PMOS contact bars

# NMOS row, diffusion tops aligned below the gate channel
set x [expr {$XGATES + 2 * $GATE_RISER}]
set NBOTTOM $NTOP
for {set k 0} {$k < 3} {incr k} {
  lassign $SWITCH($k) drain source
  lassign [gate xn$k sky130_fd_pr__nfet_01v8_lvt [set GATE_N$k] $drain $source $x $NTOP] width finger strips
  set NMOS($k) [list $x $width [expr {$NTOP - $finger}] $strips]
  set NBOTTOM [expr {min($NBOTTOM, $NTOP - $finger)}]
  lappend NTAPS [expr {$x + $width + $DIFF_TAP}]
  set x [expr {$x + $width + $DIFF_GAP_N}]
}
set NRIGHT [expr {[lindex $NTAPS end] + $SIDE_TAP}]

# PMOS row, diffusion bottoms aligned above the gate channel
set x [expr {$XGATES + 2 * $GATE_RISER}]
set PTOP $PBOTTOM
for {set k 0} {$k < 3} {incr k} {
  lassign $SWITCH($k) drain source
  lassign [gate xp$k sky130_fd_pr__pfet_01v8_lvt [set GATE_P$k] $drain $source $x $PBOTTOM] width finger strips
  set PMOS($k) [list $x $width $strips]
  set PTOP [expr {max($PTOP, $PBOTTOM + $finger)}]
  lappend PTAPS [expr {$x + $width + $DIFF_TAP}]
  set x [expr {$x + $width + $DIFF_GAP_P}]
}
set PRIGHT [expr {[lindex $PTAPS end] + $SIDE_TAP}]
set XRIGHT [expr {max($NRIGHT, $PRIGHT) + 2 * $GATE_RISER}]

# ------------------------------------------------------- gate lines ---
# The NMOS contacts alternate between both ends of the fingers, so a riser
# beside each NMOS joins its two contact bars. Every gate line leaves on
# its own metal2 track of the channel, labelled at the right edge.
proc gateline {net left ybar track} {
  global GATE_RISER RISER_HALF VIA1_HALF TRACK TRACK_HALF XRIGHT
  set xr [expr {$left - $GATE_RISER}]
  rect m1 [expr {$xr - $RISER_HALF}] [expr {min($ybar, $track)}] [expr {$xr + $RISER_HALF}] [expr {max($ybar, $track)}]
  via12 $xr $track
  rect m2 [expr {$xr - $VIA1_HALF}] [expr {$track - $TRACK_HALF}] $XRIGHT [expr {$track + $TRACK_HALF}]
  pin $net m2 [expr {$XRIGHT - $TRACK / 2.0}] $track
}
proc bar {left right y1 y2} {
  global GATE_RISER RISER_HALF DIFF_EDGE
  rect m1 [expr {$left - $GATE_RISER - $RISER_HALF}] $y1 [expr {$right - $DIFF_EDGE + $RISER_HALF}] $y2
}

for {set k 0} {$k < 3} {incr k} {
  lassign $NMOS($k) left width bottom
  set right [expr {$left + $width}]
  bar $left $right [expr {$NTOP + $PAD_IN}] [expr {$NTOP + $PAD_OUT}]
  bar $left $right [expr {$bottom - $PAD_OUT}] [expr {$bottom - $PAD_IN}]
  gateline byp$k $left [expr {$bottom - $PAD_OUT}] $TRACKY($k)

  lassign $PMOS($k) left width
  set right [expr {$left + $width}]
  bar $left $right [expr {$PBOTTOM - $PPAD_OUT}] [expr {$PBOTTOM - $PPAD_IN}]
  gateline byp${k}n $left [expr {$PBOTTOM - $PPAD_IN}] $TRACKY([expr {$k + 3}])
}

# ------------------------------------------------------ summing nets ---
# Each net runs on metal2 at one height in each gate row, as tall as a
# via2 pad so that no pads leave a notch between them. The NMOS row
# takes vg and n1 straight from the lower heads, the PMOS row n0 and n2
# from the upper heads. A metal3 riser joins the two rows of a net.
set LEVEL(n,vg) [expr {-($YIN + $FAR)}]
set LEVEL(n,n1) [expr {-($YIN + $NEAR)}]
set LEVEL(n,n0) [expr {$LEVEL(n,n1) + $COMB}]
set LEVEL(n,n2) $LEVEL(n,n0)
set LEVEL(p,n2) [expr {$YIN + $NEAR}]
set LEVEL(p,n0) [expr {$YIN + $FAR}]
set LEVEL(p,vg) [expr {$LEVEL(p,n0) + $COMB}]
set LEVEL(p,n1) $LEVEL(p,vg)

proc reach {row net x} {
  global SPAN
  if {![info exists SPAN($row,$net)]} { set SPAN($row,$net) [list $x $x] }
  lassign $SPAN($row,$net) a b
  set SPAN($row,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

for {set k 0} {$k < 3} {incr k} {
  foreach strip [lindex $NMOS($k) 3] { lassign $strip xs net; via12 $xs $LEVEL(n,$net); reach n $net $xs }
  foreach strip [lindex $PMOS($k) 2] { lassign $strip xs net; via12 $xs $LEVEL(p,$net); reach p $net $xs }
}

# heads that the tracks start from
foreach {row net unit} {n vg xb0d  n n1 xb1b  p n0 xb0d  p n2 xb2} {
  via12 $UX($unit) $LEVEL($row,$net)
  reach $row $net $UX($unit)
}

# risers, each where both rows of its net overlap
lassign $PMOS(0) left width
set RISER(vg) [grid [expr {$left + $width / 2.0}]]
set RISER(n0) [grid [expr {$RISER(vg) + $RISER_STEP}]]
lassign $PMOS(1) left width
set RISER(n1) [grid [expr {$left + $width / 2.0}]]
lassign [lindex $NMOS(2) 3 1] first
lassign [lindex $NMOS(2) 3 end-1] last
lassign [lindex $PMOS(2) 2 end-1] plast
set RISER(n2) [grid [expr {($first + min($last, $plast)) / 2.0}]]
foreach net {vg n0 n1 n2} {
  set x $RISER($net)
  via23 $x $LEVEL(n,$net) ; via23 $x $LEVEL(p,$net)
  rect m3 [expr {$x - $TRACK_HALF}] $LEVEL(n,$net) [expr {$x + $TRACK_HALF}] $LEVEL(p,$net)
  reach n $net $x ; reach p $net $x
}

foreach key [array names SPAN] {
  lassign [split $key ,] row net
  lassign $SPAN($key) a b
  set y $LEVEL($row,$net)
  rect m2 [expr {$a - $VIA2_HALF}] [expr {$y - $VIA2_HALF}] [expr {$b + $VIA2_HALF}] [expr {$y + $VIA2_HALF}]
}

# ----------------------------------------------------------------- taps ---
# The substrate tap runs under the units and the NMOS row; both dummies
# are tied to it down their own bodies. Long fingers (the damping bank's)
# reach past the latch-up distance of an end strip, so a tap of diffusion
# and local interconnect rises beside every gate from the strip of its row.
proc sidetap {rail x y1 y2} {
  global SIDE_TAP
  set diff [expr {$rail eq "vdd" ? "nsubdiff" : "psubdiff"}]
  set x2 [expr {$x + $SIDE_TAP}]
  rect $diff $x $y1 $x2 $y2
  rect ${diff}cont [expr {$x + 0.2}] [expr {$y1 + 0.165}] [expr {$x2 - 0.2}] [expr {$y2 - 0.165}]
  rect li [expr {$x + 0.12}] [expr {$y1 + 0.085}] [expr {$x2 - 0.12}] [expr {$y2 - 0.085}]
}

set TAPTOP [expr {min(-$HALF - $POLY_END - $RES_RIM, $NBOTTOM - $POLY_OUT) - $TAP_GAP}]
tap vss $XLEFT $NRIGHT [expr {$TAPTOP - $TAPH}] $TAPH
foreach x $NTAPS { sidetap vss $x [expr {$TAPTOP - $TAPH}] $NTOP }
foreach name {xdl xdr} {
  rect m1 [expr {$UX($name) - $TIE_W / 2.0}] [expr {$TAPTOP - $TAPH / 2.0}] [expr {$UX($name) + $TIE_W / 2.0}] $YOUT
}

set TAPBOTTOM [expr {$PTOP + $TAP_GAP}]
tap vdd [expr {$XGATES + $GATE_RISER}] $PRIGHT $TAPBOTTOM $TAPH
foreach x $PTAPS { sidetap vdd $x $PBOTTOM [expr {$TAPBOTTOM + $TAPH}] }
rect nwell $XGATES [expr {$PBOTTOM - $WELL_RIM}] [expr {$PRIGHT + $TAP_RIM}] [expr {$TAPBOTTOM + $TAPH + $TAP_RIM}]

# ---------------------------------------------------------------- ports ---
pin a   m1 $UX(xf0) [expr {$YOUT - $STRAP_H / 2.0}]
pin vg  m1 $UX(xb0a) [expr {$STRAP_H / 2.0 - $YOUT}]
pin vss m1 $UX(xdl) [expr {$TAPTOP - $TAPH / 2.0}]
pin vdd m1 [expr {$PRIGHT - $SIDE_TAP / 2.0}] [expr {$TAPBOTTOM + $TAPH / 2.0}]

finish
