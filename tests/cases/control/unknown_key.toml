# faulty: a gain key beside the rows
gain = "x8"
rows = [
  ["x8", 2.1, 2.1, "dark"],
]
