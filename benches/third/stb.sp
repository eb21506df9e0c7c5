stb: third order, loop gain of the three op-amps, differential and common mode, codes 0000 and 1111
* ============================================================================
* stb.sp                        Third-order loop gain by Tian's probe
* ============================================================================
* Two identical rigs share each AC run: rig v takes the voltage injection and
* rig i the current injection, so every loop gain comes from one plot.
* T = (Tv*Ti - 1) / (Tv + Ti + 2), Tv = -v(amp)/v(load), Ti = i(amp)/i(load),
* written over i(load) = 1 - i(amp) so that a gate-only load cannot divide
* by zero.
* Every loop is broken between an op-amp's outputs and everything they
* drive, its own CMFB sense inputs included, so the probes sit in the bench
* and the op-amp cell holds none.
* Opened there, the biquad's first op-amp (oa1) leaves a positive
* differential path through the second op-amp, the feedback bank and the
* damping bank, so its differential loop gain starts near -180 degrees and
* is read so. The real pole drives the biquad and takes nothing back from
* it, so opening oa0 leaves no such path, and neither does opening oa2.
* Modes: 0 normal with the ADC switch closed, 1 normal with it open, 2 test,
* 3 the switch open and 2 pF straight on each output, a bound on the sampler.

.include spice/network3.sp
.include benches/fixture.sp

.subckt stb_rig vdd c0 c1 c2 c3 tm adc_on adc_onb
xnet inp inn outp outn ibias tm c0 c1 c2 c3 atb0 atb1 atb2 atb3
+    vg0p vg0n o0p o0n vg1p vg1n o1p o1n vg2p vg2n ib0 ib1 ib2 vcm vdd 0 network3
xoa0 vg0p vg0n a0p a0n o0p o0n vcm ib0 vdd 0 opamp
xoa1 vg1p vg1n a1p a1n o1p o1n vcm ib1 vdd 0 opamp
xoa2 vg2p vg2n a2p a2n outp outn vcm ib2 vdd 0 opamp
xsur sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 adc_on adc_onb vdd surround
vsp  sp 0 {vdd/2}
vsn  sn 0 {vdd/2}

* bounding load, 2 pF in mode 3 only
cbp  outp 0 1e-18
cbn  outn 0 1e-18

* loop probes, load side first
vp0p o0p  a0p dc 0 ac 0
vp0n o0n  a0n dc 0 ac 0
ip0p 0    o0p dc 0 ac 0
ip0n 0    o0n dc 0 ac 0
vp1p o1p  a1p dc 0 ac 0
vp1n o1n  a1n dc 0 ac 0
ip1p 0    o1p dc 0 ac 0
ip1n 0    o1n dc 0 ac 0
vp2p outp a2p dc 0 ac 0
vp2n outn a2n dc 0 ac 0
ip2p 0    outp dc 0 ac 0
ip2n 0    outn dc 0 ac 0
.ends stb_rig

xrigv vdd c0 c1 c2 c3 tm adc_on adc_onb stb_rig
xrigi vdd c0 c1 c2 c3 tm adc_on adc_onb stb_rig

vdd   vdd     0 {vdd}
vc0   c0      0 0
vc1   c1      0 0
vc2   c2      0 0
vc3   c3      0 0
vtm   tm      0 0
vadc  adc_on  0 {vdd}
vadcn adc_onb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set vhi = $&v(vdd)

