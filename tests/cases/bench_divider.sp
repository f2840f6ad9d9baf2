* bench test: resistor divider
.include header.sp
.include cells.sp

.param rtop=3k
.param rbottom=1k

Vsupply vdd 0 {vdd}
Rtop vdd out {rtop}
Rbottom out 0 {rbottom}

.tran 1n 10n
.meas tran vout avg v(out) from=1n to=10n
.end
