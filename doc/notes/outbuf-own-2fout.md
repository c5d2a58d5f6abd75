# The output stage's own 2 fout, and what it hides in the whole circuit

Seen: blk_outbuf (symmetric sine drive, 189 mV pk at INP/INN, 6.13 GHz,
schematic) read the 2 fout tone at RFOUT at -24.4, -23.7 and -25.0 dBc at
tt, ss_cold and ff_hot, against the plan's -30 dBc for the stage alone.

## 1. Cause

RFOUT is single-ended, so every common-mode 2 fout current in the two
collectors reaches it. Current probes in copies of the block deck (outside
the project, schematic, tt) split the 158 uA of 2 fout in xcr's emitter
into 100 uA from the pair's collectors and 57 uA from the capacitance on
er (the idle LO pair 29 uA, the clock pair's neutralising devices 17 uA,
the rest 11 uA).

- The tail follows the larger of the two bases, so it swings 25 mV at
  2 fout. The sink's drain admittance at 12.26 GHz is 3.9 + j2.8 mS in
  the circuit (an AC run of the sink alone at 0.9 V gives 3.0 + j4.9 mS
  with its gate held), and the pair's Cbe and the tail wire act as about 38 fF. The sink
  draws 120 uA at 2 fout, and the pair takes half of it from each side.
- xcr turns off while the pair under it is off, so er follows the log of a
  vanishing current (19 mV at 2 fout) and charges the collectors on er.

The sink's admittance is mostly its channel's and does not follow from
its drain junction. With ad = pd = 0 the tone moved only from -24.4 to
-24.9 dBc, and with the gate held by an ideal source it rose to -23.5 dBc.
A cascode or degeneration under the pair would take more than the 20 mV
of tail headroom left at 2.7 V, ss_cold.

## 2. Change tried

The change (not applied, see section 3) was made to a copy of
spice/enf_outbuf.spice, and both of its parts sit on the RFOUT side only.

- xmbl, an 8-finger hv NMOS from vbn, takes 0.8 mA from er, so xcr never
  turns off. er now swings 5 mV at 2 fout.
- xcx, 0.32 pF from the tail to er, then supplies part of the tail's
  2 fout charge from er during the half period in which the xcd side
  conducts. The RFOUT phasor moves by about -8 + 5j (1e-3) per 100 fF. The
  term has two parts, the capacitor's own 2 fout current and its fundamental
  current (er still swings 54 mV pk at fout) mixed by the pair. Without the
  bleed, er's swing is not a sine and the capacitor does not help (-23.7
  dBc with 150 fF).
- Vcas is 12 mV higher (xrcas 790 ohm), because the bleed lowers er by as
  much at the crest. The pair's Vbc is unchanged.

The table gives the phasor of the 2 fout tone at RFOUT against the
fundamental (1e-3, tt). Each row comes from a copy of the block deck
(schematic).

| circuit | 2 fout | phasor |
|---|---|---|
| before | -24.4 dBc | 58.6 - 13.8j |
| 0.8 mA bleed on er (ideal source) | -28.6 dBc | 35.8 - 9.4j |
| bleed and ideal 5 mA tail | -34.6 dBc (1 mA bleed) | 14.3 - 11.9j |
| bleed and 0.32 pF from the tail to er | -39.0 dBc | 9.1 + 6.6j |
| as built, with the 10 % bottom plate on er | -36.8 dBc | 11.6 + 8.7j |

The next table gives blk_outbuf figures before and after the change. They come
from `signoff sim signoff/ennfrac.toml blk_outbuf --corner C` (schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| second_dbc, dBc | -24.40 / -36.78 | -23.66 / -37.77 | -25.04 / -34.95 |
| pout_dbm | -13.01 / -13.09 | -13.14 / -13.24 | -13.12 / -13.19 |
| idd_ma | 9.93 / 10.80 | 9.37 / 10.20 | 10.37 / 11.27 |
| vce_max_v | 1.085 / 1.073 | 1.164 / 1.151 | 1.004 / 0.993 |
| vbc_max_v | 0.108 / 0.107 | 0.115 / 0.114 | 0.091 / 0.090 |
| tail_vds_min_v | 0.907 / 0.899 | 0.478 / 0.471 | 1.341 / 1.333 |

Other runs on copies of the block deck, at all three corners:

- 0.22 to 0.42 pF for xcx gives -33.2 dBc or less, and 0.7 or 0.9 mA of
  bleed gives -33.2 dBc or less.
- 20 fF more on the tail and 10 fF more on er give -34.2, -36.6 and
  -32.4 dBc.
- At 123 mV drive the tone is -31.0, -31.1 and -30.9 dBc (before: -29.0,
  -28.3 and -29.6). At 240 mV it is -42.8, -35.2 and -51.0 dBc (before:
  -22.8, -22.1 and -23.3).
- At 123 mV drive, pout drops by up to 0.26 dB (ss_cold).

xcr's own Vbc rises from -0.037 to +0.022 V at tt, because the bleed
flows through xrout. xcd's Vbc also rises, by 15 mV, because Vcas is
higher. The pair still sets vbc_max_v.

blk_selector reads the following at tt, ss_cold and ff_hot (schematic):

- RATIO = 1 2 fout improves from -26.2, -24.5 and -27.4 dBc to -28.1,
  -26.2 and -29.2 dBc.
- pout in either mode moves by 0.11 dB at most.
- The idle clock sink's gate now reaches 15 mV in RATIO = 1 (0.4 mV
  before), because xcx couples er into the floating tail.

