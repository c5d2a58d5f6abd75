# Sign-off header carries text parameters that ngspice cannot read

Seen (spurs bench, first run): ngspice stopped with "Undefined parameter
[high9.2]" on the first line of the trim deck.

Cause: the header that signoff writes for a command bench holds the row's
conditions as .param lines, among them point=high9.2 and setting=..., which
are text. ngspice evaluates a .param value as an expression.

Fix in the benches: enfbench.py includes a copy of the header without the
.param lines whose value is text; the models, corner, temperature, seed and
numeric parameters are unchanged, and the text values reach the script as
$SIGNOFF_POINT and $SIGNOFF_SETTING. The tool's behaviour is recorded in
signoff/pending with a reason starting 'tool:'.
