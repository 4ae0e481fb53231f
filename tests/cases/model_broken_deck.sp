KIRD model test: a deck that instantiates a subcircuit nobody defined
v1 a 0 1
x1 a 0 no_such_cell
.control
op
let level = v(a)
print level
.endc
.end
