=====================================
Op-amp wiring, attempt 1: floor plan
=====================================

The op-amp was redrawn from 306.6 × 193.4 µm to 163.8 × 176.8 µm (28,966
µm²). The sinks moved to a row of their own in 24 fingers of 22.5 µm, the
tail was split in two halves beside the lower input-pair row, the diode
row joined the lower load row, and the channel tracks went from 0.6 µm at
1.2 µm pitch to 0.3 µm at 0.8 µm pitch.

The extracted wiring capacitance (row opamp_wiring, benches/wiring.py on
signoff's extraction) fell from 2,237 fF to 2,044 fF, against at most
1,118 fF. The largest pairs were vdd to vss (549 fF, mostly the n-well
junction), ib to vss (186 fF) and each Miller capacitor's plates (118 fF).
