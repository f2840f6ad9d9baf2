* bias: pump current as vdd/2 over a filter-type resistor, mid-rail buffer and window thresholds
.subckt bias en preset nbias pbias vmid vlo vhi vdd vss

Nen_p enb en vdd vdd pmos_rvt l=20n nfin=2
Nen_n enb en vss vss nmos_rvt l=20n nfin=2

* Divider for vlo, vref and vhi, switched at both ends so that the drops cancel at mid-rail. The
* switches are wide enough to hold vlo and vhi within 2 mV of 0.25 and 0.75 vdd.
Ndv_p dtop enb vdd vdd pmos_slvt l=20n nfin=32
Rdv3 dtop vhi {10k*rscale}
Rdv2 vhi vref {10k*rscale}
Rdv1 vref vlo {10k*rscale}
Rdv0 vlo dbot {10k*rscale}
Ndv_n dbot en vss vss nmos_slvt l=20n nfin=24
Ndv_off vhi enb vss vss nmos_rvt l=20n nfin=1
Cvref vref vss {200f*cscale}
Cvlo vlo vss {100f*cscale}
Cvhi vhi vss {100f*cscale}

* Amplifier tail from its own resistor branch: no zero-current state exists, so the reference
* starts by itself whenever en is high.
Nst_p sta enb vdd vdd pmos_rvt l=20n nfin=1
Rst sta sbias {200k*rscale}
Nst_d sbias sbias vss vss nmos_rvt l=40n nfin=2

* Reference current: vref forced across Rref, 12.5 uA at tt. An amplifier offset moves the pump
* current by 0.3 % a mV, so its pair and loads have 128 fin-gates each, at the old current density.
Ncr_t crt sbias vss vss nmos_rvt l=40n nfin=4
Ncr_a cra rtop crt vss nmos_slvt l=160n nfin=16
Ncr_b pg vref crt vss nmos_slvt l=160n nfin=16
Ncr_d cra cra vdd vdd pmos_rvt l=160n nfin=16
Ncr_m pg cra vdd vdd pmos_rvt l=160n nfin=16
Ccc pg vdd {50f*cscale}

* Nref and Ncp are the mirror that sets the pump current, 1 % a mV (gm/I near 10 /V). With 256
* fin-gates each and half the old W/L, the pair's share of the draws' spread is about 1.3 %. Their
* gate capacitance adds to Ccc on the dominant pole.
Nref rtop pg vdd vdd pmos_lvt l=320n nfin=16
Rref rtop vss {28k*rscale}

* Outputs: 12.5 uA into each diode. One 6.25 uA unit is 64 NMOS fins on nbias (the pump's sources)
* or 32 PMOS fins on pbias (amplifier tails), all at 160 nm. Nnd moves the pump current by 3 % a mV
* (weak inversion), so it has 1,024 fin-gates, and every mirror of nbias or pbias takes its length,
* because the kit's current at a fixed W/L still changes by some 10 % between 40 and 160 nm.
Ncp nbias pg vdd vdd pmos_lvt l=320n nfin=16
Nnd nbias nbias vss vss nmos_rvt l=160n nfin=128
Nnm pbias nbias vss vss nmos_rvt l=160n nfin=128
Npd pbias pbias vdd vdd pmos_rvt l=160n nfin=64
Cnb nbias vss {200f*cscale}
Cpb pbias vdd {200f*cscale}

* off state
Npg_off pg en vdd vdd pmos_rvt l=20n nfin=1
Npb_off pbias en vdd vdd pmos_rvt l=20n nfin=1
Nnb_off nbias enb vss vss nmos_rvt l=20n nfin=1

* Mid-rail buffer: push-pull follower whose gates are set by replica diodes sitting on vref. The
* replica currents cancel in vref, and the output matches vref without an amplifier. Any difference
* of the two replica currents flows into the divider and moves vref, and with it the pump current
* (0.3 to 0.5 % a mV on Nvs_p and Nvs_n), so those two are unit mirrors at 160 nm.
Nvs_p nh pbias vdd vdd pmos_rvt l=160n nfin=32
Nvr_n nh nh vref vss nmos_slvt l=20n nfin=8
Nvr_p pl pl vref vdd pmos_slvt l=20n nfin=8
Nvs_n pl nbias vss vss nmos_rvt l=160n nfin=64
* Followers ten times the replicas, wide enough to preset C1 + C2 (10.8 pF) within 4 ns at ss
Nvf_n vdd nh vmid vss nmos_slvt l=20n nfin=80
Nvf_p vss pl vmid vdd pmos_slvt l=20n nfin=80
Nnh_off nh enb vss vss nmos_rvt l=20n nfin=1
Npl_off pl en vdd vdd pmos_rvt l=20n nfin=1

* While preset is high the replica current triples, which halves the buffer's output resistance
* for the filter preset. Idle it draws about 62 uA, preset about 190 uA.
Npr_p presetb preset vdd vdd pmos_rvt l=20n nfin=1
Npr_n presetb preset vss vss nmos_rvt l=20n nfin=1
Nvb_p vbp pbias vdd vdd pmos_rvt l=160n nfin=64
Nvb_ps nh presetb vbp vdd pmos_slvt l=20n nfin=2
Nvb_n vbn nbias vss vss nmos_rvt l=160n nfin=128
Nvb_ns pl preset vbn vss nmos_slvt l=20n nfin=2

Cw_enb enb vss {cwire}
Cw_dtop dtop vss {cwire}
Cw_dbot dbot vss {cwire}
Cw_vref vref vss {cwire}
Cw_sta sta vss {cwire}
Cw_sbias sbias vss {cwire}
Cw_crt crt vss {cwire}
Cw_cra cra vss {cwire}
Cw_pg pg vss {cwire}
Cw_rtop rtop vss {cwire}
Cw_nh nh vss {cwire}
Cw_pl pl vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vbn vbn vss {cwire}
.ends bias
