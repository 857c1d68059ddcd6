# Summing nodes beside their bottom plates

The first hq_response run at tt, on the layout of commit 58128e9, read K5 to CB as 0.3540 from the extracted
netlist, 5.6% above its design value of 0.3352, and K4 to CA 1.2% high. Its gain missed hq_gain by 0.07 dB at
375 kHz (-0.267 dB from the charge model). The summing nodes sum1 and sum2 ranked with the other signals, so in the
channel above array 2 the k5_p track ran beside the sum2_p track, and the k5_p spine ran between the k4_p and sum1_p
spines. That put 6.5 fF between k5_p and sum2_p, which acts as part of K5, and 2.7 fF between k5_p and sum1_p,
a delayed path from the first integrator's output back into its own input.

The summing nodes now take their tracks and spines inside the vss shields of the virtual grounds, in the order
vg1, sum1, sum2, vg2, so that each neighbour pair couples only a virtual ground to vcmi. The same
extraction then gives 3.1 fF between k5_p and sum2_p (the rectangle's own fringe), K5 to CB within 0.25% and K4 to CA
within 0.3% of design. The block keeps its size, and DRC and LVS stay clean.
