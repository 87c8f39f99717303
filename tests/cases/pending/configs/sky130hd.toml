# a configuration with a library, for the pending-list gate's tests
[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/sky130hd/plain/tt_025C_1v80.lib"]
