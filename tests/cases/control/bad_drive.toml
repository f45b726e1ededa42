# faulty: the rows drive a net that the benches do not have
drive = "VPIX"
rows = [
  ["x8", 2.1, 2.1, "dark"],
]
