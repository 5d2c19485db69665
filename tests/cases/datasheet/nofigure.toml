[[spec]]
name = "gain"
min = 1.5
