* fitpreset: the filter preset from the low window edge, bias on
.include header.sp
.include cells.sp

.param start=0.2
.param tstop=40n

Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vpreset preset 0 pwl(0 0 1n 0 1.02n {vdd})
Xbias en preset nbias pbias vmid vlo vhi vdd 0 bias
Xlpf cp vctrl preset vmid vdd 0 lpf

* the ring's gates on vctrl
Cring vctrl 0 9f

.ic v(cp)={start*vdd} v(vctrl)={start*vdd} v(xlpf.n1)={start*vdd}
.options method=trap
.tran 20p {tstop} 0 50p

* time from the preset edge to 1 - 1/e of the way to vmid, on the C1 node and on vctrl
.meas tran vmid_end find v(vmid) at={tstop}
.meas tran t_c1 when v(xlpf.n1)={start*vdd+0.632*(0.5*vdd-start*vdd)} rise=1
.meas tran t_vctrl when v(vctrl)={start*vdd+0.632*(0.5*vdd-start*vdd)} rise=1
.end
