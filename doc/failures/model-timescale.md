# Model files without a time unit

In the first run of the real-number model, the filter output stayed near 1 nV for a 0.1 V input. Icarus gives a module without a `timescale` directive a unit of 1 s, so the anti-alias RC read the time since its last step in seconds while the testbench counted nanoseconds, and its capacitor barely charged. Every file of model/ now sets `timescale 1ns / 1ps`, and the model matched the charge model within 1e-6 dB at 100 kHz to 2.5 MHz with ideal amplifiers.
