* small_core with split supplies, written by benches/split_supply.tcl from tests/cases/split_supply/core.spice
.subckt small_core_split VIN VSS VOUT EN VIN_CELL_TWO VIN_CELL_ONE VOUT_CELL_TWO
* a cell whose supply is not its first pin
Xone VSS EN VIN_CELL_ONE MID cell_one gain=2
Xtwo VIN_CELL_TWO VSS MID VOUT_CELL_TWO cell_two
* wiring kept on the shared nets
Rtie VIN VSS 1meg
Cw_out VOUT VSS 10f
.ends small_core_split
