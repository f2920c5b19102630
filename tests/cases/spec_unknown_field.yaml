# Limit the reader does not know
block: bandgap
kit: ihp-sg13g2

supply:
  min_v: 2.7
  nominal_v: 3.3
  max_v: 3.6

temperature:
  min_c: -40
  nominal_c: 27
  max_c: 125

output:
  vref_v: 1.04
  load_pf: 2

limits:
  tc_ppm: 35
  line_mv_per_v: 2
  idd_ua: 60
  psrr_1k_db: 50
  t_settle_us: 50
  zero_state_error_pct: 1
  sigma_vref_mv: 4
  vce_max_v: 1.2
  vbe_min_v: 0.6

devices:
  hbt: npn13G2
  resistor: rppd
  nmos: sg13_hv_nmos
  pmos: sg13_hv_pmos
  capacitor: cap_cmim
