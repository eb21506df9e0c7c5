opamp_ol: open-loop gain of the op-amp alone into a 10 kOhm, 10 pF characterisation load
* ============================================================================
* opamp_ol.sp                   Open-loop gain of the op-amp alone
* ============================================================================
* Each output carries an ideal 10 kOhm and 10 pF to AC ground, a fixed
* characterisation load. benches/opamp_banks.sp loads it with the filter's
* own banks and MIM. A 1 GOhm, 1 F path closes the loop at DC only, so
* the bias settles and the AC sweep sees the open loop from 1 Hz up.

xdut inp inn outp outn outp outn vcm ib vdd 0 opamp

vdd  vdd 0 {vdd}
vcm  vcm 0 {vdd/2}
iib  vdd ib 20u

* characterisation load, per side
cip  outp 0 10p
cin  outn 0 10p
rbp  outp vcm 10k
rbn  outn vcm 10k

* DC feedback and AC drive
rfp  outn inp 1g
rfn  outp inn 1g
cfp  inp sp 1
cfn  inn sn 1
vsp  sp 0 dc {vdd/2} ac 0.5
vsn  sn 0 dc {vdd/2} ac -0.5

.control
set num_threads=1
ac dec 20 1 1g
let gain = db(v(outp, outn) / v(inp, inn))
let phase = 180 / pi * cph(v(outp, outn) / v(inp, inn))
meas ac gain_10hz find gain at=10
meas ac unity when gain=0
meas ac phase_unity find phase when gain=0
let gain_db = gain_10hz
let ugf_mhz = unity / 1e6
let pm_deg = 180 + phase_unity
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
