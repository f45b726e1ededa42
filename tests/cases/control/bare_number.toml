# faulty: the gain of row 3 is written without its x
rows = [
  ["x1", 2.1, 2.1, "dark"],
  ["x8", 2.1, 2.1, "dark"],
  ["8", 2.1, 2.1, "dark"],
]
