* vwin bias run: the window thresholds as the bias sets them, enabled and out of preset
.include header.sp
.include cells.sp

Vsupply vdd 0 {vdd}
Xbias vdd 0 nbias pbias vmid vlo vhi vdd 0 bias
Cw_nbias nbias 0 {cwire}
Cw_pbias pbias 0 {cwire}
Cw_vmid vmid 0 {cwire}
Cw_vlo vlo 0 {cwire}
Cw_vhi vhi 0 {cwire}

* a short transient from the operating point, so the values print as measures
.tran 1p 0.1n
.meas tran vlo_v find v(vlo) at=50p
.meas tran vhi_v find v(vhi) at=50p
.end
