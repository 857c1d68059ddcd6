# Block testbenches at the corner crossings

Written by `scripts/crossings.py` (`make crossings`) from its run of commit 19b85fb on 2026-12-25. Every figure is from the schematic, with estimated wire loads.

The crossings combine the ends of the specified ranges that the four sign-off corners leave out. ss_cold_typical differs from ss_cold only in its typical resistors and capacitors.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typical | ss | 1.62 V | -40 C | typical |
| ff_hot_low_supply | ff | 1.62 V | 125 C | typical |
| ss_hot_rc_low | ss | 1.62 V | 125 C | low |
| ff_cold_rc_high | ff | 1.98 V | -40 C | high |

| Figure | Limit | ss_cold_typical | ff_hot_low_supply | ss_hot_rc_low | ff_cold_rc_high |
|---|---|---|---|---|---|
| ota.gain_db | at least 59 dB (66 dB planned) | 65.94 | 59.24 | 59.41 | 68.53 |
| ota_settling.settle_error_ppm | at most 100 ppm | 34.22 | 13.94 | 8.579 | 2.841 |
| tg.tg_error_ppm | at most 1000 ppm | 135.3 | 29 | 57.67 | 13 |
| clock_gen.nonoverlap_ns | at least 1.5 ns | 5.179 | 4.118 | 5.043 | 2.328 |
| clock_gen.early_to_late_ns | about 0.7 ns | 0.7149 | 0.6581 | 0.8311 | 0.3323 |
| clock_gen.edge_ns | at most 1 ns | 1.55 (missed) | 1.103 (missed) | 1.298 (missed) | 0.851 |
| bias.bias_change_pct | at most 2% | 0.7057 | 0.4037 | 0.5179 | 0.4632 |
