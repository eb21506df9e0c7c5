# ============================================================================
# test_mux.tcl                  Layout of the analog test bus switches
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/test_mux.tcl

# ---------------------------------------------------------------- sizes ---
# As in spice/test_mux.sp; w of a transistor is split into nf fingers.
set RES_W   1.41
set RES_L   16.2
set NMOS_W  5.0       ;# 6 x 5 = 30 um, fits under one resistor pair
set NMOS_NF 6
set NMOS_L  0.15
set PMOS_W  8.0       ;# 5 x 8 = 40 um, the most fingers under one line
set PMOS_NF 5
set PMOS_L  0.35

# --------------------------------------------------------- drawing rules ---
# The pitches are those that the kit's procedures draw: its array pitch of a
# 1.41 um res_high_po unit, and the finger pitch of each transistor.
set RPITCH   1.89
set LPITCH   [expr {2 * $RPITCH}]
set NPITCH   0.48
set PPITCH   0.64
set RES_HALF 10.18    ;# half the unit's length with its contact heads
set HEAD_MID 9.1      ;# unit centre to the middle of a contact head
set HEAD_H   1.0      ;# half height of the head strap
set HEAD_W   0.655    ;# half width of a head's metal1
set TAPH     0.5
set RISER    0.6      ;# offset of the mid and bus risers from a line's axis
set STRAP    0.25     ;# half width of a metal2 strap and a metal3 riser
set BAR      0.115    ;# half width of a gate line, as the kit's contacts
set EDGE     0.45     ;# end unit to the cell's side
set PRAISE   0.18     ;# PMOS diffusion above the kit cell's centre
set INV_H    2.72     ;# inv_2 rail to rail
set INV_WELL 1.305    ;# inv_2 n-well edge above its ground rail

# Rows from the bottom: vdd tap, PMOS, vss tap, NMOS, vss tap, resistors.
set PMOS_Y   1.2
set WELL_Y   [expr {$PMOS_Y + $PMOS_W + 0.35}]
set MIDTAP_Y [expr {$WELL_Y + 0.45}]
set NMOS_Y   [expr {$MIDTAP_Y + $TAPH + 0.7}]
set TOPTAP_Y [expr {$NMOS_Y + $NMOS_W + 0.75}]
set RES_Y    [expr {$TOPTAP_Y + $TAPH + 0.5}]
set RES_C    [expr {$RES_Y + $RES_HALF}]

# Gate contact rows: the kit puts the PMOS contacts below, and alternates
# the short NMOS contacts below (even fingers) and above (odd fingers).
set PGATE_Y  [expr {$PMOS_Y - 0.32}]
set NGATE_LO [expr {$NMOS_Y - 0.275}]
set NGATE_HI [expr {$NMOS_Y + $NMOS_W + 0.275}]

# Ten unit slots, a dummy at each end and a pair for each line.
set LEFT   [expr {-$RPITCH / 2.0 - $EDGE}]
set RIGHT  [expr {9.5 * $RPITCH + $EDGE}]
set INV_X  [expr {3 * $LPITCH + 1.5 * $RPITCH + 2.25}]

set CELL test_mux
source layout/paint.tcl

# ----------------------------------------------------------------- line ---
# One bus line: two isolation units in parallel, the NMOS and PMOS gates
# under them, the mid node and the bus line rising in metal3. Every line is
# this procedure at its own offset, so the four are drawn alike.
proc line {k in atb} {
  global RES_W RES_L NMOS_W NMOS_NF NMOS_L PMOS_W PMOS_NF PMOS_L RPITCH LPITCH NPITCH PPITCH
  global HEAD_MID HEAD_H HEAD_W RISER STRAP PRAISE PMOS_Y NMOS_Y RES_C
  set xc [expr {($k + 0.25) * $LPITCH + $RPITCH}]

  # isolation pair
  foreach side {a b} dx [list [expr {-$RPITCH / 2.0}] [expr {$RPITCH / 2.0}]] {
    devcell xr$k$side sky130_fd_pr__res_high_po_1p41 [list w $RES_W l $RES_L guard 0] [expr {$xc + $dx}] $RES_C
  }
  set reach [expr {$RPITCH / 2.0 + $HEAD_W}]
  foreach y [list [expr {$RES_C + $HEAD_MID}] [expr {$RES_C - $HEAD_MID}]] {
    rect m1 [expr {$xc - $reach}] [expr {$y - $HEAD_H}] [expr {$xc + $reach}] [expr {$y + $HEAD_H}]
  }
  pin $in m1 $xc [expr {$RES_C + $HEAD_MID}]

  # bus gates
  devcell xn$k sky130_fd_pr__nfet_01v8_lvt [list w $NMOS_W l $NMOS_L nf $NMOS_NF guard 0] \
          $xc [expr {$NMOS_Y + $NMOS_W / 2.0}]
  devcell xp$k sky130_fd_pr__pfet_01v8 [list w $PMOS_W l $PMOS_L nf $PMOS_NF guard 0 topc 0 botc 1] \
          $xc [expr {$PMOS_Y + $PMOS_W / 2.0 - $PRAISE}]

  # drain and source straps, mid node above the bus line
  foreach {nf pitch y0 w} [list $NMOS_NF $NPITCH $NMOS_Y $NMOS_W $PMOS_NF $PPITCH $PMOS_Y $PMOS_W] {
    foreach parity {0 1} row {2 1} {
      set y [expr {$y0 + $w * $row / 3.0}] ; set xs {}
      for {set j $parity} {$j <= $nf} {incr j 2} {
        set x [expr {$xc + ($j - $nf / 2.0) * $pitch}] ; lappend xs $x
        via12 $x $y
      }
      rect m2 [expr {[lindex $xs 0] - $STRAP}] [expr {$y - $STRAP}] [expr {[lindex $xs end] + $STRAP}] [expr {$y + $STRAP}]
      set Y($parity,$nf) $y
    }
  }

  # risers
  set xm [expr {$xc - $RISER}] ; set xb [expr {$xc + $RISER}]
  set ytop [expr {$RES_C - $HEAD_MID}]
  via12 $xm $ytop ; via23 $xm $ytop ; via23 $xm $Y(0,$NMOS_NF) ; via23 $xm $Y(0,$PMOS_NF)
  rect m3 [expr {$xm - $STRAP}] [expr {$Y(0,$PMOS_NF) - $STRAP}] [expr {$xm + $STRAP}] [expr {$ytop + $STRAP}]
  via23 $xb $Y(1,$NMOS_NF) ; via23 $xb $Y(1,$PMOS_NF)
  rect m3 [expr {$xb - $STRAP}] 0 [expr {$xb + $STRAP}] [expr {$Y(1,$NMOS_NF) + $STRAP}]
  pin $atb m3 $xb 0.3
}

