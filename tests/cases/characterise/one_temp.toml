[[corner]]
name = "tt"
process = "tt"
temp = 27

[[corner]]
name = "tt_again"
process = "tt"
temp = 27
