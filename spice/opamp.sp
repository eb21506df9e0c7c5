* ============================================================================
* opamp.sp                 Fully differential two-stage Miller op-amp
* ============================================================================

.subckt opamp inp inn outp outn sensep sensen vcm ib vdd vss

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------
* Every NMOS mirror runs 0.83 uA per um of 2 um long gate, so the low Vdsat
* keeps the tails in saturation at ss and 125 C with the inputs at 0.81 V.
* The sinks have 22.5 um fingers, against 12 um elsewhere, to fit their row.
xbias    ib     ib     vss    vss  sky130_fd_pr__nfet_01v8     w=24   l=2    nf=2   ad=3.48  as=6.96  pd=24.58 ps=49.16  ; 20 uA reference diode
xtail    tail   ib     vss    vss  sky130_fd_pr__nfet_01v8     w=240  l=2    nf=20  ad=34.8  as=38.28 pd=245.8 ps=270.4  ; 200 uA, input pair gm for GBW and noise
xsinkp   outp   ib     vss    vss  sky130_fd_pr__nfet_01v8     w=540  l=2    nf=24  ad=78.3  as=84.83 pd=547.0 ps=592.5  ; 450 uA, output impedance and load pole
xsinkn   outn   ib     vss    vss  sky130_fd_pr__nfet_01v8     w=540  l=2    nf=24  ad=78.3  as=84.83 pd=547.0 ps=592.5  ; 450 uA, output impedance and load pole

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
xinp     midp   inp    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=120  l=3    nf=12  ad=17.4  as=20.3  pd=123.5 ps=144.1  ; 360 um2 for offset, L for gain
xinn     midn   inn    tail   vss  sky130_fd_pr__nfet_01v8_lvt w=120  l=3    nf=12  ad=17.4  as=20.3  pd=123.5 ps=144.1  ; 360 um2 for offset, L for gain
xloadp   midp   cgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=192  l=2    nf=16  ad=27.84 as=31.32 pd=195.5 ps=219.9  ; Vsg equal to xdrvp's, 384 um2 for offset
xloadn   midn   cgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=192  l=2    nf=16  ad=27.84 as=31.32 pd=195.5 ps=219.9  ; Vsg equal to xdrvp's, 384 um2 for offset

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
xdrvp    outp   midp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=143  l=0.5  nf=20  ad=20.74 as=22.81 pd=148.8 ps=163.7  ; 4 mS, short for a small Miller-node load
xdrvn    outn   midn   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=143  l=0.5  nf=20  ad=20.74 as=22.81 pd=148.8 ps=163.7  ; 4 mS, short for a small Miller-node load

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* Above the zero the loop gain flattens at about gm1 * Rz, so Rz sets the
* gain margin near 300 MHz and Cc the phase margin.
xzp      midp   zp     vss         sky130_fd_pr__res_high_po  w=2.85 l=3.5                                         ; 540 Ohm, holds the gain above crossover down
xzn      midn   zn     vss         sky130_fd_pr__res_high_po  w=2.85 l=3.5                                         ; 540 Ohm, holds the gain above crossover down
xccp     zp     outp               sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5                                        ; 2.7 pF, phase margin into the ADC load
xccn     zn     outn               sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5                                        ; 2.7 pF, phase margin into the ADC load

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* The sense inputs have pins of their own. The filter ties them to the
* outputs, and the stability bench breaks the loops outside the cell.
xsensep  sensep sense  vss         sky130_fd_pr__res_high_po  w=1.41 l=129                                         ; 30 kOhm, light differential load
xsensen  sensen sense  vss         sky130_fd_pr__res_high_po  w=1.41 l=129                                         ; 30 kOhm, light differential load
xcsensep sensep sense             sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                        ; 0.5 pF, bypasses sense node pole
xcsensen sensen sense             sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7                                        ; 0.5 pF, bypasses sense node pole
xerrs    cgate  sense  etails vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=1.2  nf=4   ad=4.64  as=6.96  pd=33.16 ps=49.74  ; low Vgs keeps its tail saturated
xerrr    dump   vcm    etailr vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=1.2  nf=4   ad=4.64  as=6.96  pd=33.16 ps=49.74  ; low Vgs keeps its tail saturated
xetails  etails ib     vss    vss  sky130_fd_pr__nfet_01v8     w=60   l=2    nf=5   ad=10.44 as=10.44 pd=73.74 ps=73.74  ; 50 uA, half the load current
xetailr  etailr ib     vss    vss  sky130_fd_pr__nfet_01v8     w=60   l=2    nf=5   ad=10.44 as=10.44 pd=73.74 ps=73.74  ; 50 uA, half the load current

* The loads are sized so that their Vsg equals the second stage's, which
* sets their Vsd. The diode then sits at the loads' operating point, and no
* current mismatch is left for the CMFB to correct.
xcdiode  cgate  cgate  vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=96   l=2    nf=8   ad=13.92 as=17.4  pd=98.32 ps=122.9  ; half a load, mirror ratio 2
xdump    dump   dump   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=96   l=2    nf=8   ad=13.92 as=17.4  pd=98.32 ps=122.9  ; matches xcdiode for balance

* The error amplifier is degenerated to hold the CM crossover near 4 MHz,
* below the pole of the large load gates. The capacitor returns its gain
* above that pole as phase lead.
xdeg     etails etailr vss         sky130_fd_pr__res_high_po  w=1.41 l=130                                         ; 30 kOhm, cuts CM loop gain about 7x
xcdeg    etails etailr             sky130_fd_pr__cap_mim_m3_1 w=25   l=25                                          ; 1.27 pF, lead zero on the load gate pole

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* With the outputs at 0 V the input pairs starve and the first-stage outputs
* stay at VDD. The detector releases kick while sense is below about 0.4 V,
* and the pull-downs then turn the second stage on.
xkickup  kick   dump   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.5  l=4    nf=1   ad=0.145 as=0.145 pd=1.58  ps=1.58   ; about 2 uA, 4 uA when latched
xdetect  kick   sense  vss    vss  sky130_fd_pr__nfet_01v8_lvt w=10   l=1.2  nf=1   ad=2.9   as=2.9   pd=20.58 ps=20.58  ; wide lvt, trips near 0.4 V
xpullp   midp   kick   vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; overcomes the loads at ss, -40 C
xpulln   midn   kick   vss    vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   ; overcomes the loads at ss, -40 C

* ----------------------------------------------------------------------------
* Dummies
* ----------------------------------------------------------------------------
* Each interdigitated row of the layout ends in a dummy finger at each side,
* gate and outer strip on the rail, inner strip shared with the edge finger's
* drain. Such a dummy has two nets, so LVS keeps it and it is listed here.
xpairdump  midp   vss    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=3    nf=2   ad=2.9   as=5.8   pd=20.58 ps=41.16  ; input pair row ends, off
xpairdumn  midn   vss    vss    vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=3    nf=2   ad=2.9   as=5.8   pd=20.58 ps=41.16  ; input pair row ends, off
xloaddump  midp   vdd    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=2    nf=2   ad=3.48  as=6.96  pd=24.58 ps=49.16  ; load row ends, off
xloaddumn  midn   vdd    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=2    nf=2   ad=3.48  as=6.96  pd=24.58 ps=49.16  ; load row ends, off
xdiodedum  cgate  vdd    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=24   l=2    nf=2   ad=3.48  as=6.96  pd=24.58 ps=49.16  ; diode row ends, off

.ends opamp
