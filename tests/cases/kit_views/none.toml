[library]
cells = ["sky130_fd_sc_hd__inv_1"]
