# faulty: the reset level of row 1 is quoted
rows = [
  ["x1", "2.1", 2.1, "dark"],
]
