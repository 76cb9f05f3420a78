# Standard-cell pin order in the Yosys SPICE netlist

`write_spice` takes each cell's pin order from the blackbox module it knows. The kit's Liberty lists inputs first, while the kit's SPICE subcircuits list the output first and end with VDD VSS, and the kit's Verilog models do not parse as blackboxes (Yosys rejects their `ifnone` specify paths). A netlist written from the Liberty cells would have swapped every output with an input.

We generate blackboxes from the `.subckt` lines of the kit's SPICE library, without VDD and VSS, and append VDD VSS to every instance afterwards. `write_spice` also writes the top module as bare instances without a `.SUBCKT` wrapper, so the script clears the top attribute before writing.
