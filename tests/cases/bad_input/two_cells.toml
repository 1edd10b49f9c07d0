include = "signoff/uglis.limits.toml"

[library]
cells = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtn_1"]

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/tt_025C_1v80/uglis_tt_025C_1v80.lib"]
