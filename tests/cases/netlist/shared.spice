* upper-case cell
.SUBCKT SHARED_CELL A B
XMP A GATE B B SG13_HV_PMOS W=2U L=0.45U
RG GATE 0 1K
.ENDS SHARED_CELL
