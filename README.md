# ennfrac: divide-by-1.5 LO generator on IHP SG13G2

ennfrac turns a 4.5 to 9.2 GHz synthesizer output into a tone at exactly 2/3 of
its frequency. It is a semidynamic (regenerative) fractional divider: an
image-rejection mixer multiplies the input, split into I and Q by a tunable RC
polyphase filter, with fout/2 in quadrature from a static divide-by-2 that the
mixer output clocks. The mixer keeps the lower sideband, fin - fout/2 = fout,
so fout = 2 fin/3. The filter's resistors are switched per branch for the two
input ranges and its capacitors are trimmed by a 3-bit I code and a 3-bit Q
code, both with sg13_lv NMOS switches on a filter island held near 0.3 V.
Everything is hand-written SPICE on the kit's npn13G2, sg13_hv_nmos,
sg13_lv_nmos, rppd and cap_cmim devices.

## 1. Block diagram

```
 RFIN ──50Ω──► enf_s2d ──AC──► enf_ppf (0.3 V island) ──AC──► enf_gilbert I ─┐
 single-ended   diff pair       R: range (switched)            enf_gilbert Q ─┤ summed in
                + followers     C: I/Q trim (CI, CQ)              ▲ LO I ▲ LO Q ▼ enf_mixload
                                                                  │      │   (loads, followers)
                                              enf_latch M ──► enf_latch S ◄──┤ clock = fout
                                              └───── enf_div2 (fin/3) ◄──────┘
                                                                             ▼
 IBIAS ─► enf_bias: gate line vbn, vb_in, vb_gm, vppf                 enf_outbuf ─► RFOUT
```

The leaf blocks are `spice/enf_*.spice`, one subcircuit a file; `enf_irm`,
`enf_div2` and `enf_top` only wire them.

## 2. Pins

The pins and their levels are listed below.

| pin | function | level |
|---|---|---|
| VCC, GND | supply | 2.7 to 3.3 V, -40 to 85 C |
| RFIN | input, 50 ohm terminated on chip | -4 dBm from 50 ohm, 0 V DC |
| RFOUT | output, 50 ohm back-terminated open collector | into 50 ohm through a DC block |
| IBIAS | bias current in | 100 uA |
| RANGE | 1 = high range 6.5-9.2 GHz, 0 = low range 4.5-6.5 GHz | 0 / vlogic (1.08-1.32 V), 50 kohm pull-down |
| CI2..CI0, CQ2..CQ0 | I and Q trim codes, binary 0-7 | 0 / vlogic, 50 kohm pull-down |

## 3. Results

RESULTS_INTRO

RESULTS_TABLE

## 4. Use

`make` runs the function testbench (power-up with 6.0 GHz present, low range,
code 4/4) at the typical corner and prints its figures. `make test` is the
project's test: the Python measurement tests, then `signoff run
signoff/ennfrac.toml` whole, then the open items of `signoff/pending`. CI runs
`.ci/run`, which installs what the tests import and calls `make test`.

The project needs `signoff`, the sign-off command of this machine, with
ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. The last line that `signoff`
prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

While designing, one bench runs at one corner with
`signoff sim signoff/ennfrac.toml BENCH --corner tt` (add `--at point=high9.2`
or `--at setting=low4.5_i0q7` where the rows name one). The block benches
`blk_frontend`, `blk_mixer`, `blk_divider` and `blk_outbuf` under
`benches/blocks/` are run this way by hand; no row uses them, so sign-off does
not run them.

## 5. Testbenches

Every whole-circuit testbench drives RFIN from a 50 ohm source (0.4 V EMF,
-4 dBm available) with a 50 fF pad estimate, RFOUT into 50 ohm through 20 pF,
IBIAS from a current source with 1 pF, and each logic pin from its level
through 1 kohm. The benches are listed below.

| bench | kind | what it runs | prints |
|---|---|---|---|
| function | deck + post | power-up (VCC ramp 50 ns) at 6.0 GHz, low range, code 4/4, 110 ns | ratio_error_pct, idd_ma, lock_ns |
| spurs | command | AC trim search over the 64 codes, then 40 ns from the operating point with the chosen code and with each code moved by one | ratio_error_pct, third_dbc, fin_dbc, image_dbc, pout_dbm, floor_dbc, code_i, code_q, image at code +-1 |
| ripple | command | trim, then 30 mVpp 250 MHz on VCC at 6.0 GHz, 16 ns window | sideband_dbc |
| startup | command | power-up at a band edge with extreme codes, no trim, 100 ns | ratio_error_pct, lock_ns |
| stress | command | power-up to lock at the row's supply, 100 ns | vce_max_v, lv_max_v, and the devices that set them |
| bias_loop | deck | closed-loop AC response of the gate-line follower loop | peaking_db |

The ratio is taken from interpolated zero crossings a whole number of fin/3
periods apart (2M periods of fout, M of the LO), after a settle test that
requires every LO period to lie within 0.2 % of 3/fin to the end of the run;
at most 48 periods are used, so one slipped cycle reads at least 1 %. Spurs
come from a transform over the same window of whole fin/3 periods.

CPU_INTRO

CPU_TABLE

## 6. Open items

Everything not met or not built yet is listed, with its reason, in
`signoff/pending`, which `make test` prints. The design review and the test
that covers each finding are in `doc/design_review.rst`; design failures met
on the way, with cause and fix, are in `doc/notes/`; the Vce of every npn13G2
is tabulated in `doc/levels.md`.

## 7. Layout of the repository

The folders are described below.

| folder | contents |
|---|---|
| spice/ | the blocks, one subcircuit a file |
| benches/ | whole-circuit decks and command benches; blocks/ holds the block benches |
| enfmeas/ | Python measurements (ratio, spectrum, trim choice, stress) with their tests |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review, levels table and design notes |
| tests/cases/ | test inputs written for this project |
