* ============================================================================
* filter.sp                     Vantune Tow-Thomas low-pass, analog core
* ============================================================================
* Each op-amp's CMFB sense inputs are tied to its own outputs here.

.subckt filter inp inn outp outn ibias test_mode code0 code1 code2 atb0 atb1 atb2 atb3 vdd vss

xnet   inp inn outp outn ibias test_mode code0 code1 code2 atb0 atb1 atb2 atb3
+      vg1p vg1n o1p o1n vg2p vg2n ib1 ib2 vcm vdd vss network
xoa1   vg1p vg1n o1p o1n o1p o1n vcm ib1 vdd vss opamp
xoa2   vg2p vg2n outp outn outp outn vcm ib2 vdd vss opamp

.ends filter
