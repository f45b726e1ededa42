# faulty: no bench reads the label of row 2
rows = [
  ["x8", 2.1, 2.1, "dark"],
  ["x8", 2.1, 2.1, "bogus"],
]
