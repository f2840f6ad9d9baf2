* presc45: 4/5 prescaler, mod = 1 divides by 5, else 4

.subckt presc45 clk mod out vdd vss

x23 clk mc o23 vdd vss etspc23
xd2 o23 out ob vdd vss tspc_div2

* modulus gate: mc = NAND(mod, ob)
* While out is low the cell sees mc = not mod, so with mod = 1 one divide-by-3 cycle is inserted
* each output period. The cell takes mc at the edge that raises out, so mod must be settled in
* the low half of out and may change just after its rising edge. Two fins keep mc fast.
Nm1 mc mod vdd vdd pmos_rvt l=20n nfin=2
Nm2 mc ob vdd vdd pmos_rvt l=20n nfin=2
Nm3 mc mod w vss nmos_rvt l=20n nfin=2
Nm4 w ob vss vss nmos_rvt l=20n nfin=2

Cw_mc mc vss {cwire}
Cw_o23 o23 vss {cwire}
Cw_ob ob vss {cwire}
Cw_w w vss {cwire}

.ends presc45
