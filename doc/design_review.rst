Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through
it by hand and with small charge-equation models, and reported only faults they could show. A second set of
cases came from a later reading of the plan and the specification, and a third from two readings of the changed
plan and the first netlists, worked with the project's charge model and trim search. The tables below keep every
case that held, with the fix taken and the test or run that covers it. No limit of the specification was eased.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A trim current put into the output OTA cannot move the DC output, because the first integrator of
       biquad_lq has no damping and its charge balance fixes the output. A 1 mV offset there moves the output by
       2 uV, so the search runs to full code.
     - blocks offset_trimmed
     - The DAC drives the first OTA of biquad_lq. The charge model gives 2.43 V of output a volt of offset at
       that OTA and none at the output OTA.
     - ``test_offset_gain_of_the_trimmed_ota``, the trim bench (``step_mv`` and ``offset_trimmed_mv``)
   * - One iref pin feeding both the bias and the trim DAC splits 10 uA between two diodes, halving every OTA
       current and the trim span.
     - blocks offset_trimmed
     - bias gives a cascoded 10 uA copy on itrim; iref feeds bias alone.
     - startup (bias within 2%), the trim bench
   * - Sampling the output in the phase where it is not exact lets the continuous path through section1's C1 and
       both K3 capacitors lift the stopband to about -45 dB near 2.4 MHz, where the locked tones do not look.
     - loses the rejection from 1 MHz
     - The output is exact at the end of phase 1 (clk high). Benches sample at the falling edge of clk, and the
       ADC must sample there too.
     - stopband_extra (1.75 and 2.375 MHz in the stopband record), ``test_other_phase_lifts_the_stopband``
   * - The passband budget left out section1's C2 loading the anti-alias RC, the continuous input path, the
       resistor's rise to 125 C and part of the finite-gain loss. Recomputed, ss_hot reaches -0.53 to -0.57 dB
       at 500 kHz.
     - blocks passband_gain at ss_hot
     - Anti-alias of 2.0 kOhm and 9.2 pF. The passband is centred with +0.10 dB of DC gain in section1 and 1.2%
       more Q in biquad_hq, both written beside the capacitors.
     - passband_gain at every corner, ``test_centring_stays_in_its_allowance``
   * - CI does not fit at a realistic simulator rate. At 15 s a microsecond the trim sample runs 30 minutes.
     - blocks CI by time-out
     - The rate was measured (README, CPU time). The trim search runs in one ngspice process that stops,
       changes the code and resumes, so each step settles for 3 us only. The trim bench has minutes = 60.
     - CI's own time, the CPU table in the README
   * - The trim step follows the sheet resistance, so at res low the span falls short of 25 mV. A search that
       keeps a bit while the sign holds can end one step away. The offset budget summed to 5.7 mV.
     - blocks offset_trimmed
     - Span of 30 mV at typical. The search decides the sign at magnitude zero, then four bits, then keeps the
       better of M and M + 1.
     - offset_trimmed and offset_untrimmed in the mismatch run, ``test_trim_search.py``, and the trim_span
       rows (at least 25 mV each way) at every corner
   * - A short fractional unit capacitor shifts a ratio by 1.4% between cap low and cap high, because the MIM
       edge term moves from 0.055 to 0.245 um.
     - loses margin
     - Every capacitor is whole 50 fF units plus at most one rectangle of 1 to 2 units with the unit's
       perimeter-to-area ratio. The capacitor script gives a worst ratio error of 0.023% at the cap corners.
     - ``test_ratios_hold_at_cap_corners``, ``test_unit_split_keeps_perimeter_to_area``
   * - The output OTA sees 1.32 pF at a feedback factor of 0.46, not 1 pF, and at 0.5 mS it settles to only
       1e-3 in 40 ns.
     - loses margin
     - The OTA has an input pair of W = 140, L = 0.6 um on a 200 uA tail. In its own network with the 1 pF ADC
       input (benches/blocks/ota_settling.sp) it settles to 38 ppm 40 ns into phase 1 at ss_hot after a
       full-scale step, schematic. The error follows the input pair's gm, not the slew of the PMOS sources.
     - passband_gain; the ota_settling row (at ss_hot)
   * - The stability bench held only the integrating phase. In the hold phase biquad_lq's first OTA sees a
       feedback factor of 0.79 and 10% more load.
     - hides a real margin
     - The stability bench runs both switch states and prints the worse for each OTA.
     - dm_phase_margin, cm_phase_margin
   * - At ss_cold and 1.62 V an lvt transmission gate at vcmo conducts through its NMOS alone. The kit's models
       show the lvt PMOS still conducting there (21.9 kOhm um for the gate, 36.4 kOhm um for its NMOS alone).
     - risks settling and THD at ss_cold
     - Gates are sized on the 21.9 kOhm um figure, from the switches' own testbench on the schematic.
     - thd and passband_gain at ss_cold; the tg_settling row (at ss_cold)

