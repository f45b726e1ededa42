# faulty: row 1 has an empty label
rows = [
  ["x8", 2.1, 2.1, ""],
]
