include = "signoff/uglis.limits.toml"

[library]
cells = ["sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__inv_1"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/tt_025C_1v80/uglis_tt_025C_1v80.lib"]
