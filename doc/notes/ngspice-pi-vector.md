# Bench: a vector named pi wrote no S11 table

Seen (return_loss bench, first run at tt): ngspice stopped the s11_low deck
with "Option 'singlescale' not possible. Vectors pr and pi have different
lengths!" and wrote no table.

Cause: pi is a constant of the ngspice front end, so `let pi = imag(v(rfin))`
did not give a vector of the sweep's length.

Fix: the port phasor is written as port_re and port_im, and enfmeas.match
reads those names.
