.subckt shovane VDD VSS REF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NRST

* DIVIDERS
xdivider VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HYS SENSE divider
xrefdiv REF VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 REFLO refdiv

* COMPARATOR CORE
xcomparator VDD VSS SENSE REFLO HOLD RESET HYS OK VCMP VCMP comparator

* RESET PATH
xdeglitch VDD VSS OK HOLD RESET NRST deglitch
xholdoff VDD VSS HOLD NRST holdoff

* WIRE LOADS
cw_sense SENSE VSS 5f
cw_reflo REFLO VSS 5f
cw_hys HYS VSS 3f
cw_ok OK VSS 3f
cw_hold HOLD VSS 5f
cw_reset RESET VSS 4f
cw_nrst NRST VSS 5f
.ends
