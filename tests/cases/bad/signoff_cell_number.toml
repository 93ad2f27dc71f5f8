# A cell whose name is a number
[[cell]]
name = 130
