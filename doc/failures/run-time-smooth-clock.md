# A smooth clock without breakpoints

The third attempt at the run time of the sign-off (after the tone envelope and looser tolerances, in their own
notes). ngspice spends most of its time points at the clock edges: in a 4 us run of the whole filter at tt
(`signoff sim`, working tree of commit 1abae35, input at its common mode, quiescent start) it accepted 93 time
points a clock period, nearly all within 10 ns after each edge of the fixture's clock, and rejected another 25%.
A pulse source sets four breakpoints a period, and ngspice restarts its step small after each.

Tried: the fixture's clock as a behavioural source, 0.5 v(vdd) (1 + tanh(43.8 sin(2 pi 10 MHz (t - 0.5 ns)))),
the same 0.8 ns edges (10 to 90%) and the same falling edge at 50.5 ns, with no breakpoint.

| Corner (4 us) | Pulse clock | Smooth clock |
|---|---|---|
| tt | 4978 time points, 23697 iterations, 67.9 s | 2057 time points, 11704 iterations, 33.8 s |
| ff_cold | 6458 time points, 46226 iterations, 119.2 s | 7695 time points, 104571 iterations, 328.1 s |
| ss_cold | | 3471 time points, 28063 iterations |

The tt run took half the time, but ff_cold took 2.8 times as long, with 13.6 Newton iterations a time point,
and the whole decks at tt with the smooth clock gave a THD of -30.4 dBc (against -85.5 dBc), a passband gain of
-0.83 dB at 375 kHz (against -0.03 dB) and stopband gains of -38.6 and -44.8 dB (against -51.7 and -63.9 dB).
Why the figures moved so far was not looked into further (the steps at the phase edges grew, and so did the
Newton iterations at -40 C); the pulse clock stays.

The same runs give the cost of the drawn block: at tt the schematic of biquad_hq took 24063 iterations in
49.7 s, the extracted one 23697 iterations in 67.9 s, 38% more a Newton iteration. The extracted block holds
236 transistors, one for each finger, against about 140 in its schematic, and 746 capacitors.
