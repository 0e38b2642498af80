* a bench that names a cell without a schematic
*@cells no_such_cell
.control
op
.endc
