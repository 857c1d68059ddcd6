<!-- written by python3 -m filtertools.common_mode (make common-mode); edit the generator -->
# Output common mode

The filter runs from its quiescent state with its input at mid-supply, and the output common mode
(outp + outn) / 2 and vcmo are averaged at the falling clk edges from 4.05 to 4.95 us, on the netlists of
the model bench in the CI run of commit 43ba0f9 (configuration signoff/filter.toml), biquad_hq extracted.

| Corner | vdd/2 | vcmo | vcmo - vdd/2 | Output common mode | Output - vcmo |
|---|---|---|---|---|---|
| tt | 0.9000 V | 0.9021 V | +2.1 mV | 0.9077 V | +5.6 mV |
| ss_hot | 0.8100 V | 0.8122 V | +2.2 mV | 0.8124 V | +0.2 mV |
| ss_cold | 0.8100 V | 0.8131 V | +3.1 mV | 0.8152 V | +2.1 mV |
| ff_cold | 0.9900 V | 0.9946 V | +4.6 mV | 0.9990 V | +4.4 mV |
