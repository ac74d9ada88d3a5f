# Limits of the datasheet tests

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, wscale = 1.0 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = { rscale = 1.2, cscale = 1.2, wscale = 1.0 }

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = { rscale = 0.8, cscale = 0.8, wscale = 1.0 }

[[spec]]
name = "slicer_residual_offset"
figure = "blocks.slicer_residual_mv"
max = 10
unit = "mV"
about = "Slicer residual offset after trim (schematic)"

[[spec]]
name = "slicer_resolve"
figure = "blocks.slicer_resolve_ps"
max = 60
unit = "ps"
corners = ["ss"]
reason = "slow corner only"
about = "Slicer clock to output (schematic)"

[[spec]]
name = "lock_time"
figure = "blocks.model_lock_ui"
max = 2000
unit = "UI"
about = "Lock after offset calibration (model)"

[[spec]]
name = "idle_recovery"
figure = "blocks.model_idle_recover_ui"
max = 256
unit = "UI"
about = "Errors end after a 1 us idle (model)"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
reason = "the logic bench runs once"
about = "Logic bench cases that fail (RTL)"
