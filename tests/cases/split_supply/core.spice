* two-cell core for the supply splitter
.subckt small_core VIN VSS VOUT EN
* a cell whose supply is not its first pin
Xone VSS EN VIN
+ MID cell_one gain=2
Xtwo VIN VSS MID VOUT cell_two
* wiring kept on the shared nets
Rtie VIN VSS 1meg
Cw_out VOUT VSS 10f
.ends small_core
.subckt other_core VIN VSS
Xone VSS VSS VIN VSS cell_one
.ends other_core
