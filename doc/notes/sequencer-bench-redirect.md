# Comparisons in the netlist bench were shell redirects

The netlist bench compared vectors with `>` and `<` inside `let` lines of its `.control` block. ngspice reads these as output and input redirects, so it wrote stray files named `half` into the run folder, and `hold_n_reached` was never computed. The `==` that combined the counts was rejected as a syntax error too.

The bench now uses the `gt`, `lt`, `eq` and `and` operators, and `hold_n_reached` is measured.
