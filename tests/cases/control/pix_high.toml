# faulty: the reset of row 3 takes PIX 10 mV over its range
rows = [
  ["x8", 2.1, 2.1, "dark"],
  ["x8", 2.1, 2.1, "dark"],
  ["x8", 2.21, 2.1, "dark"],
]
