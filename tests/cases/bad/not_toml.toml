# Cut off in the middle of a table.
[[cell]
name = "ota"
