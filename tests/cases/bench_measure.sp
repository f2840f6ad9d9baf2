* bench test: a measure that finds no edge
.include header.sp
.include cells.sp

Vsupply vdd 0 {vdd}
Rload vdd 0 1k

.tran 1n 10n
.meas tran tedge when v(vdd)=0.5 rise=1
.meas tran iload avg i(Vsupply) from=1n to=10n
.end
