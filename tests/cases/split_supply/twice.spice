* a cell placed twice
.subckt small_core VIN VSS VOUT EN
Xone VSS EN VIN MID cell_one
Xtwo VIN VSS MID VOUT cell_two
Xthree VIN VSS MID VOUT cell_two
.ends small_core
