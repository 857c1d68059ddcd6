# Start-up run's time step under XSPICE

The start-up bench keeps the trim register in Icarus through d_cosim, and cost about 2.4 times as much a
simulated microsecond as the passband deck. Any XSPICE instance did it: one adc_bridge on a grounded source in
a 2 us deck of the filter with ideal code sources took 8478 time points against 2498 without it (trim register
under d_cosim note). The bridges' 1 ns edges and their events are not the cause. ngspice prints the cause in
the log of every such run: "Reducing trtol to 1 for xspice 'A' devices". When a circuit holds any XSPICE
instance, ngspice lowers the truncation-error tolerance trtol from its default of 7 to 1 for the whole circuit,
unless the variable xtrtol is set. The filter's time step at the clock edges is set by truncation error, so every
step there shrank, about 5.5 times (median 0.042 ns against 0.232 ns within 10 ns after a clock edge).

Runs, 2 us from the quiescent filter at tt with the input at its common mode and ideal code sources, one
after the other in plain ngspice on the netlists of commit d63169e (scratch decks):

| Deck | Time points (accepted) | Newton iterations | Analysis time |
|---|---|---|---|
| no XSPICE instance | 2498 (1872) | 11898 | 15.0 s |
| one adc_bridge on a grounded source | 8478 (5985) | 30864 | 32.9 s |
| the same, `set xtrtol=7` | 2498 (1872) | 11898 | 16.2 s |

With xtrtol at 7 the bridge's deck takes exactly the time points of the deck without it, and its output
differs from it by at most 3 pV.

Fix: the start-up deck sets xtrtol to 7, the tolerance that every other deck of the sign-off runs with, and
ends at 6.05 us in place of 8.05 us, 1 us past the 5 us limit, so that a settle time up to the limit is seen to
hold. A run that has not settled at its end prints its length, 6.05 us, which fails the row as before. The
trim bench sets the same variable, and its register mode's trim_span at tt then took 134 s of CPU against 105 s
with ideal code sources, where it had taken 563 s against 160 s.

The whole start-up deck at tt, run to 8.05 us with rusage in plain ngspice (scratch copies of the bench's deck
of this change, with and without the variable):

| Start-up deck at tt, 8.05 us | Time points (accepted) | A clock period | Newton iterations | Analysis time |
|---|---|---|---|---|
| trtol lowered to 1 (commit d63169e) | 32185 (22737) | 400 (283) | 117645 | 198.5 s |
| xtrtol 7 | 9529 (7172) | 118 (89) | 45902 | 72.8 s |

The passband-like 2 us deck above takes 125 time points a clock period (94 accepted), so the start-up run is
back at the rate of the decks without the register.

The sign-off's start-up bench at its four corners (`signoff sim signoff/filter.toml startup`, commit d63169e
against this change, the four corners of each one after the other under the same load, and one more pair at tt
started together). CPU is each ngspice process's own user and system time.

| Corner | settle_us, d63169e | settle_us, this change | Moved | register_code | CPU, d63169e | CPU, this change |
|---|---|---|---|---|---|---|
| tt | 2.263 | 1.921 | -0.342 us | +5, +5 | 225 s | 52 s |
| ss_hot | 2.692 | 2.779 | +0.088 us | +5, +5 | 198 s | 57 s |
| ss_cold | 2.945 | 2.966 | +0.020 us | +5, +5 | 172 s | 62 s |
| ff_cold | 2.202 | 2.485 | +0.283 us | +5, +5 | 153 s | 103 s |
| tt, a second pair side by side | 2.263 | 1.921 | -0.342 us | +5, +5 | 216 s | 60 s |

The run length does not move the figure: the same deck run to 8.05 us gives 1.92141 us at tt, as at 6.05 us.
The tolerance does. The settle time is the last time the worst output common mode leaves its 20 mV window, and
at tt that error falls through 20 mV at about 10 mV a microsecond, so a small change of the error moves the
crossing a long way. The worst common-mode error that the run settles to is itself 2.2 mV apart between the two
tolerances (10.57 mV against 8.34 mV from vcmo at 8.05 us). Every other deck of the filter runs at trtol 7, so their
common modes and charge-injection offsets carry the same numerical error. The row keeps at least 2 us of
margin at every corner with either tolerance.
