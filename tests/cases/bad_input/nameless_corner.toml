include = "signoff/uglis.limits.toml"

[library]
cells = ["sky130_fd_sc_hd__dfxtp_2"]

[[corner]]
lib = ["build/lib/tt_025C_1v80/uglis_tt_025C_1v80.lib"]
