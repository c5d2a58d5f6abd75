* ---------------------------------------------------------------
* enf_irm.spice   Image-rejection mixer: two Gilbert cells, one load
* ---------------------------------------------------------------
* Lower sideband: V_Q = +j V_I at fin, LO_I leads LO_Q by 90 deg.
* I cell adds its output straight (OUTP->op), the Q cell crossed
* (OUTP->on): out = I - Q = cos((win - wlo) t), the image cancels.
.subckt enf_irm VCC GND vb_gm vbn IIP IIN IQP IQN LOIP LOIN LOQP LOQN CKP CKN
xgi   GND vb_gm vbn IIP IIN LOIP LOIN op on  enf_gilbert   ; I cell, straight
xgq   GND vb_gm vbn IQP IQN LOQP LOQN on op  enf_gilbert   ; Q cell, crossed
xl    VCC GND vbn op on CKP CKN              enf_mixload
.ends enf_irm
