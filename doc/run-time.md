# Simulated time of the sign-off

Most of the sign-off's CPU goes into transient runs of the whole filter, at nearly the same cost a simulated
microsecond in every deck, so the simulated microseconds are the measure of what a cut saves. The table counts
them from the decks and benches of signoff/filter.toml at commit d63169e and after the start-up change of commit
ee02829 and the CMFB fault's move to its own bench, faults included. The start-up run is counted at its cost a microsecond relative to a deck
without XSPICE instances: Newton iterations a simulated microsecond of the start-up deck at tt against a 2 us
quiescent deck of the filter with ideal code sources (14614 and 5702 against 5949, design-failure note on the
start-up run's time step).

| Bench | Runs | A run, d63169e | Total, d63169e | A run, after | Total, after |
|---|---|---|---|---|---|
| passband | 4 corners | 14.1 us | 56.4 us | 14.1 us | 56.4 us |
| stopband | 4 corners | 13.1 us | 52.4 us | 13.1 us | 52.4 us |
| thd | 4 corners | 35.1 us | 140.4 us | 35.1 us | 140.4 us |
| psrr | 8 samples | 22.1 us | 176.8 us | 22.1 us | 176.8 us |
| power | tt | 5 us | 5 us | 5 us | 5 us |
| startup | 4 corners | 8.05 us at 2.46 times | 79.2 us | 6.05 us at 0.96 times | 23.2 us |
| trim | 8 samples | 49 to 52 us | 398 us | 49 to 52 us | 398 us |
| trim_span | 4 corners | 13 us | 52 us | 13 us | 52 us |
| model | 4 corners | 8 us | 32 us | 8 us | 32 us |
| CMFB fault, startup rerun | 4 corners | 8.05 us at 2.46 times | 79.2 us | moved to a bench of one OTA | 0 |
| sum | | | 1071 us | | 936 us |

The sum falls by 135 us, or 12.6%, short of the 20% that the plan asks for before biquad_lq and section1 are
drawn. The CMFB fault is counted as it will stand once it moves to its own 1 to 2 us bench of one OTA with its
CMFB and its section's load, which simulates no whole filter, so its four corners add about 8 us of one OTA
in place of 79 us. The OTA and logic faults run block and Icarus benches only. signoff/biquad_hq.toml adds
52 us of biquad_hq alone (hq_response, 13 us at four corners), unchanged. The drawn section1 and biquad_lq add
44 us each in their own configurations (s1_response and lq_response, 11 us at four corners, their records of 80
samples starting at 3.05 us, because their poles decay within 0.6 and 0.9 us).

What each cut does, with its figures against commit d63169e:

| Cut | Simulated time | Figures | Note |
|---|---|---|---|
| start-up deck keeps trtol at 7 under the register, and ends at 6.05 us | 79.2 to 23.2 us | settle_us moves by -0.34 to +0.28 us, register_code +5 at every corner | start-up run's time step |
| trim ends from the 27 C part's state, settling 5 us in place of 7 us | not taken (398 to 366 us) | 27 C figures unchanged, 1.98 V reads within 0.05 mV, but 1.62 V reads up to 0.28 mV apart, over the 0.1 mV that a cut may move an offset | ends of temperature from the 27 C state |
| psrr ripple brought in by an envelope | not taken | an earlier record reads up to 2.6 dB off | ripple envelope |
| stability operating points | not taken, AC only | 43 to 142 s of CPU a corner, unchanged | stability bench's operating points |
| CMFB fault on a bench of one OTA (a separate change) | 79.2 us to about 8 us of one OTA | | |

CPU, each process's own user and system time, on this session's 8-core machine shared with other work:

| Run | d63169e | After | How they ran |
|---|---|---|---|
| startup at tt, ss_hot, ss_cold, ff_cold | 225, 198, 172, 153 s | 52, 57, 62, 103 s | one after the other, under the same load |
| startup at tt | 216 s | 60 s | side by side |
| trim, samples 1 and 2 (52 and 49 us against 48 and 45 us) | 505, 465 s | 489, 441 s | side by side, each sample's pair started within a minute |
| trim_span at tt on this branch, register in Icarus (first column) against ideal code sources | 134 s | 105 s | one after the other |

The trim samples save 3 to 5% of their CPU against 8% of their simulated time. What a sample spends apart
from its transient steps (its operating points and the deck's loading) was not measured. The figures come from `signoff sim
signoff/filter.toml BENCH` on a copy of commit d63169e and on the working tree with the changes, every filter
row with biquad_hq from its extracted layout. CPU varies by about a quarter with the load on the machine, so
only runs started together compare closely.
