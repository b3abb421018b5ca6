# A table that sets no grid
set other {}
