an instance of a cell that is not defined
xdut a b missing_cell
.end
