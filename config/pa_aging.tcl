set config pa_aging
set kit ihp-sg13g2

# specification
set resolution 0.02
set cut_span 10
set range_target 20.4
set bits 10
set supply_budget 60e-6
set noise_budget 3.3e-3
set ibias_tolerance 0.1

# pair at which the tool measures
set side_current 7e-6
set degeneration 0.05
set units_per_side 48
