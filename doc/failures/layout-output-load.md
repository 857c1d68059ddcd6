# Second outputs in both spine fields

To let each first virtual ground see both second outputs alike, outp and outn first had spines in both fields, side
by side, and their tracks ran the whole width of every channel they used. `signoff extract signoff/biquad_hq.toml`
on commit ce79ae6 gave 305 fF of wiring on outp, 130 fF of it to outn, against the 13 fF that the schematic's wire
loads had assumed. Each output now has one spine, in its own half's field, with a free place on either side of its
spine and tracks, and only the tracks that cross their own half's vg1 spine run on across the other vg1 spine. That
gives 164 fF on outp and 168 fF on outn, with 12 fF between them, while the routing couples each first virtual
ground to the two second outputs within 0.03 fF of each other (doc/layout.md).
