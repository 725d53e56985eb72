# target with the supply just over the 1.95 V limit of the lvt devices
block: gilbert_mixer
kit: sky130A

supply:
  vdd_v: 1.96
  current_budget_ma: 4.0

rf:
  f_hz: 1.85e9
  source_ohm: 50

lo:
  f_hz: 1.845e9
  power_dbm: -3
  source_ohm: 50

if:
  f_hz: 5.0e6
  load_ohm: 20.0e3
  load_cap_f: 1.0e-12

lo_feedthrough_limit_dbv: -40
