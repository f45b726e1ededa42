# PIX at both ends of its range, as reset and as signal
rows = [
  ["x1", 2.2, 0.8, "bright"],
  ["x1", 0.8, 2.2, "dark"],
]
