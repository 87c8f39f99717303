# the extracted configuration once its library exists
[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/sky130hd/extracted/tt_025C_1v80.lib"]
