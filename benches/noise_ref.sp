* noise_ref: the reference edge at the PFD, its slew, and the refbuf's noise at the crossing bias point
.include header.sp
.include cells.sp

.param tref=4n
.param edge=20p
.param first=0.5n
.param tstop={first+0.6n}
.param tmax=0.2p
.csparam half={vdd/2}
.csparam low={0.45*vdd}
.csparam high={0.55*vdd}
.csparam vsupply={vdd}
.csparam tstop={tstop}
.csparam tmax={tmax}

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* Edge run: a pulse through 100 ohm and two inverters, as in the pump bench, into the refbuf. Its load is
* the gates that ref_pfd meets in the loop: the PFD's first stage (one PMOS fin, two NMOS fins) and the
* window comparators' clock inverter (one fin each). Gates alone keep the crossing bias point free of the
* PFD's and comparators' latches, which have no unique operating point.
Vref_src ref_src 0 pulse(0 {vdd} {first} {edge} {edge} {tref/2-edge} {tref})
Rref ref_src ref_a 100
Nref1p ref_b ref_a vdrive vdrive pmos_rvt l=20n nfin=4
Nref1n ref_b ref_a 0 0 nmos_rvt l=20n nfin=4
Nref2p ref_c ref_b vdrive vdrive pmos_rvt l=20n nfin=4
Nref2n ref_c ref_b 0 0 nmos_rvt l=20n nfin=4
Xrefbuf ref_c ref vdd 0 refbuf
Npfd_p pfd_load ref vdd vdd pmos_rvt l=20n nfin=1
Npfd_n pfd_load ref 0 0 nmos_rvt l=20n nfin=2
Nvwin_p vwin_load ref vdd vdd pmos_rvt l=20n nfin=1
Nvwin_n vwin_load ref 0 0 nmos_rvt l=20n nfin=1

* Noise copy: the same refbuf and loads with its input held at the crossing through the source's 100 ohm.
* The driver inverters stay out of it, because their noise is the reference's, not the loop's.
Vhold hold 0 dc {vdd/2} ac 1
Rhold hold ref_in 100
Xrefbuf_n ref_in ref_n vdd 0 refbuf
Npfd_np pfd_nload ref_n vdd vdd pmos_rvt l=20n nfin=1
Npfd_nn pfd_nload ref_n 0 0 nmos_rvt l=20n nfin=2
Nvwin_np vwin_nload ref_n vdd vdd pmos_rvt l=20n nfin=1
Nvwin_nn vwin_nload ref_n 0 0 nmos_rvt l=20n nfin=1

Cw_ref_a ref_a 0 {cwire}
Cw_ref_b ref_b 0 {cwire}
Cw_ref_c ref_c 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_ref_in ref_in 0 {cwire}
Cw_ref_n ref_n 0 {cwire}

.options method=trap

.control
set wr_singlescale
set wr_vecnames

* slope of the rising edge between 45 and 55 % of vdd
tran $&tmax $&tstop 0 $&tmax
meas tran t45 when v(ref)=$&low rise=1
meas tran t55 when v(ref)=$&high rise=1

* Crossing bias point: the input that puts the output at mid-rail, from a coarse sweep and then a fine
* one around the first crossing (refbuf does not invert)
dc Vhold 0 $&vsupply 1m
meas dc coarse when v(ref_n)=$&half rise=1
let from = coarse - 2m
let to = coarse + 2m
dc Vhold $&from $&to 2u
meas dc crossing when v(ref_n)=$&half rise=1
alter Vhold dc = $&crossing
op
let bias = v(ref_n)
echo "bias = $&bias"

noise v(ref_n) Vhold dec 10 1e5 1e10
setplot previous
let v2_hz = onoise_spectrum^2
wrdata noise_ref.dat v2_hz
quit
.endc
.end
