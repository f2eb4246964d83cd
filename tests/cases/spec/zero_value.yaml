point: sensor_3v3
kit: sky130
limits: signoff/chopamp.limits.toml

supplies:
  vdd: 3.3 V
  vddl: 1.8 V

operating:
  chopper_frequency: 20 kHz
  # clkgen divides clk by two, so its duty cycle never reaches the modulators
  clock_frequency: 40 kHz
  input_common_mode: 1.65 V
  source_resistance: 1 kOhm
  load_capacitance: 2 pF
  reference_current: 0 uA

preamp:
  gain: 34 dB
  noise: 2 uVrms
  noise_band_low: 100 Hz
  noise_band_high: 1 kHz
  gain_window: 0.3 dB
  headroom: 100 mV
  noise_target: 1.29 uVrms
  nef_target: 4.0
  current_target: 25 uA
  settle_target: 4 us
  area_target: 22000 um2

clock_driver:
  # least pull-down to load current ratio, at the worst corner
  shifter_ratio: 3
  shifter_length: 0.5 um
  # non-overlap at tt
  gap_target: 10 ns
  gap_min: 2 ns
  # on-resistance at the worst corner
  input_switch_resistance: 600 Ohm
  output_switch_resistance: 5 kOhm
  switch_length: 0.5 um
  logic_length: 0.15 um
  current_budget: 1.3 uA
