# faulty: x3 is no gain code
rows = [
  ["x1", 2.1, 2.1, "dark"],
  ["x3", 2.1, 2.1, "dark"],
]
