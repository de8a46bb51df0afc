* stand-in for a schematic netlist
