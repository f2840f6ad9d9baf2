* noise_fb: noise of the feedback edge at the PFD (the retiming flop's output) at its crossing bias point
.include header.sp
.include cells.sp

.csparam half={vdd/2}
.csparam vsupply={vdd}

Vsupply vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* The flop is dynamic and has no static crossing, so its output inverter is biased at the crossing by a
* source on its input node qn (reached by its flattened name), and the noise is that inverter's with the
* loop's load. The source also shorts the noise of the stage that drives qn. Clock and end of count are
* held low, where every other node of the flop is driven and the operating point is quick.
Vclk_n clk_n 0 0
Xretime_n eoc_n clk_n fb_n vdd 0 retime
Veoc_n eoc_n 0 0
Vhold xretime_n.qn 0 dc {vdd/2} ac 1
Npfd_np pfd_nload fb_n vdd vdd pmos_rvt l=20n nfin=1
Npfd_nn pfd_nload fb_n 0 0 nmos_rvt l=20n nfin=2
Nmod_np mod_nload fb_n vdd vdd pmos_rvt l=20n nfin=2
Nmod_nn mod_nload fb_n 0 0 nmos_rvt l=20n nfin=1
Nld_np ld_nload fb_n vdd vdd pmos_rvt l=20n nfin=2
Nld_nn ld_nload fb_n 0 0 nmos_rvt l=20n nfin=6

Cw_fb_n fb_n 0 {cwire}

.control
set wr_singlescale
set wr_vecnames

* crossing bias point of the output inverter (it inverts)
dc Vhold 0 $&vsupply 1m
meas dc coarse when v(fb_n)=$&half fall=1
let from = coarse - 2m
let to = coarse + 2m
dc Vhold $&from $&to 2u
meas dc crossing when v(fb_n)=$&half fall=1
alter Vhold dc = $&crossing
op
let bias = v(fb_n)
echo "bias = $&bias"

noise v(fb_n) Vhold dec 10 1e5 1e10
setplot previous
let v2_hz = onoise_spectrum^2
wrdata noise_fb.dat v2_hz
quit
.endc
.end