foreach k {0 1 2 3} in {inp inn outp outn} atb {atb0 atb1 atb2 atb3} { line $k $in $atb }

# -------------------------------------------------------------- dummies ---
# End units with both heads on vss; LVS drops them as shorted.
foreach slot {0 9} side {-1 1} {
  set x [expr {$slot * $RPITCH}]
  devcell xrd$slot sky130_fd_pr__res_high_po_1p41 [list w $RES_W l $RES_L guard 0] $x $RES_C
  set xo [expr {$x + $side * 1.0}]
  foreach y [list [expr {$RES_C + $HEAD_MID}] [expr {$RES_C - $HEAD_MID}]] {
    rect m1 [expr {$x - $side * $HEAD_W}] [expr {$y - $HEAD_H}] [expr {$xo + $side * 0.15}] [expr {$y + $HEAD_H}]
  }
  rect m1 [expr {$xo - 0.15}] [expr {$TOPTAP_Y + 0.1}] [expr {$xo + 0.15}] [expr {$RES_C + $HEAD_MID}]
}

# ----------------------------------------------------------------- taps ---
tap vdd $LEFT $RIGHT 0 $TAPH
tap vss $LEFT [expr {$INV_X - 0.3}] $MIDTAP_Y $TAPH
tap vss $LEFT $RIGHT $TOPTAP_Y $TAPH

# ------------------------------------------------------------- inverter ---
# The kit's inv_2, upside down, so that its n-well meets the PMOS row's and
# its ground rail runs on into the middle tap.
set INV_Y [expr {$MIDTAP_Y + $TAPH / 2.0}]
box [um $INV_X] [um $INV_Y] [um $INV_X] [um $INV_Y]
getcell sky130_fd_sc_hd__inv_2 v child 0 0
identify xinv
rect m1 [expr {$INV_X - 0.5}] [expr {$INV_Y - 0.2}] [expr {$INV_X + 0.1}] [expr {$INV_Y + 0.2}]

# The well runs to the top of the cell's own, beside it to the PMOS row's.
rect nwell [expr {$LEFT - 0.2}] -0.2 [expr {$RIGHT + 0.2}] [expr {$INV_Y - $INV_WELL}]
rect nwell [expr {$LEFT - 0.2}] -0.2 [expr {$INV_X - 0.3}] $WELL_Y

# Contacts on the cell's A and Y, placed by the cell's own coordinates.
proc inv_pin {x y} {
  global INV_X INV_Y
  set x [expr {$INV_X + $x}] ; set y [expr {$INV_Y - $y}]
  square mcon $x $y 0.085 ; via12 $x $y
  return [list $x $y]
}
lassign [inv_pin 0.27 1.2] AX AY
lassign [inv_pin 0.69 2.0] YX YY

# supply from the bottom tap
set VDD_X [expr {$INV_X + 1.25}]
rect m1 [expr {$VDD_X - 0.15}] [expr {$TAPH / 2.0}] [expr {$VDD_X + 0.15}] [expr {$INV_Y - $INV_H}]

# ---------------------------------------------------------- gate lines ---
set X0 [expr {0.25 * $LPITCH + $RPITCH}]
rect m1 [expr {$X0 - 1.5}] [expr {$PGATE_Y - $BAR}] [expr {$YX + 0.19}] [expr {$PGATE_Y + $BAR}]
via12 $YX $PGATE_Y
rect m2 [expr {$YX - 0.19}] $PGATE_Y [expr {$YX + 0.19}] $YY
foreach y [list $NGATE_LO $NGATE_HI] {
  rect m1 [expr {$X0 - 1.5}] [expr {$y - $BAR}] [expr {$AX + 0.19}] [expr {$y + $BAR}]
  via12 $AX $y
}
rect m2 [expr {$AX - 0.19}] $AY [expr {$AX + 0.19}] $NGATE_HI
set TM_Y [expr {$NMOS_Y + $NMOS_W / 2.0}]
rect m2 $AX [expr {$TM_Y - 0.2}] $RIGHT [expr {$TM_Y + 0.2}]

# ---------------------------------------------------------------- ports ---
pin test_mode m2 [expr {$RIGHT - 0.3}] $TM_Y
pin vdd m1 [expr {$LEFT + 0.5}] [expr {$TAPH / 2.0}]
pin vss m1 [expr {$LEFT + 0.5}] [expr {$MIDTAP_Y + $TAPH / 2.0}]

finish
