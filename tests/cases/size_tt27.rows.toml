# ==============================================================================
# tests/cases/size_tt27.rows.toml        own TIA row of the tt 27 C sizing case
# ==============================================================================
# gain_step of signoff/tia.toml at 27 C. The loop and IREF rows are left out,
# so the case's ngspice check runs the five core benches once each.

[[spec]]
name   = "gain_step"
figure = "steps.step_min_db"
min    = 2.0
unit   = "dB"
at     = {temp = [27]}
