* line that is no element and no command
.include sub/cells.spice
.include shared.spice
X1 a b 0 kiebal_block
=oops a b
.end
