* stand-in for an extracted netlist
