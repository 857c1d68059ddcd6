# Ends of temperature from the 27 C state

A trim sample reads the offset at -40 and 125 C after a reset. Each end started from the quiescent filter, every
OTA output at vcmo, every CMFB node at vbcm and every virtual ground at vcmi, and settled 7 us before its read
at 1.62 V. It now starts from the state that the 27 C part held with the chosen code. At the end of the 27 C
hold, before the span codes, the bench reads each of the 25 nodes that the quiescent start sets and its distance
from its reference at that instant (the end of phase 2). At each end the reset sets every node to that end's
own reference plus the same distance, so the integrator and CMFB capacitors carry the 27 C charge, and the end
settles 5 us before its read. Nothing else in the sample moves, so the 27 C figures are those of the 27 C part.

At 27 C the five OTAs' outputs sit 9 to 24 mV below vcmo and the virtual grounds 8 to 23 mV from vcmi, and the
quiescent start sets all of that to zero. The differential parts are small: in sample 2 the two nodes of a pair differ by
0.02 to 3.4 mV, and the settled state at 125 C lies within about 2 mV of the 27 C one, node by node. A read is
the mean over 19 clock periods, one period of biquad_hq's ring, but a ring that decays by half within the window
can leave about a tenth of its amplitude in the mean. So both starts leave reads that wander by 0.1 to 0.3 mV for
the first 8 us. From the 27 C state the wander is smaller, and the read at 5 us is nearer the settled offset
than the quiescent start's read at 7 us in 15 of the 16 cases run.

Runs: `signoff sim signoff/filter.toml trim --samples 8` at tt on a copy of commit d63169e and on the working tree
of this change. The settled offset is the mean of the 19-period reads at 12, 13 and 14 us from the quiescent
filter, with the chosen code (scratch runs of the bench's Filter class on each sample's netlist and seed). Those
reads still spread by up to 0.14 mV (sample 6 at -40 C). All offsets are in mV at the output.

| Sample | End | Settled | d63169e, 7 us from the quiescent filter | This change, 5 us from the 27 C state | 1.98 V, d63169e and this change |
|---|---|---|---|---|---|
| 1 | -40 C | +1.740 | +1.413 (-0.327) | +1.637 (-0.103) | +1.035, +1.013 |
| 1 | 125 C | +0.998 | +0.866 (-0.132) | +1.038 (+0.040) | +1.206, +1.173 |
| 2 | -40 C | -0.695 | -0.762 (-0.067) | -0.699 (-0.004) | -0.744, -0.751 |
| 2 | 125 C | +0.729 | +0.671 (-0.058) | +0.772 (+0.043) | +0.428, +0.417 |
| 3 | -40 C | +0.337 | -0.029 (-0.366) | +0.239 (-0.098) | -0.075, -0.108 |
| 3 | 125 C | +0.502 | +0.297 (-0.205) | +0.525 (+0.023) | +0.549, +0.502 |
| 4 | -40 C | +0.083 | +0.135 (+0.052) | +0.115 (+0.032) | +0.007, +0.030 |
| 4 | 125 C | +0.086 | +0.174 (+0.088) | +0.151 (+0.065) | +0.058, +0.062 |
| 5 | -40 C | +0.388 | +0.339 (-0.049) | +0.452 (+0.064) | +0.511, +0.468 |
| 5 | 125 C | -0.131 | -0.194 (-0.063) | -0.086 (+0.045) | -0.011, +0.003 |
| 6 | -40 C | -0.300 | +0.170 (+0.470) | -0.113 (+0.187) | +0.688, +0.690 |
| 6 | 125 C | +0.850 | +1.050 (+0.200) | +0.926 (+0.076) | +0.609, +0.632 |
| 7 | -40 C | +0.186 | +0.309 (+0.123) | +0.184 (-0.002) | -0.104, -0.092 |
| 7 | 125 C | -0.532 | -0.370 (+0.162) | -0.462 (+0.070) | -0.764, -0.772 |
| 8 | -40 C | +0.332 | +0.391 (+0.059) | +0.323 (-0.009) | +0.497, +0.518 |
| 8 | 125 C | +0.207 | +0.291 (+0.084) | +0.269 (+0.062) | +0.256, +0.278 |

At 1.98 V the two benches agree within 0.05 mV in every sample. At 1.62 V they are up to 0.28 mV apart
(sample 6 at -40 C), which is more than the 0.1 mV that a cut may move a figure, because the old reads are
themselves up to 0.47 mV from the settled offset. The new reads lie within 0.19 mV of it, and within 0.10 mV
in all but sample 6 at -40 C, where the settled reads spread most. Only in sample 5 at -40 C is the old read
the nearer (0.049 against 0.064 mV). The
worst trimmed offset of the mismatch run moves from 1.413 mV to 1.637 mV (sample 1 at -40 C and 1.62 V), against
the 5 mV limit.

Every figure of the 27 C part is the same in both runs, in all 8 samples:

| Sample | Code | offset_untrimmed | Offset at 27 C and 1.8 V | trim_step | span_positive, span_negative |
|---|---|---|---|---|---|
| 1 | +6 | -10.676 | +0.764 | 1.9745 | 29.129, -30.107 |
| 2 | -3 | +6.359 | +0.385 | 2.0296 | 30.545, -30.342 |
| 3 | +1 | -1.676 | +0.253 | 2.0121 | 29.281, -31.082 |
| 4 | +2 | -4.016 | -0.025 | 2.0449 | 30.587, -30.759 |
| 5 | +1 | -2.011 | -0.004 | 2.1392 | 31.373, -32.802 |
| 6 | -1 | +2.961 | +0.925 | 2.0425 | 30.763, -30.511 |
| 7 | -5 | +10.347 | -0.306 | 2.1050 | 31.352, -31.798 |
| 8 | -1 | +2.389 | +0.164 | 2.1114 | 31.266, -32.076 |

A sample now simulates 45 to 48 us in place of 49 to 52 us, 366 us over the 8 samples against 398 us.
trim_span runs no end of temperature and does not move. Other settles were tried on samples 1 and 2: from the
27 C state the read at 4 us was up to 0.30 mV from the settled offset (sample 1 at -40 C), and at 6 us up to
0.22 mV, so 5 us is the point where both samples read closest, not a bound. A fit of the offset and one
decaying mode to the record after the start read up to 0.11 mV off the settled offset even over 12 us of
record (sample 2 at 125 C), so the reads keep the 19-period mean.

The change was not taken. A cut may move an offset by at most 0.1 mV against the bench as it stood, and the
1.62 V reads moved by up to 0.28 mV, so the trim bench keeps its 7 us ends from the quiescent filter. Its reads at
1.62 V stay up to 0.47 mV from the settled offset, which the offset budget's 5 mV window absorbs. The runs above
were made on branch work after commit d63169e (commit 4570596) and are kept here as the record of the attempt.