foreach code 0 15
  alter vc0 dc = ($code % 2) * $vhi
  alter vc1 dc = (floor($code / 2) % 2) * $vhi
  alter vc2 dc = (floor($code / 4) % 2) * $vhi
  alter vc3 dc = floor($code / 8) * $vhi

  foreach mode 0 1 2 3
    if $mode = 0
      alter vadc dc = $vhi
      alter vadcn dc = 0
      alter vtm dc = 0
      alter @c.xrigv.cbp[capacitance] = 1e-18
      alter @c.xrigv.cbn[capacitance] = 1e-18
      alter @c.xrigi.cbp[capacitance] = 1e-18
      alter @c.xrigi.cbn[capacitance] = 1e-18
    end
    if $mode = 1
      alter vadc dc = 0
      alter vadcn dc = $vhi
    end
    if $mode = 2
      alter vtm dc = $vhi
    end
    if $mode = 3
      alter vtm dc = 0
      alter @c.xrigv.cbp[capacitance] = 2e-12
      alter @c.xrigv.cbn[capacitance] = 2e-12
      alter @c.xrigi.cbp[capacitance] = 2e-12
      alter @c.xrigi.cbn[capacitance] = 2e-12
    end
    let idx = $code * 10 + $mode
    set idx = $&idx

    * opamp0, differential: antisymmetric injection
    alter @v.xrigv.vp0p[acmag] = 1
    alter @v.xrigv.vp0n[acmag] = 1
    alter @v.xrigv.vp0n[acphase] = 180
    alter @i.xrigi.ip0p[acmag] = 1
    alter @i.xrigi.ip0n[acmag] = 1
    alter @i.xrigi.ip0n[acphase] = 180
    ac dec 20 1 2g
    let tv = -(v(xrigv.a0p) - v(xrigv.a0n)) / (v(xrigv.o0p) - v(xrigv.o0n))
    let iamp = (i(v.xrigi.vp0p) - i(v.xrigi.vp0n)) / 2
    let t = (tv * iamp - 1 + iamp) / (tv * (1 - iamp) + 2 - iamp)
    wrdata oa0dm$idx t

    * opamp0, common mode: symmetric injection
    alter @v.xrigv.vp0n[acphase] = 0
    alter @i.xrigi.ip0n[acphase] = 0
    ac dec 20 1 2g
    let tv = -(v(xrigv.a0p) + v(xrigv.a0n)) / (v(xrigv.o0p) + v(xrigv.o0n))
    let iamp = (i(v.xrigi.vp0p) + i(v.xrigi.vp0n)) / 2
    let t = (tv * iamp - 1 + iamp) / (tv * (1 - iamp) + 2 - iamp)
    wrdata oa0cm$idx t
    alter @v.xrigv.vp0p[acmag] = 0
    alter @v.xrigv.vp0n[acmag] = 0
    alter @i.xrigi.ip0p[acmag] = 0
    alter @i.xrigi.ip0n[acmag] = 0

    * opamp1, differential: antisymmetric injection
    alter @v.xrigv.vp1p[acmag] = 1
    alter @v.xrigv.vp1n[acmag] = 1
    alter @v.xrigv.vp1n[acphase] = 180
    alter @i.xrigi.ip1p[acmag] = 1
    alter @i.xrigi.ip1n[acmag] = 1
    alter @i.xrigi.ip1n[acphase] = 180
    ac dec 20 1 2g
    let tv = -(v(xrigv.a1p) - v(xrigv.a1n)) / (v(xrigv.o1p) - v(xrigv.o1n))
    let iamp = (i(v.xrigi.vp1p) - i(v.xrigi.vp1n)) / 2
    let t = (tv * iamp - 1 + iamp) / (tv * (1 - iamp) + 2 - iamp)
    wrdata oa1dm$idx t

    * opamp1, common mode: symmetric injection
    alter @v.xrigv.vp1n[acphase] = 0
    alter @i.xrigi.ip1n[acphase] = 0
    ac dec 20 1 2g
    let tv = -(v(xrigv.a1p) + v(xrigv.a1n)) / (v(xrigv.o1p) + v(xrigv.o1n))
    let iamp = (i(v.xrigi.vp1p) + i(v.xrigi.vp1n)) / 2
    let t = (tv * iamp - 1 + iamp) / (tv * (1 - iamp) + 2 - iamp)
    wrdata oa1cm$idx t
    alter @v.xrigv.vp1p[acmag] = 0
    alter @v.xrigv.vp1n[acmag] = 0
    alter @i.xrigi.ip1p[acmag] = 0
    alter @i.xrigi.ip1n[acmag] = 0

    * opamp2, differential: antisymmetric injection
    alter @v.xrigv.vp2p[acmag] = 1
    alter @v.xrigv.vp2n[acmag] = 1
    alter @v.xrigv.vp2n[acphase] = 180
    alter @i.xrigi.ip2p[acmag] = 1
    alter @i.xrigi.ip2n[acmag] = 1
    alter @i.xrigi.ip2n[acphase] = 180
    ac dec 20 1 2g
    let tv = -(v(xrigv.a2p) - v(xrigv.a2n)) / (v(xrigv.outp) - v(xrigv.outn))
    let iamp = (i(v.xrigi.vp2p) - i(v.xrigi.vp2n)) / 2
    let t = (tv * iamp - 1 + iamp) / (tv * (1 - iamp) + 2 - iamp)
    wrdata oa2dm$idx t

    * opamp2, common mode: symmetric injection
    alter @v.xrigv.vp2n[acphase] = 0
    alter @i.xrigi.ip2n[acphase] = 0
    ac dec 20 1 2g
    let tv = -(v(xrigv.a2p) + v(xrigv.a2n)) / (v(xrigv.outp) + v(xrigv.outn))
    let iamp = (i(v.xrigi.vp2p) + i(v.xrigi.vp2n)) / 2
    let t = (tv * iamp - 1 + iamp) / (tv * (1 - iamp) + 2 - iamp)
    wrdata oa2cm$idx t
    alter @v.xrigv.vp2p[acmag] = 0
    alter @v.xrigv.vp2n[acmag] = 0
    alter @i.xrigi.ip2p[acmag] = 0
    alter @i.xrigi.ip2n[acmag] = 0
  end
end
.endc
.end
