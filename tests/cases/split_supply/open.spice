* no .ends
.subckt small_core VIN VSS VOUT EN
Xone VSS EN VIN MID cell_one
Xtwo VIN VSS MID VOUT cell_two
