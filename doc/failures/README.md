# Design failures

Each note here is one attempt that failed, with its cause and its fix. The notes on single blocks (clock,
switches, bias, OTA, trim DAC) and on the filter are from the schematic, simulated with `signoff sim` at the
corner named during the first design session: the block notes from the blocks' own testbenches, now kept
in benches/blocks/ (`make blocks`), and the filter notes from the benches in benches/. The layout notes (layout-*) come from
`signoff run` and `signoff extract` on the drawn sections' configurations (signoff/biquad_hq.toml,
signoff/biquad_lq.toml and signoff/section1.toml) at the commit each names, and their capacitances from the
extracted layout.
