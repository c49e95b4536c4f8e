# ==============================================================================
# crossings_config.toml              Configuration of the crossings report tests
# ==============================================================================
kind = "models"
kit  = "sky130"

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = -40
res     = "high"
cap     = "high"
params  = {vcore = 1.62}

[[bench]]
name = "shifter"
deck = "tests/cases/crossings_bench.sp"

[[bench]]
name    = "trim"
command = "python3 benches/trim.py"

[[spec]]
name   = "delay"
figure = "shifter.delay_ns"
max    = 100
unit   = "ns"
about  = "Level shifter delay"

[[spec]]
name   = "swing"
figure = "shifter.swing_v"
min    = 2.9
unit   = "V"
about  = "Output swing"

[[spec]]
name   = "accuracy"
figure = "trim.error_pct"
max    = 1
unit   = "%"
about  = "Output error after trim"

[[spec]]
name    = "accuracy_mismatch"
figure  = "trim.error_pct"
max     = 1
unit    = "%"
about   = "Output error after trim, mismatch samples"
samples = 8
