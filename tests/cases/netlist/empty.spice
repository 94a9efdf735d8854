** an empty netlist: comment lines only
** the next line is blank

