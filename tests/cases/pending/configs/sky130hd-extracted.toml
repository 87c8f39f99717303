# a configuration whose corner has no library yet
[[corner]]
name = "tt_025C_1v80"
