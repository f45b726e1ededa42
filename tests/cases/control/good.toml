# a short chain with a change written in an odd and in an even line
rows = [
  ["x1", 2.1, 2.1, "dark"],
  ["x8", 2.1, 1.975, "bright"],
  ["x8", 2.1, 2.1, "dark"],
  ["x16", 2.1, 2.1, "dark"],
  ["x16", 2.1, 2.0375, "bright"],
]
