* ring: three gated inverter stages with a band bank on every node

.subckt ring vctrl b4 b3 b2 b1 b0 out vdd vss

Xstage1 out n2 vctrl vdd vss ring_stage
Xstage2 n2 n3 vctrl vdd vss ring_stage
Xstage3 n3 out vctrl vdd vss ring_stage

Xbank1 out b4 b3 b2 b1 b0 vdd vss band_bank
Xbank2 n2 b4 b3 b2 b1 b0 vdd vss band_bank
Xbank3 n3 b4 b3 b2 b1 b0 vdd vss band_bank

* out takes its wire load in the parent
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}

.ends ring
