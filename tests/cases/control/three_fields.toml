# faulty: row 2 has no label
rows = [
  ["x1", 2.1, 2.1, "dark"],
  ["x8", 2.1, 2.1],
]