## 3. Whole circuit: the image row got worse

The 4/3 fin tone is 2 fout at RFOUT. It is the sum of the stage's own
tone and the part of the clock lines' 2 fout (-22.9 dB on v(ckp) - v(ckn),
tt, 9.2 GHz) that the pair passes on. The pair limits, so the clock's 2 fout
moves RFOUT's crossings through its in-phase part (clock_2f_offset_mv,
-5.5 mV on a 137 mV clock, about -28 dB) and reaches RFOUT about one to one.
At tt, 9.2 GHz the stage's own tone had the opposite sign and cancelled most
of it. With the own tone removed, the clock lines' part is left, and that
part is the image-reject mixer's residual at the trimmed 3-bit code.

The first comparison is `signoff sim signoff/ennfrac.toml spurs --corner tt
--at point=high9.2` (enf_ppf and enf_gilbert extracted, the other cells as
schematics, the 48-period windows of 4b034b7) on both circuits:

| figure | before | after |
|---|---|---|
| image_dbc, nominal | -33.10 | -27.88 |
| image_dbc, 6 mismatch samples | -43.5 to -30.2 | -33.7 to -21.8 |
| image_mismatch_margin (at most -25 dBc) | met | missed, 5 of 6 samples over |
| fin_dbc, nominal | -41.39 | -45.46 |
| pout_dbm, nominal | -14.83 | -15.13 |

On the block deck, a -22.9 dB differential 2 fout added to the drive at
six phases gives -24.4 to -29.8 dBc after the change and -20.0 to -29.0 dBc
before, so the pair passes the clock's 2 fout about equally in both circuits.

The 30-sample run (`make mismatch`: spurs, tt, 9.2 GHz, the benches of
f1433f9) on both circuits reads:

| figure | before, worst / median | after, worst / median |
|---|---|---|
| 4/3 fin, dBc | -26.12 / -32.39 | -21.38 / -25.42 (14 of 30 over -25) |
| fin/3, dBc | -24.42 / -30.96 | -23.98 / -30.88 |
| fin, dBc | -30.19 / -35.29 | -31.51 / -37.80 |
| pout, dBm | -15.77 / -15.00 | -16.09 / -15.28 |
| RFOUT duty, % | 51.13 / 50.07 | 52.26 / 51.13 |

The clock lines' figures are the same in both runs (2 fout worst -20.4 dB,
median -23.2 dB), as they should be, since the change sits after them. RFOUT's
duty moved by about 1 %: on the loop's clock, which is not the block
deck's sine, the one-sided bleed and capacitor shift RFOUT's crossings.

A third circuit kept half of the stage's own tone (0.8 mA bleed and 0.15 pF):
blk_outbuf read -32.3, -32.6 and -31.8 dBc at tt, ss_cold and ff_hot with
pout unchanged, and the spurs run at tt, 9.2 GHz (benches of f1433f9) read
the image at -32.1 dBc nominal and -23.9 dBc in the worst of the six samples,
3 of 6 over -25 dBc.

## 4. Outcome

Over the 30 samples the clock lines' in-phase 2 fout reaches -7.6 mV on a
clock of about 130 mV, about -25 dB, so with no own tone left in the stage
the image cannot stay under -25 dBc on every sample. The stage's own tone of
today holds the six-sample row only by cancelling the filter's residual. The
two must therefore come down together: the stage's own tone to -30 dBc or
lower with the residual lowered by the sub-band codes of Release 3. No change
is applied to spice/enf_outbuf.spice; the three circuits tried are
recorded here and in doc/notes/run-time-and-output-2fout.md (the first,
degeneration and bleeds), and outbuf-own-2fout stays in signoff/pending with
the best figure.
