* ---------------------------------------------------------------------------
* enf_top.spice   ennfrac divide-by-1.5 LO generator, top level
* ---------------------------------------------------------------------------
.subckt enf_top VCC GND RFIN RFOUT IBIAS RANGE RATIO CI0 CI1 CI2 CQ0 CQ1 CQ2

* bias
xbias VCC GND IBIAS vbn vb_in vb_gm vppf enf_bias

* input buffer and polyphase filter
xs2d  VCC GND RFIN vb_in vbn op on enf_s2d
xppf  GND op on vppf RANGE CI0 CI1 CI2 CQ0 CQ1 CQ2 iip iin iqp iqn enf_ppf

* image-rejection mixer and divider loop
xirm  VCC GND vb_gm vbn iip iin iqp iqn loip loin loqp loqn ckp ckn enf_irm
xdiv  VCC GND vbn ckp ckn loip loin loqp loqn enf_div2

* output
xout  VCC GND vbn ckp ckn loip loin loqp loqn RATIO RFOUT enf_outbuf
.ends enf_top
