* ============================================================================
* filter3.sp                    Third-order low-pass, analog core
* ============================================================================
* Each op-amp's CMFB sense inputs are tied to its own outputs here.

.subckt filter3 inp inn outp outn ibias test_mode code0 code1 code2 code3 atb0 atb1 atb2 atb3 vdd vss

xnet   inp inn outp outn ibias test_mode code0 code1 code2 code3 atb0 atb1 atb2 atb3
+      vg0p vg0n o0p o0n vg1p vg1n o1p o1n vg2p vg2n ib0 ib1 ib2 vcm vdd vss network3
xoa0   vg0p vg0n o0p o0n o0p o0n vcm ib0 vdd vss opamp
xoa1   vg1p vg1n o1p o1n o1p o1n vcm ib1 vdd vss opamp
xoa2   vg2p vg2n outp outn outp outn vcm ib2 vdd vss opamp

.ends filter3
