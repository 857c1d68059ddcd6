# Model figures under the planted OTA fault

The planted OTA fault (tests/faults/ota_cascode_length.patch) draws the OTA's NMOS cascodes at 0.15 um in place of
0.6 um. In CI it is caught by the OTA block bench's gain row (ota_gain), so only that short bench reruns at every
corner. To show that the slip also moves the model, the model bench was run once at tt with and without the patch,
on copies of commit 394bdc4 with biquad_hq extracted (`signoff sim signoff/filter.toml model --corner tt`).

| Figure of the model bench | Without the fault | With the fault |
|---|---|---|
| OTA DC gain (ota_gain_db) | 66.21 dB | 50.47 dB |
| model gain at 500 kHz in steady state (model_steady_gain_db) | -0.148 dB | -0.466 dB |
| model gain at 500 kHz over the bench's window (model_gain_db) | -3.630 dB | -3.911 dB |
| transistor gain over the same window (transistor_gain_db) | -3.701 dB | -3.899 dB |
| model minus transistors (gain_error_db) | +0.072 dB | -0.012 dB |
| closed-loop bandwidth of the output OTA (closed_loop_mhz) | 73.1 MHz | 70.8 MHz |

The lost gain lowers the Q of both biquads, so the steady-state gain at 500 kHz falls by 0.32 dB in the model.
The transistors fall with it, so model_agreement still holds under the fault. That is the model doing its job,
and the reason the fault is aimed at the gain row rather than at the model row.
