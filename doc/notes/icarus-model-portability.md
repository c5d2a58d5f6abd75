# Icarus and the model's parameter reader

Three Icarus behaviours broke model/enf_model.sv's parameter reader on the
way, each seen on a run of the model testbench with a test parameter file.

1. A `case` on a `string` compiles on Icarus 13 but runs wrongly: vvp reports
   "%cmp/u operand width mismatch" for every item and no branch is taken, so
   every parameter stayed at zero. The reader is an `if` chain instead.
2. Icarus 12 (the distribution's package, /usr/bin) does not support `break`
   ("sorry: break statements not supported"). The read loop ends on a flag.
3. Icarus 12 takes no `string` as the first argument of `$fgets`. A comment
   line is skipped with `$fgetc` up to its newline.

The model now compiles with `-Wall` and no output on Icarus 13 and 12, and
both give identical waveforms from the same parameter file. A file that sets
fewer or more than the model's 44 parameters, or an unknown one, stops the
run with `$fatal`, since a parameter left out would silently stay at zero
(benches/tests/test_model.py).
