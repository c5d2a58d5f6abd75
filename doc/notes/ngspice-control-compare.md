# ngspice .control: '>' in a let is a redirection

- Seen: in the blk_frontend deck, `let m = a*(b > c)` failed with
  "RHS ... invalid": the control parser takes '>' as output redirection.
- Fix: write the relational operators as gt / lt inside let expressions.
- Also seen: every operating point prints "The temperature limiting function
  received NaN" (HBT self-heating, first Newton step) and needs dynamic gmin
  stepping; it converges, and the printed operating point (island 0.30 V,
  S2D current equal to its sinks) was read and is sane.
