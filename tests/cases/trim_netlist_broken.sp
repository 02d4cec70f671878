* Comparator without the divider
.subckt comparator INP INN CLK DEC VDD VSS
RDEC DEC VSS 1k
.ends comparator
