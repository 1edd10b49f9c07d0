include = "signoff/uglis.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/tt_025C_1v80/uglis_tt_025C_1v80.lib"]
