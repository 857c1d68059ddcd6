# Output OTA settling behind the drawn wiring of biquad_lq

Once biquad_lq was simulated from its extraction, its output OTA missed the settling row. On commit 6ba29fd,
`signoff sim signoff/filter.toml ota_settling --corner ss_hot` (extracted biquad_lq, fingers merged) gives
1446.8 ppm against the limit of 100 ppm, and the same bench gives 3821.2 ppm at ss_cold. The schematic of the
same section gives 20.2 ppm at ss_hot (the same command with `--schematic`). The row is still missed, and the OTA
cell keeps its sizes. The attempts below are recorded so that the next change can start from them.

| Phase 1 from | Output step | Error 40 ns in |
|---|---|---|
| 6.01 us | 34.8 mV | 1446.8 ppm |
| 7.01 us | 85.5 mV | 128.7 ppm |
| 8.01 us | 120.8 mV | 558.6 ppm |
| 9.01 us | 141.9 mV | 829.6 ppm |
| 10.01 us | 150.3 mV | 1017.4 ppm |

## Cause

The extraction puts far more wiring on the section's nodes than the schematic's wire loads of 4 to 15 fF. Each
output carries 214 fF, o1 187 fF, vg1 170 fF, vg2 153 fF, each folding node 90 fF, sum2 68 fF and each CMFB node
145 fF, most of it to the vss shields (extracted biquad_lq of commit 6ba29fd).

The error is not one settling mode. Reruns of the bench with the OTA nodes saved (copies of the run folder
with a tail of 192/2 and sinks of 67.7/1, in OTA2 alone and in both OTAs) show a fast mode that falls by about 3.5
times every 5 ns and is below 5 uV at 40 ns. What is left at 40 ns is a slower residue of 4 to 40 uV, with a time
constant near 17 to 20 ns in both OTAs' case, and it appears in every phase whatever the step. Against the 35 mV
step of the first phase it gives most of the figure.

The residue follows the shared bias lines. Ideal 100 pF capacitors on all five bias lines (vbn, vbnc, vbp, vbpc,
vbt) of the copy with both OTAs changed took the error from 663 to 135 ppm, and on vbt alone from 663 to 681 ppm.
With the tail of 96/1 below, vbpc alone took it from 345 to 293 ppm, and vbn, vbnc and vbp together changed the
residue's sign (537 ppm). These capacitors are a diagnosis, not a design option.

Note also that the OTA's gm alone does not set the figure. The same tail and sinks in OTA2 only gave 115 ppm, but in
both OTAs with the common-mode replica of the bias block scaled alike they gave 663 ppm. In the 115 ppm case the
replica no longer matched OTA2, and OTA2's output common mode settled at 0.876 V, against 0.809 V when it matched.

## Attempts

The first group was run on copies of the ss_hot run folder of commit 6ba29fd, with the OTA devices of the extracted
biquad_lq and the bias block's common-mode replica scaled in the copy, so the wiring stayed that of the drawn
cell. Sizes are W/L in um. The bias block's tail diode moves with the tail wherever its length changes. OTA2 alone
is no design option, because every section places the same cell, but it shows how much OTA1 and the replica add.

| Change | ota_settling at ss_hot |
|---|---|
| None | 1446.8 ppm |
| OTA2 only, tail 192/2, sinks 67.7/1, replica unchanged | 114.9 ppm |
| The same with the replica scaled | 327.4 ppm |
| Both OTAs, replica unchanged | 321.8 ppm |
| Both OTAs and the replica, tail 192/2, sinks 67.7/1 | 663.3 ppm |
| Tail 160/2, sinks 58.2/1 | 867.1 ppm |
| Tail 224/2, sinks 84.1/1, PMOS sources 160/2 and cascodes 213/1 (40 uA output branch) | 583.6 ppm |
| Tail 192/2, sinks 72.9/1, 40 uA output branch | 666.9 ppm |
| Tail 192/2, sinks 67.7/1, CMFB devices 6/0.5 | 579.9 ppm |
| Tail 192/2, sinks 67.7/1, CMFB devices 8/0.5 | 528.2 ppm |
| Tail 96/1, sinks 67.7/1 | 344.7 ppm |
| Tail 96/1, sinks 67.7/1, CMFB devices 8/0.5 | 499.7 ppm |

The OTA's own gain bench (`signoff sim signoff/filter.toml ota --corner ss_hot` on a copy of its run folder with the
same sizes) gave 60.61 dB for tail 192/2 with sinks 67.7/1, 59.67 dB with the 40 uA output branch, 60.81 dB with CMFB
devices of 6/0.5 and 60.85 dB for tail 96/1.

The best of these, tail 96/1 with sinks 67.7/1, was then built. The OTA cell drew the tail halves as 4 x 12/1 and
each sink as 6 x 11.3/1 (67.8/1), the bias block's tail diode became 3.2/1, and the replica's tail and sink became
24/1 and 33.9/1. The cell shrank from 159.2 x 130.7 um to 151.2 x 125.7 um. DRC and LVS passed on biquad_hq,
biquad_lq and section1 (`signoff run signoff/NAME.toml --only drc,lvs`). The figures below are from `signoff sim` with
the sections extracted from that build, on commit 6ba29fd with these sizes applied.

| Row | Bench and corner | Commit 6ba29fd | Built attempt |
|---|---|---|---|
| ota_settling | ota_settling, ss_hot | 1446.8 ppm | 674.7 ppm |
| ota_gain | ota, ss_hot | 60.33 dB | 60.85 dB |
| trim_span_positive and negative | trim_span, tt | +42.11 and -42.11 mV | +33.00 and -33.00 mV |
| power_tt | power, tt | 2.83 mW | 3.51 mW |
| dm_phase_margin, cm_phase_margin | stability, ss_cold | 70.30 and 84.96 deg | 65.82 and 85.57 deg |
| cmfb_common_mode | cmfb, ss_cold | 3.81 mV | 18.33 mV (missed) |
| none | bias, ss_hot (bias_change_pct) | 0.53% | 1.80% |
| ota_settling | ota_settling, ss_cold | 3821.2 ppm | 3427.5 ppm |
| lq_gain | lq_response, ss_hot | -0.101 dB | -0.103 dB |
| ripple_imbalance | lq_response, ss_hot | 27.0 aF | 38.5 aF |
| hq_gain | hq_response, tt | +0.092 dB | +0.091 dB |
| ripple_imbalance | hq_response, tt | 38.3 aF | 36.2 aF |

The built attempt gave about twice the error of the same sizes in the copy, where the wiring was still that of the
old cell, and it lost the cmfb row. Neither was traced further.

## Outcome

No sizing of the OTA cell tried here meets the settling row without losing another, so the cell keeps its sizes.
The residue runs mostly through the bias lines rather than through the OTA's gm, so the next attempt should look
at the bias block's impedance on vbpc, vbnc, vbn and vbp and at the wiring's coupling to them.
