include = "signoff/olive_loop.toml"

# start-up from enable at several phases of clk, outside CI (make startup)
[[bench]]
name = "startup"
command = "python3 -m olive.transient benches/startup.sp && python3 -m olive.modulator_post cm_start"
cell = ["bias", "ota1", "ota2", "caps1", "sw1", "caps2", "sw2", "cmp", "clkgen", "sg13g2_dfrbpq_1"]
