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
Each finding that held is listed below with its fix and the bench that
covers it.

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
       out_of_range at both ends). The holding-tester run at ff_cold outside
       CI was not made.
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
     - ``make drift``, run DR1: -5.3% to -5.4% at 125 °C and +2.4% to +2.5%
       at -40 °C, published in the README.
   * - R5
     - With the code-100 corner at 1.60 MHz, ss_cold lands 0.3% inside the
       window, and a 1% gap between the test-mode and normal-mode corners
       fails trim_f3db.
     - high
     - Code-100 corner centred at 1.625 MHz. The test-mode and normal-mode
       corners differ by at most 0.1%.
     - trim bench prints both corners and mode_diff_pct, held by the
       project's row trim_mode_diff.
   * - R6
     - A model fed only op-amp gain, bandwidth, offset, HD3 and bank
       resistance misses the corner by 10% to 14% at the passive corners.
     - high
     - The model also takes each integrating capacitor, the second pole and
       each code's bank capacitance.
     - model bench, row model_f3db at four corners (run M2: 1.56% worst),
       with virtual-ground capacitance per code from the bank simulations.
   * - R7
     - At 1.4 mV input offset per op-amp, a 30-seed estimate of the output
       offset exceeds 20 mV in 12% of seed sets.
     - medium
     - Input offset σ ≤ 1.0 mV by input pair and load area.
     - offset bench, 30 seeds at four corners. The 300-seed run outside CI
       was not made.
   * - R8
     - One 2 kΩ unit cannot give the damping ratio, and Q moves by 6%.
     - medium
     - A 4.0 kΩ loop unit and a 2.83 kΩ damping unit of the same width.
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
       every closed gate at the virtual ground. The change has had no
       review by a reader without a part in it.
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
       the test-mode corner together.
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
       their tap capacitance.
     - Own rows reach_111 (at most 1.707 MHz) and reach_000 (at least
       1.483 MHz), ac bench, every corner. make crossings records both at
       all eight crossings.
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

2 Notes without a fault
=======================

Two strobes raised together can resolve one clock apart in their
synchronisers and give one step instead of none. A strobe shorter than two
clocks can be missed, and the tester's next measurement recovers it. The
datasheet states the strobe timing.
