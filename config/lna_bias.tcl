set config lna_bias
set kit ihp-sg13g2

# specification
set resolution 0.1
set cut_span 50
set range_target 60
set bits 10
set supply_budget 40e-6
set noise_budget 16e-3
set ibias_tolerance 0.1

# pair at which the tool measures
set side_current 4e-6
set degeneration 0.2
set units_per_side 48
