# xor2_1 alone, with its grids at ss_125C_1v62, for the grid check tests

[[cell]]
name = "sky130_fd_sc_hd__xor2_1"
inputs = ["A", "B"]
outputs = ["X"]
function = { X = "(A^B)" }
extra_loads_ff = [45.0, 118.6]
grids = ["tt_025C_1v80", "ss_125C_1v62"]
grid_units = "every"
