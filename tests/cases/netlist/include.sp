* include of a missing file
.include nowhere.spice
.end
