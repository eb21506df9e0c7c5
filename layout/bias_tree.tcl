# ============================================================================
# bias_tree.tcl                 Layout of the bias mirrors and VCM divider
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_tree.tcl

# ---------------------------------------------------------------- sizes ---
# As in spice/bias_tree.sp. Every mirror device is split into four equal
# fingers, so each row can be common-centroid and start and end on its rail.
set NMOS_W   2.0        ;# xn0, xn1: 4 x 2 = 8
set PMOS_W   6.0        ;# xp0, xp1, xp2: 4 x 6 = 24
set MOS_L    2.0
set RES_W    1.41
set RES_L    80.0
set MIM_SIDE 50.0

# --------------------------------------------------------- drawing rules ---
set PITCH     [expr {$MOS_L + 0.29}]   ;# finger pitch of the kit's MOS cell
set TAPH      0.5       ;# tap strip height
set TAPGAP    0.35      ;# diffusion to tap strip
set WIRE      0.3       ;# metal2 wires and in-row tracks
set RAILX     0.8       ;# rail via stack, from the outer edge
set EXT       1.6       ;# metal3 of a bottom plate beyond the kit's cell
set MIMHALF   25.93     ;# half the metal3 plate of a 50 um MIM
set MIMHALFY  25.2
set CAPGAP    3.4       ;# between the two capm edges, room for the vcm riser
set CAPM_OUT  25.73     ;# capm edge on the side away from the contact strip
set TOPM4     25.535    ;# top-plate metal4 edge on that side
set RESPITCH  2.41      ;# divider units, 1.0 um apart
set RESEND    41.0      ;# unit centre to its contact centre
set BRIDGE    3.0       ;# half height of the metal4 joining the top plates
set WELLX     1.2       ;# n-well beyond the PMOS row and its tap
set WELLY     0.4

# ------------------------------------------------------------ floor plan ---
# Both MIMs sit side by side, each with its contact strip outwards, and the
# mirrors and the divider are placed under their metal3 bottom plates. Only
# metal1 and metal2 are used under the plates. vss rises on the left plate,
# vdd on the right one, and vcm leaves through the gap between them.
set CXL     [expr {$EXT + $MIMHALF}]
set CXR     [expr {$CXL + 2 * $CAPM_OUT + $CAPGAP}]
set CY      $MIMHALFY
set XGAP    [expr {($CXL + $CXR) / 2.0}]
set XVSS    $RAILX
set XVDD    [expr {$CXR + $MIMHALF + $EXT - $RAILX}]

set TAPY    1.0                              ;# mirror rows' tap strips
set YMOS    [expr {$TAPY + $TAPH + $TAPGAP}] ;# bottom of both diffusions
set XNMOS   8.0
set XPMOS   40.0
set XIBIAS  5.0                              ;# ibias, ib2 and ib1 drop to the bottom edge
set XIB2    36.5
set XIB1    37.5
set XPD     33.0                             ;# pd rises from the NMOS row to the PMOS gates
set YPIN    0.4
set YBOTTOM 0.1                              ;# lowest end of the pin wires
set YRESTAP 10.5                             ;# substrate strip under the divider
set YRES    12.6                             ;# centre of the bottom dummy unit

# metal2 tracks over each row's diffusion, from its bottom edge
set NTRACK {pd 0.2 ibias 0.8}
set PTRACK {ib1 0.75 ib2 1.5 pd 2.25}

set CELL bias_tree
source layout/paint.tcl

