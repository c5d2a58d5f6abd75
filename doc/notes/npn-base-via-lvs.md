# npn13G2 base open after extraction: Via1 on the contact bar

Seen: LVS of a one-device trial array (the kit's fixed npn13G2 cell read with
`gds readonly true`, a Via1 and a Metal2 stub on each pad): "port B lacks 1
npn13g2 base", and the base well stood as a net of its own.

Cause: the base pad is almost all contact bar (Cont 1.65 x 0.16 um on a
1.85 x 0.24 um pad). Magic reads that bar as a base contact (pbasec) and the
Via1 above it as via1 on the same Metal1 area, and the two stacked contacts
do not join, so the Metal2 stub never reaches the base. The collector pad
happened to extract, but it is built the same way.

Fix: every pad gets a 0.6 um wide Metal1 tab that reaches 0.7 um past the
pad, and its Via1 sits at the tab's end, 0.48 um clear of the contact bar
(`collector_up` and `base_down` in layout/enf_gilbert.tcl). The trial array
and the block then matched.
