* block instance with a missing pin
.include sub/cells.spice
.include shared.spice
X1 a b kiebal_block
.end