# ---------------------------------------------------------- transistors ---
# strips: the net of each of the nf + 1 diffusion strips; gates: the net of
# each finger, "*" for a dummy tied to the row's rail. tracks: the height of
# each signal net's metal2 track over the diffusion. Leaves the strip x
# positions in XS, the finger centres in XF, the gate line in GY and the
# track heights in TY.
proc mosrow {name type x0 w strips gates rail tracks} {
  global MOS_L PITCH TAPY TAPH YMOS WIRE XS XF GY TY
  set nf [llength $gates]
  set cx [expr {$x0 + ($nf * $PITCH + 0.29) / 2.0}]
  set contact [expr {[string match *pfet* $type] ? 0.32 : 0.275}]

  # The kit centres the device with its top gate contacts, not the diffusion.
  set raise [expr {($contact + 0.035) / 2.0}]
  devcell $name $type [list w $w l $MOS_L nf $nf guard 0 topc 1 botc 0] $cx [expr {$YMOS + $w / 2.0 + $raise}]
  set ygate [expr {$YMOS + $w + $contact}]
  set GY($name) [expr {$ygate + 0.1}]

  # strips
  set taptop [expr {$TAPY + $TAPH}]
  for {set j 0} {$j <= $nf} {incr j} {
    set x [expr {$cx + ($j - $nf / 2.0) * $PITCH}] ; lappend XS($name) $x
    set net [lindex $strips $j]
    if {$net eq $rail} {
      rect m1 [expr {$x - 0.115}] [expr {$taptop - 0.1}] [expr {$x + 0.115}] [expr {$YMOS + 0.2}]
    } else {
      set TY($name,$net) [expr {$YMOS + [dict get $tracks $net]}]
      via12 $x $TY($name,$net)
      lappend span($net) $x
    }
  }
  foreach net [array names span] {
    set y $TY($name,$net)
    rect m2 [lindex $span($net) 0] [expr {$y - $WIRE / 2}] [lindex $span($net) end] [expr {$y + $WIRE / 2}]
  }

  # gates, active fingers on one metal2 line
  set active {}
  for {set i 0} {$i < $nf} {incr i} {
    set x [expr {$cx + ($i + 0.5 - $nf / 2.0) * $PITCH}] ; lappend XF($name) $x
    if {[lindex $gates $i] eq "*"} {
      set outer [expr {$i == 0 ? [lindex $XS($name) 0] - 0.115 : [lindex $XS($name) end] + 0.115}]
      rect m1 $outer [expr {$YMOS + $w - 0.3}] $x [expr {$ygate + 0.115}]
    } else {
      rect m1 [expr {$x - 0.19}] [expr {$ygate - 0.115}] [expr {$x + 0.19}] $GY($name)
      via12 $x $GY($name)
      lappend active $x
    }
  }
  rect m2 [lindex $active 0] [expr {$GY($name) - 0.19}] [lindex $active end] [expr {$GY($name) + 0.19}]
  tap $rail [expr {$x0 - 0.3}] [expr {$x0 + $nf * $PITCH + 0.59}] $TAPY $TAPH
}

# NMOS, AABBBBAA: A = xn0 (ibias diode), B = xn1 (pd)
mosrow xn sky130_fd_pr__nfet_01v8 $XNMOS $NMOS_W \
  {vss vss ibias vss pd vss pd vss ibias vss vss} \
  {* ibias ibias ibias ibias ibias ibias ibias ibias *} vss $NTRACK

# PMOS, 1 1 0 0 2 2 2 2 0 0 1 1: xp0 (pd diode), xp1 (ib1), xp2 (ib2)
mosrow xp sky130_fd_pr__pfet_01v8 $XPMOS $PMOS_W \
  {vdd vdd ib1 vdd pd vdd ib2 vdd ib2 vdd pd vdd ib1 vdd vdd} \
  {* pd pd pd pd pd pd pd pd pd pd pd pd *} vdd $PTRACK

# n-well over the PMOS row and its tap
set xpend [lindex $XS(xp) end]
rect nwell [expr {$XPMOS - $WELLX}] [expr {$TAPY - $WELLY}] [expr {$xpend + $WELLX}] [expr {$GY(xp) + $WELLX}]

# ------------------------------------------------------- mirror wiring ---
proc hwire {x1 x2 y} { global WIRE; rect m2 $x1 [expr {$y - $WIRE / 2}] $x2 [expr {$y + $WIRE / 2}] }
proc vwire {x y1 y2} { global WIRE; rect m2 [expr {$x - $WIRE / 2}] $y1 [expr {$x + $WIRE / 2}] $y2 }

# ibias: drains up to the gate line, then to its pin
vwire [lindex $XS(xn) 2] $TY(xn,ibias) $GY(xn)
hwire $XIBIAS [lindex $XF(xn) 1] $GY(xn)
vwire $XIBIAS $YBOTTOM $GY(xn)

# pd: PMOS drains up to the gate line; the NMOS drain track rises on metal1
vwire [lindex $XS(xp) 4] $TY(xp,pd) $GY(xp)
hwire [lindex $XS(xn) 6] $XPD $TY(xn,pd)
via12 $XPD $TY(xn,pd)
rect m1 [expr {$XPD - 0.19}] $TY(xn,pd) [expr {$XPD + 0.19}] $GY(xp)
via12 $XPD $GY(xp)
hwire $XPD [lindex $XF(xp) 1] $GY(xp)

