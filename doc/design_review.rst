=====================================
Vantune design review of the plan
=====================================

1 Findings
==========

The plan was reviewed before design work by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences and the run time of the longest bench). A second review of the
search logic and the firmware interface followed and added S1 and S2. The
first transistor-level cut (run S1) was then measured at seven crossing
corners and its loop gains, distortion and offset were analysed further,
which added R10 to R15. A reading of the revised plan added R16 and R17.
A reading of the drawn op-amp, the model, the logic and the flow, with
short runs where a number was needed, added R18 to R24 and R29, and a
reading of the plan that followed (binary banks, an ADC-sized sampler,
drawn banks and a third-order version) added R25 to R28. A review of the
binary banks, the ADC sampler and the new compensation, measured on a clean
clone and at nine crossings, added R30 to R37. Each finding that held is
listed below with its fix and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Reset returns the code to 100, so a die trimmed to 111 at ff_cold
       passives comes back 37% high at the next power-on.
     - high
     - code_in[2:0] and a synchronised code_load, acted on outside test mode.
     - Logic smoke bench (load with minimum timing, reset after load). The
       trim bench reloads the code after a reset and prints reload_match.
   * - R2
     - With one count per rising edge, a tester that holds too_high gets one
       step and a strobe held at 111 never sets out_of_range.
     - medium
     - Superseded by S1. The tester releases the strobe before each new
       measurement, so every step is a new rising edge, and a new edge at
       000 or 111 sets out_of_range.
     - Logic smoke bench, row logic_smoke (held strobe counts once,
       out_of_range at both ends). Run H1 (``make holding``, ff_cold, a
       tester that holds its strobe): the code moves once, to 101, and
       stays there.
   * - R3
     - At power-up the first-stage loads pull their outputs to VDD and the
       outputs sit at 0 V. Both input pairs starve at ss_cold and the filter
       stays latched.
     - high
     - Start-up branch in each op-amp that pulls the first-stage outputs down
       while the output common mode is low.
     - startup bench (0 V supply ramp) and startup_latch bench (forced
       latched state), both at four corners.
   * - R4
     - A die trimmed at 27 °C reads about 5% low at 125 °C, from the
       temperature coefficient of res_high_po.
     - high
     - None within res_high_po, which the specification names. The drift is
       to be measured and published.
     - ``make drift``, run DR2: -5.3% to -5.7% at 125 °C and +2.2% to +2.6%
       at -40 °C, published in the README.
   * - R5
     - With the code-100 corner at 1.60 MHz, ss_cold lands 0.3% inside the
       window, and a 1% gap between the test-mode and normal-mode corners
       fails trim_f3db.
     - high
     - Code-100 corner centred at 1.625 MHz, superseded by R15, which
       centres it at 1.600 MHz. The test-mode and normal-mode corners differ
       by at most 0.1%.
     - trim bench prints both corners and mode_diff_pct, held by the
       project's row trim_mode_diff.
   * - R6
     - A model fed only op-amp gain, bandwidth, offset, HD3 and bank
       resistance misses the corner by 10% to 14% at the passive corners.
     - high
     - The model also takes each integrating capacitor, the second pole and
       each code's bank capacitance.
     - model bench, row model_f3db at four corners (run V4: 0.48% worst),
       with virtual-ground capacitance per code from the bank simulations.
   * - R7
     - At 1.4 mV input offset per op-amp, a 30-seed estimate of the output
       offset exceeds 20 mV in 12% of seed sets.
     - medium
     - Input offset σ ≤ 1.0 mV by input pair and load area.
     - offset bench, 30 seeds at four corners. Run M1 (``make offset300``,
       300 seeds at tt and ss_cold) on the string-bank circuit.
   * - R8
     - One 2 kΩ unit cannot give the damping ratio, and Q moves by 6%.
     - medium
     - Two units of w = 1.41 µm, 4.06 kΩ for the loop banks and 2.87 kΩ for
       the damping banks at tt (lengths 16.33 µm and 11.2 µm).
     - bank bench, held by the project's rows bank_ratio_low and
       bank_ratio_high (0.7071 ±0.5%), and the ac bench's peaking rows.
   * - R9
     - In test mode the bus puts about 2.7 pF on the second op-amp's output,
       which a normal-mode stability bench would not see.
     - medium
     - Matched 2 kΩ isolation resistors on all four bus lines.
     - stb bench takes the worst of normal mode (ADC switch open and closed)
       and test mode. trim bench prints the mode difference.
   * - S1
     - A held strobe repeated every 256 clocks (5.12 µs). A tester that held
       too_high until its reading entered the window stepped a good ff_cold
       die past 111 and set out_of_range.
     - high
     - Repeat removed. A strobe counts once, at its synchronised rising edge,
       and out_of_range is set only by a new rising edge at 000 or 111. The
       tester releases the strobe before each measurement.
     - Logic smoke bench (a strobe held 600 clocks counts once), held by the
       project's row logic_smoke. The trim bench pulses its strobes.
   * - S2
     - code_load passed a synchroniser while code_in did not, so an ordinary
       one-clock register write loaded 000 in place of the stored code.
     - high
     - Timing rule for firmware: code_load high for at least 2 clocks, and
       code_in stable from the rise of code_load until 4 clocks after it.
       The load happens within 4 clocks of the rise.
     - Logic smoke bench (row logic_smoke) and trim bench (row
       trim_reload), both driving exactly these minimums.
   * - R10
     - The op-amp held four zero-valued loop probes. LVS refuses them and an
       extraction drops them, so no loop could be measured on the drawn
       op-amp.
     - high
     - The op-amp has CMFB sense inputs of its own (sensep, sensen). The
       filter is split into its passive network and a top that adds the two
       op-amps, and the stability bench joins them through its own probes.
     - stb bench. Before any other change the restructured bench gave the
       32 phase margins of run S1 (eight loops at four corners) to within
       0.001 degree (run R10).
   * - R11
     - At fs, 1.62 V, 125 °C with low R and C the output common mode settled
       at 0.918 V against 0.810 V, and the start-up bench read no start.
     - high
     - See R16.
     - Own row cm_error (cm bench, both op-amps, codes 000, 100 and 111, at
       most 25 mV) at every corner and kept crossing, and the startup row at
       the kept crossings (signoff/crossings.toml).
   * - R12
     - The second op-amp's CMFB phase margin was 54.6° at code 000 and 53.9°
       at code 111 at ss, 1.62 V, 125 °C with low R and C.
     - medium
     - Mended with R16. The load-gate pole moves up with the shorter loads,
       which raises the margin to 82.7° and 85.1° with the op-amp extracted
       (run X1), so the degeneration was left as it was.
     - stb bench at the kept crossing ss_hot_rclow (signoff/crossings.toml).
   * - R13
     - THD was -72.8 dB at ss_cold (code 011). The closed bit-2 gate
       carried a third of the output swing at mid-rail, where the lvt
       transmission gate is near threshold at 1.62 V and -40 °C.
     - medium
     - Each bank is a tapped string (a fixed part of 1.5 units and seven
       steps of a quarter unit), and the switch driver decodes the code to
       one tap. Exactly one transmission gate is closed, from that tap to
       the virtual ground, so it carries only I Ron at every code. This
       replaces the binary bank with one bypass gate per bit that the
       specification describes, because no order of binary parts keeps
       every closed gate at the virtual ground. Superseded by R19 and R27,
       which restore the binary bank.
     - thd row (trim bench) at every corner. THD at 1.0, 1.5 and 2.0 Vppd
       at ss_cold before and after is recorded in the datasheet (runs T0
       and T1).
   * - R14
     - No gain margin was printed. The worst was 7.3 dB (second op-amp,
       differential loop, code 111, ss_cold, ADC switch open, near
       350 MHz).
     - medium
     - Above the Miller zero the loop gain flattens at about gm1 Rz. The
       nulling resistor was cut from 1 kΩ to 600 Ω. The second stage was
       raised from 350 µA to 450 µA and the Miller capacitor set to 2.4 pF,
       which holds the phase margin, the peaking at the hot crossings and
       the test-mode corner together. R25 changed the compensation again.
       The extractor reads the first op-amp's differential loop, which
       starts at -180°, by its crossings of the negative real axis.
     - Own rows gm_oa1_dm_000 to gm_oa2_cm_111 (stb bench, at least 10 dB)
       at every corner, extracted, and at the kept crossings.
   * - R15
     - Code 111 reached 1.690 MHz at ff_cold, 4% inside the tester's upper
       edge before mismatch and extraction.
     - medium
     - Code 100 is centred at 1.600 MHz at tt (a bank unit 2.5% longer and
       integrating capacitors 0.9% larger), because code 111 at ss, -40 °C
       with low R and C read 1.724 MHz once the string banks had added
       their tap capacitance. With the binary banks it is centred at
       1.604 MHz, so that code 011 at sf, -40 °C with high R and C lands
       inside the window in normal mode too.
     - Own rows reach_111 (at most 1.707 MHz) and reach_000 (at least
       1.483 MHz), ac bench, every corner. make crossings records both at
       all seventeen crossings (run X3), and sf_cold_rchigh is a kept
       crossing with the trim bench.
   * - R16
     - More CMFB gain cannot mend R11. The Miller capacitors integrate any
       fixed current mismatch between the first-stage loads and their
       mirror diode, so the CM error is about ΔI/(2 Gm_err) whatever gain
       follows. The loads sat at Vsd = 0.41 V and the diode at 0.67 V.
     - high
     - The loads were resized from 96/4 µm to 192/2 µm so that their Vsg
       equals the second stage's, which sets their Vsd. The plain diode
       then sits at their operating point. The worst CM error at the eight
       crossings fell from 108.2 mV (run X0) to 6.2 mV (run X1), and at the
       four corners from 18.0 mV to 3.4 mV (run V2).
     - cm bench and stb bench at all eight crossings, before and after
       (datasheet, crossing table), and the rows of R11 and R12.
   * - R17
     - The kept crossings would be judged on the schematic op-amp while the
       four corners use the extracted one.
     - medium
     - signoff/crossings.toml lists the op-amp with the same layout key as
       signoff/vantune.toml.
     - signoff/crossings.toml in CI.
   * - R18
     - The bench's ADC switch measured 42.5 kΩ at ss_cold at mid-rail, so
       "switch closed" hid the 2 pF load at slow corners. With a sampler of
       about 440 Ω the second op-amp's differential margin at code 111 read
       53.7° at ff_cold.
     - high
     - The fixture's sampler is an lvt transmission gate of 340 Ω at ss,
       1.62 V, -40 °C (at most 500 Ω, 2 pF to 10 bits within 10 ns). The
       stb bench also takes 2 pF straight on the outputs as a bound. The
       margin is restored under R25.
     - stb, ac and trim at four corners (signoff/vantune.toml) and the kept
       crossings (signoff/crossings.toml), worst of sampler closed, open,
       2 pF straight (stb) and test mode. Runs V4 and X3.
   * - R19
     - The tapped-string bank departed from the specification's binary
       bypass bank without a review, and at four bits it would need 16
       gates and 32 select lines per bank.
     - medium
     - Binary bank as specified: a fixed part of 1.5 units and parts of 1,
       1/2 and 1/4 unit, each bypassed by a transmission gate, LSB part at
       the virtual ground. The switch driver gives each bit its gate pair
       from kit inverters.
     - bank bench (rows bank_ratio_low and bank_ratio_high), ac bench
       (reach_111, reach_000), thd row, and ``make thd`` (run T2).
   * - R20
     - ol_gain loaded the op-amp with an ideal 10 kΩ and 10 pF while its
       text spoke of the integrator's load.
     - medium
     - ol_gain is a characterisation load. A second row holds the gain into
       the real banks that the first op-amp drives at code 000 to 50 dB.
       The op-amp's current is unchanged.
     - signoff/opamp.toml, rows ol_gain and banks_gain (opamp_banks bench,
       banks at 000, 100 and 111).
   * - R21
     - The model dropped each bank's transfer delay, which grows with the
       code, and read up to 1.56% low at code 111.
     - medium
     - The delay per code is taken from each bank's own AC simulation and
       enters the bank currents of the model.
     - model bench at four corners and eight codes (row model_f3db), run
       V4: 0.48% worst, at code 000 at ss_cold.
   * - R22
     - The op-amp's dummies had gate, drain and source on midp, midn or
       cgate, which hung gate capacitance on the Miller nodes.
     - low
     - Every dummy gate goes to its row's rail. The ABBA order leaves a
       drain at each row end, so each dummy is an off device between that
       drain and the rail, and the schematic lists the ten dummies for LVS.
     - LVS of signoff/opamp.toml, and every bench on the new extraction.
   * - R23
     - A clean-clone CI run took 44 minutes. The trim bench re-simulated the
       whole circuit from reset for every strobe, so its cost grew with the
       square of the strobe count.
     - medium
     - One-pass trim bench: AC at the code the logic must hold, then one
       transient through every strobe, test-mode exit, a second reset and
       the reload, with the code pins checked after each strobe.
     - ``.ci/run`` time recorded in the datasheet (run V4: ``make test``
       1112 s). tests/test_trim_sequence.py checks the expected-code rule
       and the event sequence.
   * - R24
     - The corner meter reported any corner below 454.5 kHz as 454.5 kHz,
       and took the peak only at its scan points.
     - low
     - The scan starts low enough for the first point, and the peak is
       found between scan points.
     - tests/test_corner_meter.py: a first-order response with a 300 kHz
       corner, a second-order one with Q = 2 and a record that never
       decays.
   * - R25
     - Phase margin by current does not fit: 55° for the second op-amp by
       output-stage current alone costs about 0.1 mA, and 58° about
       0.34 mA, against 2.6 mA.
     - high
     - The margin comes from the compensation network at the same current.
       A larger Miller capacitor alone raised the test-mode corner past
       0.1%, and a larger nulling resistor cut the gain margin under 10 dB,
       so the second stage was shortened to 0.5 µm at the same W/L, which
       lowers the Miller-node load. The Miller capacitor is 2.7 pF and the
       nulling resistor 540 Ω, which also holds the gain margin at the
       1.98 V crossings.
     - stb, ac and supply at four corners and the kept crossings (run V4),
       and ``make crossings`` at 1.62 V and 1.98 V (run X3).
   * - R26
     - The third-order biquad at Q = 1 would peak about 0.56 dB at code
       0000 at ss, 1.62 V, 125 °C with low R and C.
     - high
     - A damping bank of its own, resistor_bank4 on a unit 0.92 times the
       loop unit, sets the design Q at 0.92. Built at Q = 1 the biquad
       peaked 0.92 dB at that crossing (run A2), more than the plan's
       projection.
     - peak_0000 and peak_1111 in signoff/third_order.toml at four corners
       and ss_hot_rclow, 0.447 dB at that crossing (run V10).
   * - R27
     - Three-times bit-1 and bit-2 gates would put about 10.5 pF on a first
       op-amp summing node at code 000, more than the tapped string.
     - medium
     - The summing node holds at most 5.6 pF at code 000. Within that
       budget the gates that carry swing are balanced for a flat Ron at
       ss_cold, and only the bit-2 gate gets extra fingers.
     - Own row summing_node_000 (bank bench) at four corners, thd row, and
       THD at 1.0, 1.5 and 2.0 Vppd at ss_cold (``make thd``, run T2).
   * - R28
     - The third-order supply of 3.9 mA was written as if it kept the
       specification's limits, which would revise the 2.6 mA row.
     - medium
     - The 2.6 mA row belongs to the second-order filter. The third order
       is a separate product with a row of its own.
     - Own row supply in signoff/third_order.toml, 3.9 mA at 1.8 V and
       27 °C at every process corner, 3.75 mA at most (run V10).
   * - R29
     - Every crossing had been run at 1.62 V. At ff, 1.98 V, 125 °C with low
       R and C the second op-amp's differential margin at code 111 read
       54.25° with the weak sampler.
     - high
     - The compensation of R25. The crossings run at 1.98 V too, and this
       one is a corner of signoff/crossings.toml.
     - stb, ac, cm, startup and trim at ff_hot_rclow_1v98 in
       signoff/crossings.toml (CI), and ``make crossings`` (run X3).
   * - R30
     - At sf, 1.62 V, -32 °C with high R and C the search stopped at code
       011 on a test-bus reading of 1.44026 MHz while the normal-mode
       corner with the sampler open was 1.43968 MHz. The reading sits 0.02
       to 0.1% above the normal-mode corner, which itself moves 0.02 to
       0.05% between the sampler closed and open.
     - high
     - The tester guards its window by the 0.1% of trim_mode_diff. It
       strobes too_low below 1.4415 MHz and too_high above 1.7582 MHz,
       defined once in vantune/tester.py for the trim, model and logic
       benches. The trimmed-corner rows keep 1.44 to 1.76 MHz.
     - trim_f3db and trim_mode_diff at sf_m32c_rchigh in
       signoff/crossings.toml, tests/test_trim_sequence.py (window edges),
       and the logic bench's tester on the same thresholds.
   * - R31
     - A clean-clone ``make test`` took 1672 s. The logic bench ran about
       600 s in one Icarus process and its planted strobe fault ran it
       again.
     - medium
     - The strobe fault is aimed at the smoke bench's row. The logic
       bench's die draws run in worker processes with a fixed seed per
       draw, and the configurations run side by side.
     - Run V7, a clean-clone ``.ci/run``: ``make test`` took 728 s on
       8 cores, the logic bench 127 s.
   * - R32
     - The test bus floats in normal mode in the fixture. Another block may
       hold it at 0 V or VDD, and the off bus gates then leak into inp and
       inn behind the 500 Ω source.
     - medium
     - The normal-mode benches take the worst of the bus floating, held at
       0 V and held at VDD. They found the lvt bus PMOS leaking about 20 µA
       a line at fs, 125 °C, which moved the corner by 0.04%. The bus PMOS
       is standard-Vt and the NMOS wider.
     - offset row (the worst of the three states at every seed), thd row
       and trim_f3db (the worst of the three), trim_mode_diff over every
       bus state, and the trim bench's bus_shift_pct figure.
   * - R33
     - A 4-bit bank puts 6.14 pF (tt) and 6.19 pF (ff_cold) on a first
       op-amp input at code 0000, against the 5.6 pF budget.
     - medium
     - The third order sets its own summing-node row from its code-0000
       margins. At ss, 1.62 V, 125 °C with low R and C, 3.78 pF more on
       each biquad summing node brings peak_0000 to its 0.5 dB, while the
       first op-amp's phase margin at code 0000 moves from 74.5° to 74.3°
       with 4 pF more (run SN1). The row is 9.8 pF.
     - Own row summing_node_0000 (third-order bank bench), 6.37 pF at
       ff_cold on the schematic banks (run V10), and the phase-margin rows
       at code 0000.
   * - R34
     - At code 000 the inner nodes of three banks sit on each summing node,
       so drawn straps could take 0.36 to 0.72 pF against the 0.46 pF that
       the schematic banks leave.
     - medium
     - Gates at the virtual-ground end and short straps on one metal, with
       the drawn bank's summing-node figure read from its extraction first.
     - Row summing_node_000 on the drawn banks' extractions: 5.37 pF at
       ff_cold in run V9, 0.17 to 0.23 pF above the schematic banks of run
       V7. At code 000 the four summing nets of one drawn bank carry 59 fF
       to other nets (signoff/resistor_bank.toml's extraction).
   * - R35
     - No bench closed the ADC sampler onto charged capacitors.
     - medium
     - A kick bench at the searched code: capacitors reset to VCM must be
       within 0.88 mV of their final value 100 ns after the sampler closes.
       The rail-charged case and the 0.44 and 0.22 mV times are published.
     - Own row kick_settle (kick bench) at four corners, and the
       datasheet's tracking-time table.
   * - R36
     - In a checkout whose path holds a capital letter, ``make trim``
       failed with "mismatched XSPICE/co-simulator input counts: 9/0",
       because ngspice lowercases d_cosim's sim_args.
     - high
     - The trim bench links the co-simulation image into its run folder
       under a lowercase name and passes that relative name.
     - ``make trim`` from a clone under a path with capitals (run C1).
   * - R37
     - startup_latch forced inner op-amp nodes by name, and ngspice ignores
       an initial condition on a missing node with only a message.
     - medium
     - The bench reads every forced node back at t = 0 and fails when one
       is off. This found that the forced state had never held under uic,
       so the transient now starts from an operating point that holds it.
     - startup_latched row at four corners, on the extracted op-amps.

2 Notes without a fault
=======================

Two strobes raised together can resolve one clock apart in their
synchronisers and give one step instead of none. A strobe shorter than two
clocks can be missed, and the tester's next measurement recovers it. The
datasheet states the strobe timing.
