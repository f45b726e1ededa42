# faulty: a reset window shorter than the operation table's
widen_ns = -10
rows = [
  ["x8", 2.1, 2.1, "dark"],
]
