# Tool: a spurs run at one point also ran the mismatch samples

Seen: `signoff sim signoff/ennfrac.toml spurs --corner tt --at point=high9.2`
started the typical run and then mismatch samples, and the same command at
point=low4.5 did too, although the mismatch rows name only high9.2.

Cause: --at replaces the point of every row of the bench, the mismatch rows
(samples = 6) included, so they run at whatever point is given.

Fix: runs that need only the typical figures add `--samples 0`, which leaves
the sampled rows out (make datasheet-runs does). With it a spurs run at tt
took 5.4 minutes of CPU.
