[library]
cells = ["cell_bus"]
