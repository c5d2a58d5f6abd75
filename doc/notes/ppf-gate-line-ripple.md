# enf_ppf: lv switch gates rippled past vlogic

- Seen: blk_frontend transient (6.0 GHz, -4 dBm, RANGE 0), first cut with the
  gate pins driven only through the bench's 1 kohm: the gate lines at vlogic
  rippled +-15 mV, so the gate-bulk pair of the on switches read
  lv_max_v = 1.227 V at tt (vlogic 1.20), 1.107 V at ss_cold (1.08),
  1.345 V at ff_hot (1.32).
- Cause: the switch channels couple the island's common-mode signal into
  the gate lines (the differential part cancels between opposite branches).
- Fix: 1 pF cap_cmim from each gate pin to GND inside enf_ppf (1 kohm x 1 pF
  = 1 ns). Ripple fell to +-1.3 mV.
- Then: lv_max_v stayed 1-2 mV above vlogic (tt 1.201, ss_cold 1.081,
  ff_hot 1.322 V), because a gate held at vlogic plus any ripple must exceed
  vlogic. A 2 pF decap (2 ns, the RC limit) would only halve it.
- Second fix: a 50 kohm rppd pull-down on each pin, which also gives an
  open pin a defined state. With the 1 kohm drive the gates sit 2 % under
  vlogic; the stress bench at tt, 3.3 V, then read lv_max_v = 1.177 V.