Change after the review
-----------------------

The high-Q biquad differs from the plan in one element. The plan's form of biquad_hq is exact only if its
output holds still during phase 2, but the unswitched K3 capacitor lets the continuous input move it. Its damping
capacitor (K6) is therefore unswitched too, from the output to the first integrator, which makes the section
exact at the end of phase 1 with a continuous input. The section then realizes
(1 + K5 K6) z^2 + (K4 K5 - K5 K6 - 2) z + 1 in its denominator, the low-Q form with K6 replaced by the product
K5 K6, so the low capacitance spread is kept. The charge model reproduces the ideal cascade to 1e-6 dB
(``test_charge_model_reproduces_ideal_cascade``).

The change had its own independent review, which worked it through with a sub-phase charge model driven by a
continuous input and found no fault that loses margin. Its figures, all from hand models:

- The phase-1 samples of the sub-phase model match the design's charge model to 2e-13, with ideal OTAs and
  at 66 dB.
- The delay-free loop through K6 and K5 in phase 1 has a gain of -0.067 (negative feedback). It lowers the first
  OTA's phase-1 feedback factor from 0.85 to 0.73, and its slowest settling time constant changes from 1.15 to
  1.12 ns.
- Finite gain of 66 dB lowers Q by 0.62% (12.4/A), against the plan's 18/A for the switched form.
- Q's sensitivity to K6 is -0.98 (-1.02 in the plan's form), to K5 -0.50, to K4 +0.49.
- Stray capacitance from the second OTA's output to the first OTA's virtual ground on the same half subtracts
  from K6, so 1 fF adds 0.13 dB at 500 kHz. The layout must route it symmetrically, and the extracted ratio must
  be checked.

The k6_ratio row holds that ratio on the drawn block.

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A part trimmed on the tester loses its code at the first reset in the module, because the trim register
       resets to 0 and only the tester supplies a code. The offset returns to its untrimmed value.
     - defeats the production trim
     - The trim register must be loaded from non-volatile storage after every reset, before the output is used.
       rtl/trim_reg.sv reloads nv_code once after every reset, and the trim bench runs through it.
     - logic_bench, and the trim bench's ends of temperature, where the register reloads the chosen code
   * - Only the capacitors and switches of the high-Q biquad are drawn, so its OTAs and CMFBs never see layout
       parasitics at the folding nodes and inputs, which set its margin, settling and offset.
     - hides layout effects in the most sensitive section
     - biquad_hq is drawn whole, with its OTAs and CMFBs, by the layout script (``make layout``). Every row of
       the filter runs on its extracted netlist, and the hq_response bench simulates the extracted block alone
       against its charge model. ``make ota-offset`` compares the offset spread of a drawn OTA with the
       schematic's.
     - DRC and LVS of biquad_hq, hq_gain and k6_ratio at every corner, every row of the filter, the ota-offset
       target (outside CI)
   * - No bench measured the trim span. A dead weight-8 branch still lets the 8 mismatch samples pass, and the
       res-low span is never simulated.
     - hides a broken or short DAC
     - The trim_span bench measures the output shift at codes +15 and -15 from code 0 at every corner, and the
       trim bench does the same in every mismatch sample. The trim DAC's DC bench sweeps every code from -15 to
       +15 and reports the smallest step between neighbouring codes in LSB, which a dead or weak branch pulls
       below half an LSB.
     - trim_span_positive and trim_span_negative, trim_span_positive_samples and trim_span_negative_samples,
       trim_monotonic and trim_monotonic_samples, trim_step
   * - The ADC must sample in one phase, but the top has no phase output and the plan did not say which clk
       level makes it.
     - risks -44 dB near 2.4 MHz at ff_cold
     - Phase 1 is clk high, the output is exact at its end, and the ADC samples at the falling edge of clk
       (README, timing).
     - stopband_extra, benches sampling at the falling edge
   * - The datasheet must report in-band output noise from .noise and kT/C, but there is no noise bench, and
       the model's SNDR has no noise. The 100 fF capacitors of section1 alone limit a 0.8 Vpp tone to about
       64 dB.
     - missing datasheet figure, optimistic SNDR
     - A make target is to combine each OTA's .noise with the kT/C of every switched capacitor. Each OTA's
       noise must be integrated over its closed-loop bandwidth (about 220 MHz) and folded by the sampling,
       because integrating it over the passband alone understates its share by about 16 dB.
     - make noise (doc/noise.md): 987 uV rms at the output at tt, an SNR of 49.1 dB, and 12 to 18 dB
       between the folded share and the passband-only one

