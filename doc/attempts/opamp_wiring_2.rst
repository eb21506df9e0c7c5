======================================
Op-amp wiring, attempt 2: n-well area
======================================

One n-well over both PMOS rows was replaced by one well a row, and taps and
wells end at a row's last device, short of the gap that keeps the lower
load row on the centre line. The figure fell to 1,846 fF. Then the channel
above the upper load row was left out of its well, which gave 1,813 fF.
The n-well junction costs about 0.14 fF/µm² here.
