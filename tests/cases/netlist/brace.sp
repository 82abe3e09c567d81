* unbalanced brace
.include sub/cells.spice
.include shared.spice
X1 a b 0 kiebal_block width={2*w
.end
