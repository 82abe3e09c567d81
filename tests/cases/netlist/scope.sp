* a nested definition used outside its parent
.include sub/cells.spice
.include shared.spice
X1 a b leaf
.end
