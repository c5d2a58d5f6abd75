# enf_s2d: hv NMOS sinks with 10 um fingers copy the 3 um reference badly

- Seen: blk_frontend, enf_s2d with sinks w = 60u/75u at ng = 6/8 (about 10 um
  fingers) against the 3 um diode reference: S2D current 6.4 mA at tt and
  5.5 mA at ss_cold instead of 7.0 mA. A one-device check at Vds = 1.3 V gave
  1.75 mA (tt), 1.53 mA (ss_cold) and 1.88 mA (ff_hot) for a 2 mA sink.
- Cause: narrow-width dependence of the hv NMOS model; a 10 um finger is not
  a copy of the 3 um reference finger.
- Fix: fingers of the reference width, 3 um (ng = k): the same check gives
  2.03-2.05 mA at all three corners; S2D current is now 7.2-7.7 mA.
  The same applies to every block's sinks.
