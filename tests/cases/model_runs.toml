include = "signoff/olive_loop.toml"

# model and modulator runs outside CI, run by make model-runs, which runs only signoff/*.toml
[[bench]]
name = "model_levels"
command = "python3 -m olive.model_runs levels"
cell = ["bias", "ota1", "ota2", "caps1", "sw1", "caps2", "sw2", "cmp", "clkgen", "sg13g2_dfrbpq_1"]
minutes = 20

[[bench]]
name = "model_dc09"
command = "python3 -m olive.model_runs dc 0.27 benches/dc_09.sp"
cell = ["bias", "ota1", "ota2", "caps1", "sw1", "caps2", "sw2", "cmp", "clkgen", "sg13g2_dfrbpq_1"]
minutes = 45

[[bench]]
name = "model_recovery"
command = "python3 -m olive.model_runs recovery benches/recovery.sp"
cell = ["bias", "ota1", "ota2", "caps1", "sw1", "caps2", "sw2", "cmp", "clkgen", "sg13g2_dfrbpq_1"]
minutes = 45
