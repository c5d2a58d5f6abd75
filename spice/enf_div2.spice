* ---------------------------------------------------------------
* enf_div2.spice   static divide-by-2, master-slave, I/Q outputs
* ---------------------------------------------------------------
* Master tracks on CKP high, slave on CKN high; the slave copies the master
* half a clock period later, so LO_Q lags LO_I by 90 deg (LO_I leads).
.subckt enf_div2 VCC GND vbn CKP CKN LOIP LOIN LOQP LOQN
* master: data = slave output inverted
xm  VCC GND vbn CKP CKN LOQN LOQP LOIP LOIN enf_latch
* slave: other clock phase, data = master output
xs  VCC GND vbn CKN CKP LOIP LOIN LOQP LOQN enf_latch
.ends enf_div2
