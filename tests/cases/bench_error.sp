* bench test: a deck that instantiates a subcircuit nobody defines
.include header.sp
.include cells.sp

Vsupply vdd 0 {vdd}
Xmissing vdd out 0 nosuch_cell
Rload out 0 1k

.tran 1n 10n
.meas tran vout avg v(out) from=1n to=10n
.end
