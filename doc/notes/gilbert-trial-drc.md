# Gilbert layout trials: small DRC faults and their fixes

Three faults met in the one-device trial arrays before the block was placed
are listed below, each with its fix in layout/enf_gilbert.tcl.

| rule | seen | cause | fix |
|---|---|---|---|
| M2.d (area 0.144 um2) | 8 errors on a 4-finger sg13_hv_nmos | the generator puts a Via1 and a 0.28 x 0.29 um Metal2 pad on every gate contact | `viagate 0`, one row of gate contacts (`topc 1 botc 0`) joined on Metal1 (`conn_gates 1`), and one Metal1 tab with its own Via1 for vbn |
| Cnt.c, M1.c1 | on a 0.3 um wide substrate tap | a 0.2 um contact strip leaves too little Activ and Metal1 around the cut | substrate taps are 0.6 um of pSD with the contact strip 0.1 um inside it on every side |
| M2.b (notch) | at a base stub | the stub ended 0.015 um short of its Via1 area, leaving a notch | each wire is drawn through the centre of the vias at its ends (`vwire`, `hwire`) |

Vias are painted as 0.29 um squares. Magic then writes exactly one 0.19 um cut
in the middle, with 0.05 um of both metals around it, which meets the end-cap
rules on every side.
