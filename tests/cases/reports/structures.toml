# the list of the report cases: three lengths of the line pair, so that a length fit exists, and one comb
[[structure]]
kind = "parallel_lines"
layer = "Metal2"
width = 0.20
space = 0.21
lengths = [100, 200, 300]

[[structure]]
kind = "comb"
layer = "Metal2"
width = 0.20
space = 0.21
lengths = [10]
