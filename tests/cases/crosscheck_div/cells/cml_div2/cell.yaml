# cml_div2: what the gates and benches need to know of this cell (lodeslice/cells.py reads it).
# Headroom is stated in the slice template (lode-slice specification, section 2), not here.
kind: divider
slices: 2                    # two slices of the template high: master below, slave (mirrored) above
pins:                        # every .SUBCKT port of cml_div2.cdl, with its role
  CK:  {role: clock,   level: 2, complement: CKB}  # level 2 (one Vbe down): Q changes at each rising edge
  CKB: {role: clock_b, level: 2}
  Q:   {role: out,     level: 1, complement: QB}   # the slave latch's outputs
  QB:  {role: out_b,   level: 1}
  VB:  {role: bias_in}
  VCC: {role: supply}
  GND: {role: ground}
bias: bias_ref               # drives VB in every bench
drivers:
  clock: cml_buf             # every bench drives the clock pair through cml_buf (its data pair at level 1)
stated:
  swing:                     # the slave latch's output, as cml_latch states it
    se_min_mv: 200
    diff_min_mv: 400
  tail_device: QT_S          # the slave's tail npn13G2 (flattened CDL name); the master's QT_M is its twin
figures:
  max_toggle: cml_div2_max_toggle_ghz
  ghz_per_mw: cml_div2_ghz_per_mw_min
tests:
  toggle:                    # the maximum toggle rate (lodeslice/sim/toggle.py, lodeslice/gates/toggle.py)
    # input: a differential sine on cml_buf's data pair (amplitude: the bench's input swing, level 1)
    grid_ghz: [1, 2, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75, 80, 85, 90, 100, 110, 120]
    resolution_ghz: 0.5      # bisection stops when the pass/fail interval is this narrow
    max_runs: 32             # the whole search (grid and bisection) is bounded by this count of runs
    settle_out_periods: 4    # output periods (two input periods each) left to settle first
    count_out_periods: 8     # then exactly this many output periods in twice as many input periods
    amplitude_floor_mv: 100  # and the differential output amplitude at least this over them
    steps_per_input_period: 200  # transient step: the input period over this (a count, never a time)
