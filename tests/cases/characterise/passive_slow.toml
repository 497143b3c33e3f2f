[[corner]]
name = "ss_high_hot"
process = "ss"
res = "high"
cap = "high"
temp = 125
