* charge test: a ringing current of known charge through a sense source
.include header.sp
.include cells.sp

* Two voltage steps on 1 pF, each shorter than a time step: -0.2 V at 0.3 ns, before the window, and
* amplitude at 1 ns, inside it. After each step the trapezoidal solver leaves the current alternating by
* tens of mA from one time point to the next, and the charge in the window is exactly 1 pF times the
* amplitude.
.param amplitude=0.5
.param from=0.6n
.param to=3n
.param stop=3.05n
Bdrive drive 0 V = -0.2 * min(max((time - 0.3037n) / 4p, 0), 1)
+ + {amplitude} * min(max((time - 1.0037n) / 4p, 0), 1)
Vsense drive top 0
Cload top 0 1p

.options method=trap
.tran 10p {stop} 0 10p

* Simpson's rules over the same points, for comparison only
.meas tran q_simpson integ i(vsense) from={from} to={to}
.meas tran ring_max max i(vsense) from=1.5n to={to}
.meas tran ring_min min i(vsense) from=1.5n to={to}

* the benches' reading: trapezoid sum over the written points, read at the window's ends
.csparam from={from}
.csparam to={to}
.control
run
let charge = integ(i(vsense))
meas tran charge_from find charge at=$&from
meas tran charge_to find charge at=$&to
let q = charge_to - charge_from
print q
quit
.endc
.end
