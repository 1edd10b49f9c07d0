include = "tests/cases/bad_input/absent.limits.toml"

[library]
cells = ["sky130_fd_sc_hd__dfxtp_2"]
