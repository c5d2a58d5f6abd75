# Filter layout: second gate contact of the kit's MOS generator

Seen: in the one-unit test layout, M2.b (Metal2 space 0.21 um) failed twice
at the foot of the 6 um switch, between the source-to-resistor link and a
Metal2 pad that the script had not drawn.

Cause: sg13g2::sg13_lv_nmos draws a gate contact at both ends of the finger
by default (topc 1, botc 1); the bottom one sat 0.1 um from the source link.
A via pad on the top contact also came within 0.2 um of the drain strip.

Fix: every generated MOS in layout/enf_ppf.tcl has botc 0, and the gate's
via2 sits on a 0.5 um Metal2 stub above the contact, clear of the strips.
