* ============================================================================
* fixture.sp                    Bench surroundings of the filter
* ============================================================================

* ----------------------------------------------------------------------------
* Bias, source impedance, ADC load and tester lines
* ----------------------------------------------------------------------------
* The bias reference follows the supply below its final value, so a supply
* ramp starts it from zero.
.subckt surround sp sn inp inn outp outn ibias atb0 atb1 atb2 atb3 adc_on adc_onb vdd
bref  vdd ibias i = 20u * min(1, max(0, v(vdd) / {vdd}))
rsp   sp  inp 500
rsn   sn  inn 500
xadc  outp outn adc_on adc_onb vdd 0 adc_load
xbus  atb0 atb1 atb2 atb3 t0 t1 t2 t3 0 tester_bus
.ends surround

* ----------------------------------------------------------------------------
* ADC sampling network, 2 pF per side behind a transmission gate
* ----------------------------------------------------------------------------
* The gate is sized as an ADC's sampling switch: 340 Ohm at ss, 1.62 V,
* -40 C with the channel at VDD/2 (at most 500 Ohm), so it settles 2 pF to
* 10 bits within 10 ns at every corner.
.subckt adc_load outp outn on onb vdd vss
xswnp outp on  sp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xswpp outp onb sp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9  as=5.8 pd=20.58 ps=41.16
xswnn outn on  sn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xswpn outn onb sn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9  as=5.8 pd=20.58 ps=41.16
xcp   sp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcn   sn vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends adc_load

* ----------------------------------------------------------------------------
* Tester lines, 500 Ohm and 5 pF each
* ----------------------------------------------------------------------------
.subckt tester_bus atb0 atb1 atb2 atb3 t0 t1 t2 t3 vss
r0 atb0 t0 500
r1 atb1 t1 500
r2 atb2 t2 500
r3 atb3 t3 500
c0 t0 vss 5p
c1 t1 vss 5p
c2 t2 vss 5p
c3 t3 vss 5p
.ends tester_bus

* ----------------------------------------------------------------------------
* Another block holding the shared test bus, 100 Ohm per line
* ----------------------------------------------------------------------------
.subckt bus_holder atb0 atb1 atb2 atb3 level r=100
r0 atb0 level {r}
r1 atb1 level {r}
r2 atb2 level {r}
r3 atb3 level {r}
.ends bus_holder
