# A deliberate test case: sg13g2_buf_8 described as an inverter, so its job fails its DC
# function check and records the failure. tests/make/failed_job.sh puts it in a copy of the tree
# in place of cells/ihp-sg13g2.toml.

[[cell]]
name = "sg13g2_buf_8"
inputs = ["A"]
outputs = ["X"]
function = { X = "!A" }