Cases from the drawn block and the CI budget
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The CPU plan did not add up. Its own column came to far more than the total it claimed, the planted
       faults rerun their rows at every corner, and the extracted block was left out, so CI would run past its
       limit on a two-core machine.
     - blocks CI on a two-core machine
     - The budget must come from measured rates. The planted layout fault is caught by LVS, so it needs no
       simulation, and the 27 C hold is one more step of the search run. The slow ff_cold runs came from clock
       drivers about ten times too large for their lines, which were resized; the rest of the difference at
       -40 C lies in the simulator's iterations (design failures, clock drivers at ff_cold).
     - the run-time table in the README, from a clean-clone CI run, and CI's own time
   * - The stability bench broke each loop between an OTA output and its network inside a section. In the
       drawn biquad_hq those nodes are inner nets of one flat extracted subcircuit, so four of the ten margins
       would have come from the schematic.
     - hides a fault in the loops that the layout changes most
     - The stability bench writes a copy of the netlist in which the output devices of each OTA drive a node of
       their own, in the extracted biquad_hq as in the schematic sections, and probes between that node and
       the network. Ports for those nodes were planned first and dropped, because they leave the drawn block
       open (see below).
     - dm_phase_margin and cm_phase_margin with biquad_hq extracted, ``test_every_ota_gets_its_own_nodes``
   * - LVS of the whole biquad_hq would meet the ideal wire loads that the shared leaf cells (ota, cmfb, tg,
       nswitch) carried on their ports. LVS refuses them, but section1 and biquad_lq still need those loads.
     - blocks LVS and every extracted row
     - The leaf cells hold devices only. The loads on their ports are placed in the schematic sections that
       instantiate them, and a load on an inner net is reached through a port (the folding nodes of biquad_lq's
       output OTA). biquad_hq takes its loads from extraction. Once section1 and biquad_lq were drawn, their
       schematics lost these loads too, and every row takes their wiring from extraction as well.
     - LVS of biquad_hq, and of section1 and biquad_lq on commit 34d0694
   * - The trim register had no clock in the module and no rule between the load from non-volatile storage and
       sle. With sclk and sle idle the code never loads, a load on the rising edge of nv_valid misses a warm
       reset, and a load that follows the level of nv_valid overrides every tester write, so the search sees
       one offset and programs a wrong code. Every transistor run drove trim4 to trim0 from ideal sources.
     - defeats the production trim in the module
     - The register must run on clk, with sle and nv_valid synchronised to it. A loaded flag cleared by reset
       lets nv_code load once while nv_valid is high, before or after reset is released, and a later sle edge
       wins. sclk to clk is a clock-domain crossing in the flow. The trim and startup benches must drive the DAC
       through the register. rtl/trim_reg.sv does so, and a tester write also sets the flag. The startup bench
       drives the DAC through it in Icarus. d_cosim does not run Icarus again after ngspice resets the circuit,
       so the trim bench runs each part of a sample in an ngspice process of its own through the register
       (design failure, trim register under d_cosim).
     - logic_bench and logic_reset (nv_valid before and after release, warm reset, sle after a load, shift with
       sle low), the flow rows, startup_register_code, the planted logic fault, and the trim and trim_span
       benches
   * - A stray of up to about 2 fF on K6 failed no row. A stray from a second output to the first virtual
       ground of the same half adds about 0.13 dB at 500 kHz for each femtofarad. The window of hq_gain, less
       the finite-gain error, still admits such a stray while the in-band peak rises to almost +0.3 dB. The
       mirrored halves make the two strays equal, not zero.
     - loses margin
     - A row of the project's own holds K6 to CA as extracted within 1% of the design ratio. Each second-output
       track that crosses the vg1 spine of its own half runs on across the other half's, so that each first
       virtual ground is crossed by both second outputs alike (biquad_hq layout, track plan).
     - k6_ratio, read from the extracted netlist by the hq_response bench at every corner,
       ``test_k6_counts_strays_of_both_outputs``
   * - At the measured simulator rates the CPU column still did not close. The eight trim samples cost more than
       planned, a monotonic check in the span bench would double its time, and a model fault caught on a model
       figure would rerun the whole model bench at four corners.
     - blocks CI on a two-core machine
     - The monotonic steps come from the trim DAC's DC bench, which takes seconds. The planted model fault is
       to be aimed at the ota_gain row and waits for the model. Smooth tone envelopes were tried on the
       stopband, thd and psrr records and dropped, because the start of the run rings the high-Q pole and THD
       moved by 4.4 dB (design-failure note on the smooth tone envelope). Those records keep their length.
       Looser simulator tolerances saved about 40% but moved THD by 16 to 18 dB, so they were dropped too
       (design-failure note on looser tolerances). The ring came from the cold start: the operating point left
       the OTA outputs near 0.1 V. The stopband and trim runs now start from the quiescent filter, with .ic
       voltages from an operating point of the references and the bias (design-failure note on the cold-start
       ring); the stopband record starts at 12 us and the trim sample is about 15 us shorter. A clock without
       breakpoints, the third attempt, halved the tt time but tripled ff_cold's and broke the figures
       (design-failure note on the smooth clock). The measured sum is in the README's run-time table; the
       budget is not closed.
     - trim_monotonic and trim_monotonic_samples, the run-time table in the README. The budget and the model
       fault stand open (signoff/pending, cpu-budget and model fault).
   * - The trim sample read the wrong code, input and clock. Taking the last search step as the 27 C hold
       printed the offset of M + 1 when M was chosen, in about half of all parts. Raising vdd alone to 1.98 V
       left the input sources below mid-supply and the clock at 1.62 V. The span codes, 30 codes apart, read
       low after 3 us. After each reset a register restarts at code 0.
     - loses margin on offset_trimmed and the span rows
     - The trim bench steps to the chosen code before the hold when the last probe was another code. It moves
       the supply, the input common mode and the clock's amplitude together, reads each span code 6 us after
       it is set, and the register reloads the chosen code through nv_code and nv_valid after each reset.
     - the code that the trim bench prints with each held offset, offset_trimmed, trim_span_positive_samples
       and trim_span_negative_samples, with the register driving the DAC.
   * - With the OTA outputs of biquad_hq brought out as ports, the drawn block was open. Its OTAs reached their
       capacitors only through a SPICE node, so the layout signed off was not the block that is integrated, and
       the coupling from the second OTA's own drain wiring to vg1 fell outside the K6 figure. Read in
       femtofarads, a 1% K6 row would also fail at three corners from the MIM's own spread.
     - loses margin, blocks the K6 row
     - Every connection of biquad_hq is drawn in metal, and the block has the 20 ports of its schematic. The
       stability bench makes its own probe nodes (see above). K6 is held as a ratio to CA, both extracted at
       the corner, with every net of the second output counted.
     - LVS of biquad_hq, dm_phase_margin and cm_phase_margin on the extracted block, k6_ratio
   * - The trim DAC's step target admitted samples that fail the span rows. A sample at 1.62 mV a step passes a
       step row of 1.6 to 2.4 mV but spans only 24.3 mV at code 15.
     - blocks a row of the project's own
     - Every sample's step is held within 1.75 to 2.3 mV, so that 15 steps span at least 25 mV and half a step
       keeps the quantisation term of the offset budget within 1.15 mV.
     - trim_step, trim_span_positive_samples and trim_span_negative_samples in the mismatch run

