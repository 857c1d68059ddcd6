<!-- written by python3 -m filtertools.common_mode (make common-mode); edit the generator -->
# Output common mode

The filter runs from its quiescent state with its input at mid-supply, and the output common mode
(outp + outn) / 2 and vcmo are averaged at the falling clk edges from 4.05 to 4.95 us, on the netlists of
the model bench in the CI run of commit fd54aa4 (configuration signoff/filter.toml), biquad_hq extracted.

| Corner | vdd/2 | vcmo | vcmo - vdd/2 | Output common mode | Output - vcmo |
|---|---|---|---|---|---|
| tt | 0.9000 V | 0.8941 V | -5.9 mV | 0.8859 V | -8.1 mV |
| ss_hot | 0.8100 V | 0.8057 V | -4.3 mV | 0.7926 V | -13.1 mV |
| ss_cold | 0.8100 V | 0.8039 V | -6.1 mV | 0.7896 V | -14.2 mV |
| ff_cold | 0.9900 V | 0.9846 V | -5.4 mV | 0.9758 V | -8.8 mV |
