# ============================================================================
# damping_bank.tcl              Layout of the damping bank
# ============================================================================
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/damping_bank.tcl
#
# The loop bank's drawing on the damping unit, with its gates 1.414 times
# as wide, as in spice/damping_bank.sp.

set CELL    damping_bank
set UNIT_L  11.17
set GATE_N0 {170  0.15  12}
set GATE_P0 {28   0.35  2}
set GATE_N1 {127  0.15  10}
set GATE_P1 {148  0.35  10}
set GATE_N2 {153  0.15  12}
set GATE_P2 {178  0.35  12}

source layout/resistor_bank.tcl
