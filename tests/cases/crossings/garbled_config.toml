# A configuration whose corner table holds a line that is no key and value

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     1.62
