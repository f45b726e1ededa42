# faulty: no rows
rows = []