# ib1 and ib2 step down to the bottom edge, the higher track the farther out
hwire $XIB1 [lindex $XS(xp) 2] $TY(xp,ib1)
vwire $XIB1 $YBOTTOM $TY(xp,ib1)
hwire $XIB2 [lindex $XS(xp) 6] $TY(xp,ib2)
vwire $XIB2 $YBOTTOM $TY(xp,ib2)

# ------------------------------------------------------------- divider ---
# Units from the bottom: dummy, xr1b, xr1a, xr0b, xr0a, dummy, each drawn as
# the same cell in the same orientation, joined in a serpentine whose rail
# and vcm ends are all on the right.
set y $YRES
foreach name {xrd0 xr1b xr1a xr0b xr0a xrd1} {
  set YU($name) $y
  devcell $name sky130_fd_pr__res_high_po_1p41 [list w $RES_W l $RES_L guard 0] $XGAP $y 90
  set y [expr {$y + $RESPITCH}]
}
set xleft  [expr {$XGAP - $RESEND}]
set xright [expr {$XGAP + $RESEND}]
proc strap {x a b} { global YU; rect m1 [expr {$x - 0.3}] $YU($a) [expr {$x + 0.3}] $YU($b) }

strap $xright xrd0 xr1b                      ;# vss
strap $xleft  xr1b xr1a                      ;# r1m
strap $xright xr1a xr0b                      ;# vcm
strap $xleft  xr0b xr0a                      ;# r0m
strap $xright xr0a xrd1                      ;# vdd

# bottom dummy and xr1b to the substrate strip
tap vss [expr {$XVSS - 0.2}] [expr {$xright + 1.5}] $YRESTAP $TAPH
foreach x [list $xleft $xright] {
  rect m1 [expr {$x - 0.3}] [expr {$YRESTAP + 0.2}] [expr {$x + 0.3}] $YU(xrd0)
}

# top dummy and xr0a to vdd
set ytop $YU(xrd1)
via12 $xleft $ytop ; via12 $xright $ytop
hwire $xleft $XVDD $ytop
via23 $XVDD $ytop

# vcm along the gap between xr1a and xr0b, then up between the MIMs
set yvcm [expr {($YU(xr1a) + $YU(xr0b)) / 2.0}]
via12 $xright $yvcm
hwire $XGAP $xright $yvcm
via23 $XGAP $yvcm
rect m3 [expr {$XGAP - 0.25}] $yvcm [expr {$XGAP + 0.25}] $CY
via34 $XGAP $CY

# ---------------------------------------------------------- capacitors ---
# xc1 (bottom vss) on the left, flipped so its strip faces out; xc0 (bottom
# vdd) on the right. The top plates meet over the gap.
devcell xc1 sky130_fd_pr__cap_mim_m3_1 [list w $MIM_SIDE l $MIM_SIDE] $CXL $CY h
devcell xc0 sky130_fd_pr__cap_mim_m3_1 [list w $MIM_SIDE l $MIM_SIDE] $CXR $CY
rect m4 [expr {$CXL + $TOPM4 - 0.5}] [expr {$CY - $BRIDGE}] [expr {$CXR - $TOPM4 + 0.5}] [expr {$CY + $BRIDGE}]

# ---------------------------------------------------------------- rails ---
# Each bottom plate grows outwards into a riser that takes the taps.
set yplate [expr {2 * $MIMHALFY}]
rect m3 0 0 $EXT $yplate
rect m3 [expr {$XVDD - $RAILX}] 0 [expr {$XVDD + $RAILX}] $yplate
set ytap [expr {$TAPY + $TAPH / 2.0}]
rect m1 $XVSS  [expr {$ytap - 0.2}] $XNMOS [expr {$ytap + 0.2}]
rect m1 $xpend [expr {$ytap - 0.2}] $XVDD  [expr {$ytap + 0.2}]
foreach {x y} [list $XVSS $ytap $XVDD $ytap $XVSS [expr {$YRESTAP + $TAPH / 2.0}]] { via12 $x $y ; via23 $x $y }

# ---------------------------------------------------------------- ports ---
pin ibias m2 $XIBIAS $YPIN
pin ib1   m2 $XIB1   $YPIN
pin ib2   m2 $XIB2   $YPIN
pin vcm   m3 $XGAP   [expr {$CY - 1.0}]
pin vdd   m3 $XVDD   $CY
pin vss   m3 $XVSS   $CY

finish
