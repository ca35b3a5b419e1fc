cell = [
    {name = "array", extracted = "build/array.spice"},
    {name = "sky130_fd_sc_hd__inv_1", schematic = "", parasitics = "c"},
    {name = "sky130_fd_sc_hd__inv_2", schematic = "", parasitics = "c"},
    {name = "sky130_fd_sc_hd__dfxtp_1", schematic = "", parasitics = "c"},
]
