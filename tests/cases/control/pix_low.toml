# faulty: the signal of row 2 takes PIX 10 mV under its range
rows = [
  ["x1", 2.1, 2.1, "dark"],
  ["x1", 2.1, 0.79, "bright"],
]
