# Power-down by the bias pin

## 1. Design

The part is powered down by leaving IBIAS open. A 1 Mohm rppd from the pin
to GND discharges the pin and, through the follower, the gate line vbn in
about 1 us (vbn is under 25 mV 1.1 us after the fall at tt), and every sink
turns off with it. When the part is on, the pull-down takes 2.5 uA of the
100 uA bias current, and the reference finger is 2.89 um wide in place of
3 um so that the sinks keep their currents
(doc/notes/reference-width-compensation.md).

Two more changes keep power-down and enable clean. The island string
(2.95 k over 333 ohm, 900 uA, 0.1 VCC) runs through an hv NMOS switch whose
gate is the IBIAS pin, so it draws nothing in power-down and the island sits
at 0 V. At enable the pin passes 1.2 V some 10 ns before the sinks turn on,
and the island is at its level when vb_gm and the input followers fall. In
enf_s2d a 1.5 Mohm keeper from each follower output to GND holds the
followers at about 1.8 uA in power-down, so that only the last 0.5 V of
their fall is left for the enable step (doc/notes/enable-island-dip.md).

The elements added are listed below.

| block | element | value | purpose |
|---|---|---|---|
| enf_bias | xrpd | 1 Mohm rppd, IBIAS to GND | discharges the open pin |
| enf_bias | xmref | w = 2.89 um | makes up the pull-down's 2.5 uA |
| enf_bias | xmpd | hv NMOS 45/0.5 um, gate on IBIAS | switches the island string off |
| enf_bias | xrp1, xrp2 | 2.95 k and 333 ohm, 900 uA | island level with 300 ohm source resistance |
| enf_s2d | Xpop, Xpon | 1.5 Mohm rppd to GND | keep the followers' Vbe in power-down |

## 2. Figures

Every figure below is from `signoff sim signoff/ennfrac.toml BENCH --corner
CORNER -j 1` on the extracted core (enf_ppf and enf_gilbert, the other
blocks as schematics), at 3.3 V where the row says so.

The standby current is taken 4 us after IBIAS falls from 100 uA to 0, with
RFIN off, as the mean over the last 0.2 us (standby bench, rows idd_standby
and standby_vbn). It is listed below.

| corner | supply current | vbn at the end |
|---|---|---|
| tt | 3.61 uA | 3.4 uV |
| ss_cold | 3.19 uA | 2.8 uV |
| ff_hot | 4.11 uA | 2.0 uV |

Of these, about 3.5 uA is the two keepers. Supply current before the fall is
29.4 mA at tt, 3.3 V. The same run at tt with the pull-down left out of
enf_bias read 1161 uA, with vbn still at 454 mV and the IBIAS pin at 1.55 V
after 4 us, which keeps the island string on as well.

At enable, VCC and the -4 dBm input are present from the operating point and
IBIAS steps from 0 to 100 uA in 1 ns (enable bench, rows enable, enable_lock,
enable_stress and enable_lv_CORNER). Lock is counted from the step. The
least island voltage is the lowest of xppf.na and xppf.nb from the time vbn
passes half its final value. The figures are listed below.

| corner | setting | ratio error | lock | largest Vce | largest lv voltage (limit) | least island voltage |
|---|---|---|---|---|---|---|
| tt | high9.2_i7q7 | 0.00050 % | 34.99 ns | 1.168 V | 1.184 V (1.2) | 0.137 V |
| tt | low4.5_i7q7 | 0.00077 % | 34.95 ns | 1.164 V | 1.179 V (1.2) | 0.123 V |
| ss_cold | high9.2_i7q7 | 0.0018 % | 33.80 ns | 1.256 V | 1.068 V (1.08) | 0.096 V |
| ss_cold | low4.5_i7q7 | 0.0016 % | 34.07 ns | 1.253 V | 1.063 V (1.08) | 0.067 V |
| ff_hot | high9.2_i7q7 | 0.00048 % | 37.04 ns | 1.081 V | 1.299 V (1.32) | 0.165 V |
| ff_hot | low4.5_i7q7 | 0.00031 % | 36.71 ns | 1.076 V | 1.294 V (1.32) | 0.163 V |

The same bench at ss_cold with the corner's own 2.7 V supply, outside the
rows, read 0.0016 % and 0.00090 %, lock at 34.88 and 34.96 ns, 1.068 V and
1.063 V on the lv switches and 0.052 V and 0.023 V on the island
(high9.2_i7q7 and low4.5_i7q7, `--at vdd=2.7`). This case set the island
string's current (doc/notes/enable-island-dip.md).

In every enable run the largest lv voltage is a code switch's gate to bulk,
the gate pin's level, as in a power-up. With the pull-down alone the island
fell to -0.18 V at ss_cold and that row read 1.244 V.

The locked rows that the change can move were rerun at the corners listed
below. The earlier figures are those of the closing CI run of 7bc1fa1
(README, section 2), which ad0825e did not change; they were not rerun here.

| bench | corner | figure | 7bc1fa1 | now |
|---|---|---|---|---|
| function | tt | ratio_error_pct | 0.0010235 | 0.00020572 |
| function | tt | idd_ma | 27.911 | 28.599 |
| bias_loop | tt, ss_cold, ff_hot | peaking_db | 0, 0, 0 | 0, 0, 0 |
| stress, 3.3 V | tt | lv_max_v | 1.1773 | 1.1773 |
| stress, 3.3 V | ss_cold | lv_max_v | 1.0612 | 1.0613 |
| stress, 3.3 V | ff_hot | lv_max_v | 1.2925 | 1.2925 |
| stress, 3.3 V | ss_cold | vce_max_v | 1.3758 | 1.3783 |
| stress, 3.3 V, high9.2_i0q0 | tt | lv_max_v | 1.1784 | 1.1785 |
| stress, 3.3 V, high9.2_i0q0 | ss_cold | lv_max_v | 1.062 | 1.0622 |
| stress, 3.3 V, high9.2_i0q0 | ff_hot | lv_max_v | 1.294 | 1.2938 |
| stress, 3.3 V, high9.2_i0q0 | ss_cold | vce_max_v | 1.3799 | 1.3805 |

The startup bench at low4.5_i7q7, the slowest low-range setting, read
0.00095 % with lock at 43.07 ns at ss_cold and 0.00037 % with lock at
38.60 ns at ff_hot (7bc1fa1: 40.84 and 35.04 ns). Power-up now locks 2 to
4 ns later. The likely causes are the island string, which now waits for
the IBIAS pin, and the switch's gate on the pin; no run separated the two.
The ratio window opens at 68 ns. The other startup settings and corners were not rerun.

Outside those rows, spurs at tt, high9.2 chose code 4/4 with a worst I/Q
error of 0.1752 (7bc1fa1: 4/4, 0.175) and read fin/3 at -42.89 dBc, fin at
-45.38 dBc and the image at -40.79 dBc. Ripple at tt read -46.70 dBc
(7bc1fa1: -47.45 to -46.33 dBc over the three corners).

The supply current rises by 0.69 mA, the island string's 0.7 mA over the
former 200 uA string. The gate line's closed-loop bandwidth falls from 54 to
40 MHz at tt (63 to 47 at ss_cold, 47 to 35 at ff_hot) because the switch's
gate is on the IBIAS pin, the loop's dominant pole, and its peaking stays
0 dB.

## 3. Limits of this design

The island level still follows 0.1 VCC and is within 2 mV of its former
value at the three corners (operating point). The keepers set a floor of
about 3.5 uA under the 10 uA standby limit. The enable runs were made with
the core extracted and enf_bias and enf_s2d as schematics; no layout of
either exists yet.
