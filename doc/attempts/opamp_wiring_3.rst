==========================================
Op-amp wiring, attempt 3: the device cells
==========================================

Each device cell of the drawing was extracted alone in Magic (the kit's
draw procedure, nothing of the script's wiring). Together they hold
1,321 fF: each 36.5 µm MIM 145 fF (116 fF of it between its plates,
outside the device), each load row and the diode row 124 fF with their own
wells, each sink 112 fF of gate-to-strip coupling, and 72 fF in the
degeneration MIM. The first drawing's device cells held 1,341 fF.

The limit of 1,118 fF is half the first drawing's whole figure, and the
device cells alone exceed it, so no placement or wiring can meet it with
these devices. The part that the script draws fell from 896 fF (2,237 less
1,341) to 492 fF (1,813 less 1,321), 55% of the first drawing's.
