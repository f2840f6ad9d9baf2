* ring_stage: inverter with a vctrl-gated capacitive load

.subckt ring_stage in out vctrl vdd vss

* inverter
* Twice the minimum length, since flicker noise sets the ring's phase noise. The PMOS is one eighth
* wider so that rise and fall match.
Np out in vdd vdd pmos_rvt l=40n nfin=36
Nn out in vss vss nmos_rvt l=40n nfin=32

* fixed load
* Sets the fastest band. With it the bank spans about 5:1, which keeps 8 GHz inside the slow
* corner's top band while band 0 still reaches below 5 GHz at the fast corner.
Cfix out vss {3.2f*cscale}

* gated load
* The switch conducts while out is a threshold above vctrl, so raising vctrl takes Cg out and Kvco
* is positive. It is slvt and wide so that Cg still follows out near 0.75 vdd, where the switch is
* in weak inversion. The three stages load vctrl with about 9 fF.
Ng out vctrl load vdd pmos_slvt l=20n nfin=126
Cg load vss {3.9f*cscale}
Cw_load load vss {cwire}

.ends ring_stage
