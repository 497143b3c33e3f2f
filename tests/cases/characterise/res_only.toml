[[corner]]
name = "passive_high_hot"
process = "tt"
res = "high"
temp = 125