Cases from the sign-off's time and the rest of the signal path
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The CMFB fault patched the Xcmfb2 line of biquad_lq's schematic. Once biquad_lq is drawn and listed
       with its layout, the sign-off simulates its extraction, the patched copy simulates the same circuit as
       the clean one, and the fault is no longer caught. Aiming it at ota_settling would save nothing.
     - fails CI the day biquad_lq is drawn
     - A 2 us bench of biquad_lq's two OTAs with their CMFBs in their real load (benches/blocks/cmfb.sp) prints
       the output common-mode error after a 100 mV common-mode step, held at 10 mV by a row of the project's
       own. The fault now swaps vcmo and vbcm on the refresh switches of the CMFB cell and of the OTA cell's
       layout alike, so LVS still matches.
     - cmfb_common_mode at every corner, and the CMFB fault's entry in signoff/filter.toml
   * - Taking d_cosim out of the start-up bench to cut its cost would drop startup_register_code and the only
       sign-off run in which the register drives the DAC.
     - drops a row and the logic that acts during the run
     - The register stays. The cost came from ngspice lowering trtol from 7 to 1 for the whole circuit whenever
       an XSPICE instance is present. The deck sets xtrtol to 7, the tolerance of every other deck, and ends at
       6.05 us (design-failure note on the start-up run's time step).
     - startup and startup_register_code at every corner
   * - A 1.6 us settle of the trim probes leaves 0.4 mV on a one-code read and 3 mV on the first probe, because
       biquad_lq's pole decays with 0.88 us, so a probe near zero can take the wrong bit.
     - loses margin on offset_trimmed
     - The 27 C steps keep 3 us. Starting the ends of temperature from the 27 C state was tried and not taken,
       because it moved the 1.62 V reads by up to 0.28 mV (design-failure note on the ends of temperature).
     - offset_trimmed in the mismatch run, trim_step
   * - A THD record from the quiescent filter with a tone envelope repeats two recorded failures: records from
       12 to 19 us read 2 to 4 dB off the long record.
     - a cut that moves THD
     - The thd bench keeps its 35 us.
     - thd at every corner
   * - Run-minutes summed from wall times overstate the CPU, and two cores do not close with both sections
       drawn.
     - CI on a two-core machine
     - CPU is measured as the user and system time of .ci/run from GNU time, with each configuration's own
       figure printed by CI. The whole filter's simulated time was cut from 1071 to 936 us, 12.6% against the
       20% planned (doc/run-time.md). A slower two-core machine stays a recorded risk.
     - the README's run-time table from a named clean-clone run, and cpu-budget in signoff/pending

Cases from drawing biquad_lq and section1
-----------------------------------------

These cases came up while biquad_lq and section1 were drawn on the plan of biquad_hq. Each was found by a
check or in Magic's netlist of the section, and the design-failure notes named below give its cause.

.. list-table::
   :header-rows: 1
   :widths: 30 12 30 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - In section1 inn and inp swap heights on the axis, and both crossed on a met4 bridge. Each crossing took
       its layer from a count of the pair's crossings, which the rising net raised when it was drawn. In
       section1 the rising net is inn, which sorts first, so inp read the raised count, and the two were
       shorted.
     - blocks LVS and shorts the inputs
     - Both nets of one crossing take the same crossing number, whichever is drawn first, and one passes on
       met2 under the other's met4 (design-failure note on both nets of a crossing on met4). biquad_hq's GDS
       stayed the same on every layer and label.
     - lvs of section1 and biquad_hq, ``signoff run --only drc,lvs`` on commit 53a9e02, and of all three
       sections on commit 34d0694
   * - A vss spine ended at the highest vss track, so the two vss shields above the top channel's vss track
       floated, in section1's first draft and above OTA1 in biquad_hq and biquad_lq. In biquad_hq the lower
       one coupled 2.47 fF to each vg1 and 0.47 fF to each o1. LVS ignores a net with no device, and the
       shields coupled both halves alike.
     - a floating conductor beside both virtual grounds, unseen by the checks
     - draw_spines runs every vss spine on to every shield, for every section, since commit 34d0694
       (design-failure note on floating shields in the top channel). In biquad_hq vss to vg1, P less N, moved
       from +38.4 to +38.3 aF.
     - No check fails on a floating net. ``make extract`` on commit 421c40a holds no unnamed net in any
       section. After the fix, on commit 34d0694, lvs of biquad_hq matched and hq_response at tt gave hq_gain
       +0.036 to +0.092 dB, k6_ratio +0.108% to +0.152% and ripple_imbalance 38.3 aF
   * - biquad_lq's trimn port was labelled at the height that the net takes in the left half, but its only
       track lies in the right half, where it takes the other height of its pair. The label landed beside the
       metal, and trimn reached none of OTA1's folding-node devices.
     - blocks the trim in the drawn biquad_lq
     - A label on a track takes the net's height in the half where the track's left end lies (label_ports,
       design-failure note on the trim port labelled off its track).
     - lvs of biquad_lq, ``signoff run signoff/biquad_lq.toml --only drc,lvs`` on commits 9c1d4bc and 34d0694
   * - With biquad_hq's crossing order, section1's channels added as much vss coupling difference on vg as the
       OTA cell's own -39.3 aF, and the section read -76.5 aF from vss to vg, P less N (commit 4f90864).
     - loses margin on the psrr row (76.5 of 100 aF)
     - vg_p passes under vg_n on met2 at its first crossing and bridges it at the second (start_under,
       commit e350f69). vss to vg reads -1.9 aF, and the worst pair is vss to the summing node at +22.8 aF.
     - ripple_imbalance and s1_gain, ``signoff sim signoff/section1.toml s1_response`` at tt, ss_hot, ss_cold
       and ff_cold on commit e350f69 (22.8 aF, +0.026 to +0.058 dB) and at tt on commit 34d0694 (22.8 aF,
       +0.029 to +0.051 dB)
   * - The OTA cell kept its folding nodes inside, but biquad_lq's trim DAC feeds the folding nodes of its
       first OTA, so a biquad_lq built from the cell had no way to reach them.
     - blocks the trim in the drawn biquad_lq
     - fold_p and fold_n are ports of the cell on met4 at its top edge, under out_p and out_n (commit 2d9c366).
       biquad_lq wires OTA1's to trimp and trimn, every other placement leaves them unconnected, and
       ripple_imbalance counts trimp and trimn among biquad_lq's pairs.
     - lvs of biquad_hq on commit 2d9c366 and of all three sections on commit 34d0694, lq_gain and
       ripple_imbalance from ``signoff sim signoff/biquad_lq.toml lq_response`` at tt on commit 34d0694 (trim
       DAC at code zero)
   * - The filter with section1 and biquad_lq listed as drawn cells: the CMFB's refresh plates in the OTA cell
       couple more to p1b and p2b than to p1 and p2 (2.03 against 1.64 fF, 2.35 against 1.70 fF), so every
       OTA's output common mode ends 25 to 28 mV above vcmo, and the switched capacitors lift vcmo by 24 mV
       through the divider's 50 kOhm. biquad_lq's first OTA, with the trim DAC at code +5, ends 47 mV above.
     - fails startup at every corner (window 20 mV)
     - None yet. The filter keeps section1 and biquad_lq from their schematics (signoff/pending,
       filter-on-drawn-sections). Equal coupling of the CMFB switches to each clock and its complement, and a
       stiffer vcmo, are the fixes in view (design-failure note on the start-up common mode).
     - startup in the whole signoff run of a clean clone of commit 6ba29fd (not settled at 6.05 us), and copies
       of its tt deck with the couplings removed (6.7 to 18.5 mV) or the clock couplings alone removed (10.0 to
       29.7 mV)
   * - biquad_lq's sum1 wiring (60.4 fF) is switched between vcmi and vg1 like K1 and K4, so it adds to the
       gain from the first OTA's offset to the output, from 2.43 to at most 3.64, and the trim step grows with it.
     - fails trim_step (2.3 mV at most)
     - None yet. The DAC's step copy narrows by about 2.0 / 2.81 once the filter simulates biquad_lq drawn
       (design-failure note on the trim step on the drawn biquad_lq).
     - trim_step in the same run (2.72 to 2.87 mV in the 8 samples), trim_span at tt on commit 6ba29fd, drawn
       +-42.11 mV and schematic +-30.25 mV
   * - The drawn wiring loads biquad_lq's output OTA (outputs 214 fF each, vg2 153 fF, sum2 68 fF, against 4 to
       15 fF of estimated loads) and couples its switching into the shared bias lines, so the output settles 40 ns
       into phase 1 to 1447 ppm at ss_hot.
     - fails ota_settling (100 ppm at most)
     - None taken. Eleven sizings of the OTA's tail, sinks, output branch and CMFB on copies of the extracted
       netlist and one built sizing reached 674.7 ppm at best and lost cmfb_common_mode (design-failure note on
       the output OTA's settling behind the drawn wiring). Ideal 100 pF on the five bias lines brought a sizing
       from 663 to 135 ppm, so the bias lines' impedance is where the fix lies.
     - ota_settling in the same run (1446.8 ppm), and the runs of that note
   * - With section1 and biquad_lq drawn, THD at ss_cold misses the -70 dBc stretch.
     - stretch only
     - None yet. The datasheet and README name the miss beside the stretch figures.
     - thd in the whole signoff run of commit 6ba29fd (-65.9 dBc)
