# Clock drivers oversized for their load, and slow runs at ff_cold

Every filter run at ff_cold took about 3.4 times as long as at tt. A 2 us run of benches/power.sp, in ngspice directly on the deck that `signoff sim` wrote, took 51.7 s at ff_cold against 18.7 s at tt, with 45,636 Newton iterations over 4,683 time points against 13,916 over 3,014. The extra points sat in the first few nanoseconds after each clock edge. With the clock generator replaced by ideal phase sources (0.2 ns edges), the same run took 12.4 s at ff_cold and 11.7 s at tt, so the cost lies in the clock generator.

The phase drivers had been sized for 0.5 ns edges into 0.7 pF at ss_cold. Measured in the filter at tt, a rising edge draws 103 fC from the p1 driver and 74 fC from the p1e driver, so those lines carried 57 fF and 41 fF with their 20 fF wire estimate. The drivers were about ten times too large, and at ff_cold they switched the lines in 90 ps and pulled them 60 to 110 mV past the rails.

The final drivers are now N 4 um and P 10 um (early lines N 3 um and P 7.5 um), with the predrivers scaled to match, and the long-run wire estimate of each phase line is 80 fF (about 1 mm between sections). In the clock generator alone, loaded with 0.2 pF a late line and 0.17 pF an early line, the edges take 0.54 to 0.85 ns at ss_cold and the non-overlap is 3.7 ns. With 0.12 and 0.10 pF at ff_cold, the edges take 0.13 to 0.35 ns and the non-overlap is 1.68 ns. The 2 us power run now takes 15.8 s at tt and 31.1 s at ff_cold.

The remaining factor of two at ff_cold is not a circuit fault. The same clock generator at tt and -40 C already takes 1.8 times the Newton iterations of tt at 27 C, because the steeper device curves at -40 C need more iterations at every transition, and neither smaller drivers, longer delay devices nor trapezoidal damping (xmu) changed that count.
