# Switch settling read on the opening edge

The first switch testbench read the charge on biquad_lq's K5 capacitor where p2e had fallen to 90% of the
supply. That instant already carries the charge that the opening switch injects, so it gave 931 ppm at ss_cold,
1720 ppm at tt and 2579 ppm at ff_cold, the fastest edges the worst (`signoff sim signoff/filter.toml tg`,
schematic, on commit ccfaf68). The testbench now reads 0.5 ns before p2e starts to fall, within 2 mV of the
supply, which gives 134 ppm at ss_cold, 26 ppm at tt and 13 ppm at ff_cold. The injection is the same in both
halves and is left to the common-mode feedback.

The same testbench at first tied the cores' CMFB outputs to vcmi in its phase-line load. Their refresh
capacitors then moved charge from vcmo to vcmi every period and pulled vcmo 19 mV low. Those ports now sit on
vcmo.

Once the clock drivers were made smaller, the testbench failed at the crossing of ss, 125 C, 1.62 V and low
resistors and capacitors (`make crossings` on commit d0b7b83). There p2e reaches the supply slowly, and the rising
p2 kicks it 2.2 mV back down, so the 2 mV threshold found that kick as the fall and read the charge before p2 had
closed (1.06e6 ppm). The fall is now found 20 mV below the supply, 13 ps into the edge at that crossing, and the
ss_cold figure is unchanged at 134 ppm.
