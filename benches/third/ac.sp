ac: third order, response at all sixteen codes
* ============================================================================
* ac.sp                         Third-order response at every code
* ============================================================================

.include spice/network3.sp
.include spice/filter3.sp
.include benches/fixture.sp

xdut inp inn outp outn ibias tm c0 c1 c2 c3 atb0 atb1 atb2 atb3 vdd 0 filter3
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 vdd 0 vdd surround

* supply and mode
vdd   vdd 0 {vdd}
vtm   tm  0 0

* code pins
vc0   c0 0 0
vc1   c1 0 0
vc2   c2 0 0
vc3   c3 0 0

* differential source
vsp   sp 0 dc {vdd/2} ac 0.5
vsn   sn 0 dc {vdd/2} ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vhi = $&v(vdd)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vc0 dc = ($code % 2) * $vhi
  alter vc1 dc = (floor($code / 2) % 2) * $vhi
  alter vc2 dc = (floor($code / 4) % 2) * $vhi
  alter vc3 dc = floor($code / 8) * $vhi
  ac dec 40 10k 40meg
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata ac_$code h
end
.endc
.end
