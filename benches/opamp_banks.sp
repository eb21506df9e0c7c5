opamp_banks: open-loop gain of the op-amp into the first integrator's banks and MIM
* ============================================================================
* opamp_banks.sp                Open-loop gain into the real banks
* ============================================================================
* Each output drives what the first op-amp drives in the filter (xc1p, xrqp
* and xrintp of spice/network.sp). Every far end sits at VDD/2, the MIM's
* top plate included, as the virtual grounds do. The gate lines are driven
* straight from the rails, as the switch driver holds them at DC.

xdut inp inn outp outn outp outn vcm ib vdd 0 opamp

vdd  vdd 0 {vdd}
vcm  vcm 0 {vdd/2}
vvg  vg  0 {vdd/2}
iib  vdd ib 20u

* integrating MIM, damping bank and loop bank, per side
xcp  vg   outp sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77
xcn  vg   outn sky130_fd_pr__cap_mim_m3_1 w=70.77 l=70.77
xrqp outp vg   byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 damping_bank
xrqn outn vg   byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 damping_bank
xrip outp vg   byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 resistor_bank
xrin outn vg   byp0 byp0n byp1 byp1n byp2 byp2n vdd 0 resistor_bank

* estimated wire load of o1p and o1n
cwp  outp 0 60f
cwn  outn 0 60f

* gate lines, code 000
vb0  byp0  0 {vdd}
vb0n byp0n 0 0
vb1  byp1  0 {vdd}
vb1n byp1n 0 0
vb2  byp2  0 {vdd}
vb2n byp2n 0 0

* DC feedback and AC drive
rfp  outn inp 1g
rfn  outp inn 1g
cfp  inp sp 1
cfn  inn sn 1
vsp  sp 0 dc {vdd/2} ac 0.5
vsn  sn 0 dc {vdd/2} ac -0.5

.control
set num_threads=1
op
set vhi = $&v(vdd)

* A code bit of 1 opens its gates: bypK low, bypKn high.
foreach code 000 100 111
  let n = $code
  let bit0 = n % 10
  let bit1 = floor(n / 10) % 10
  let bit2 = floor(n / 100)
  alter vb0  dc = (1 - bit0) * $vhi
  alter vb0n dc = bit0 * $vhi
  alter vb1  dc = (1 - bit1) * $vhi
  alter vb1n dc = bit1 * $vhi
  alter vb2  dc = (1 - bit2) * $vhi
  alter vb2n dc = bit2 * $vhi

  ac dec 20 1 1g
  let gain = db(v(outp, outn) / v(inp, inn))
  let phase = 180 / pi * cph(v(outp, outn) / v(inp, inn))
  meas ac gain_10hz find gain at=10
  meas ac unity when gain=0
  meas ac phase_unity find phase when gain=0
  let ugf_mhz = unity / 1e6
  let pm_deg = 180 + phase_unity
  echo "gain_{$code}_db = $&gain_10hz"
  echo "ugf_{$code}_mhz = $&ugf_mhz"
  echo "pm_{$code}_deg = $&pm_deg"
end
.endc
.end
