# faulty: an unclosed row and a line of prose
rows = [
  ["x1", 2.1, 2.1, "dark"
  then x8 for the bright rows
